import csv
import hashlib
import json
import subprocess
import sys
import tomllib
from itertools import groupby
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from clasp import measure, waves
from clasp.waves import printed

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
NETLIST = "extracted core"
TRANSISTORS = "extracted core"
SOURCES = {
    "model": "model and extracted core",
    "sar_bench": "RTL, Icarus",
    "sar_reset": "RTL, Icarus",
    "sar_flow": "stock flow, OpenSTA",
}
# offsets named by when they are taken
OFFSETS = {
    "offset_trimmed": "after trim",
    "offset_trimmed_ends": "after a 27 C trim",
    "function_typical": "after trim",
    "function": "after trim",
    "macro_trimmed_offset": "after trim",
}


class DatasheetError(ValueError):
    pass


def rows(config, included=True):
    """The [[spec]] rows of a configuration, with or without those of the file it includes."""
    data = tomllib.loads(Path(config).read_text())
    if included:
        return tomllib.loads((ROOT / data["include"]).read_text()).get("spec", []) + data.get("spec", [])
    return data.get("spec", [])


def spec_table(path):
    """{about: {limit, worst, unit, where, status}} from the table that signoff writes."""
    table = {}
    for line in Path(path).read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: a table line has {len(cells)} cells: {line}")
        about, limit, worst, unit, where, _, _, status = cells
        table[about] = {"limit": limit, "worst": worst, "unit": unit, "where": where, "status": status}
    if not table:
        raise DatasheetError(f"{path} holds no row")
    return table


def stale_inputs(report):
    """Source files whose hash differs from the one that the sign-off run read."""
    stale = []
    for name, digest in report["inputs"].items():
        path = (ROOT / name).resolve()
        if "build" in path.relative_to(ROOT).parts:
            continue
        if not path.exists() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            stale.append(name)
    return stale


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "of a tree outside git"
    return f"at commit {head.stdout.strip()}"


def source_of(figure):
    bench = figure.split(".")[0]
    return SOURCES.get(bench, TRANSISTORS)


def status_word(status):
    if status.startswith("met"):
        return "met (stretch)" if "stretch" in status else "met"
    if status.startswith("missed"):
        return "missed (stretch)" if "stretch" in status else "missed"
    return status


# plots

def figure(width=5.0, height=3.2):
    plot, axes = plt.subplots(figsize=(width, height), dpi=100)
    axes.grid(True, which="both", alpha=0.3)
    return plot, axes


def loop_plot(run, out):
    plot, (gain, phase) = plt.subplots(2, 1, figsize=(5.0, 4.4), dpi=100, sharex=True)
    for corner in CORNERS:
        data = waves.read(run / "loop" / f"{corner}_vthr_0.2" / "loop_gain.txt", 5)
        loop = measure.loop_gain(waves.complex_column(data, 1), waves.complex_column(data, 3))
        gain.semilogx(data[:, 0], 20 * np.log10(np.abs(loop)), label=corner)
        phase.semilogx(data[:, 0], np.degrees(np.unwrap(np.angle(loop))), label=corner)
    gain.axhline(0, color="k", lw=0.6)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=7)
    for axes in (gain, phase):
        axes.grid(True, which="both", alpha=0.3)
    gain.set_title(f"loop gain, thr = 0.2 V, {NETLIST}", fontsize=9)
    plot.tight_layout()
    plot.savefig(out / "loop_gain.png")
    plt.close(plot)


def step_plot(run, out):
    plot, axes = figure()
    for corner in CORNERS:
        data = waves.read(run / "step" / corner / "step.txt", 3)
        axes.plot(data[:, 0] * 1e6, data[:, 2], label=corner, lw=0.9)
    axes.set_xlim(1.9, 4.5)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("line (V)")
    axes.set_title(f"0.2 to 0.35 V step into 10 pF || 10 kOhm, {NETLIST}", fontsize=9)
    axes.legend(fontsize=7)
    plot.tight_layout()
    plot.savefig(out / "step.png")
    plt.close(plot)


def kick_plot(run, out):
    plot, (into, out_of) = plt.subplots(1, 2, figsize=(7.0, 3.2), dpi=100, sharey=True)
    for corner in CORNERS:
        data = waves.read(run / "kick" / f"{corner}_vthr_0.2" / "kick.txt", 3)
        time, line = data[:, 0], data[:, 1]
        for axes, start in ((into, 2e-6), (out_of, 4e-6)):
            before = measure.window_mean(time, line, start - 0.1e-6, start)
            window = (time > start - 0.05e-6) & (time < start + 0.2e-6)
            axes.plot((time[window] - start) * 1e9, (line[window] - before) * 1e3, label=corner, lw=0.9)
    for axes, title in ((into, "0.1 mA into the line"), (out_of, "0.1 mA out of the line")):
        axes.axhspan(-1, 1, color="0.85")
        axes.grid(True, alpha=0.3)
        axes.set_xlabel("time from the kick (ns)")
        axes.set_title(f"5 ns, {title}, thr = 0.2 V", fontsize=9)
    into.set_ylabel(f"line error (mV), {NETLIST}")
    into.legend(fontsize=7)
    plot.tight_layout()
    plot.savefig(out / "kick.png")
    plt.close(plot)


def trim_runs(run):
    """Figures of each mismatch sample of the trim bench, in sample order."""
    folders = sorted((run / "trim").glob("tt_sample_*"), key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not folders:
        raise DatasheetError(f"{run / 'trim'} holds no sample")
    samples = [printed(folder / "command.log") for folder in folders]
    for folder, values in zip(folders, samples):
        if "offset_untrimmed_mv" not in values or "code" not in values:
            raise DatasheetError(f"{folder / 'command.log'} has no untrimmed offset or code")
    return samples


def offset_plot(samples, out):
    untrimmed = [values["offset_untrimmed_mv"] for values in samples]
    trimmed = [values["residual_275_mv"] for values in samples]
    plot, axes = figure()
    bins = np.arange(-6.0, 6.01, 0.5)
    axes.hist(untrimmed, bins=bins, color="C0", alpha=0.7, label="before trim")
    axes.hist(trimmed, bins=np.arange(-1.0, 1.01, 0.1), color="C2", alpha=0.8, label="after trim, thr = 0.275 V")
    axes.set_xlabel("line offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"offset over {len(samples)} mismatch samples, tt, {NETLIST}", fontsize=9)
    axes.legend(fontsize=7)
    plot.tight_layout()
    plot.savefig(out / "offset_spread.png")
    plt.close(plot)


def read_record(path, columns):
    """Rows of a recorded CSV as dictionaries, with the named columns required."""
    with open(path, newline="") as handle:
        table = list(csv.DictReader(handle))
    if not table or any(column not in table[0] for column in columns):
        raise DatasheetError(f"{path} lacks one of {', '.join(columns)}")
    return table


def rejection_plot(record, out):
    table = read_record(record, ["corner", "frequency_hz", "transistors_db", "model_db"])
    plot, axes = figure(5.6, 3.6)
    for index, corner in enumerate(CORNERS):
        points = [row for row in table if row["corner"] == corner]
        if not points:
            raise DatasheetError(f"{record} holds no sweep at {corner}")
        frequency = np.array([float(row["frequency_hz"]) for row in points])
        axes.semilogx(frequency, [float(row["transistors_db"]) for row in points], color=f"C{index}", lw=1.0,
                      label=f"{corner}, transistors")
        axes.semilogx(frequency, [float(row["model_db"]) for row in points], "--", color=f"C{index}", lw=0.9,
                      label=f"{corner}, model")
    axes.plot([1e6], [20], "v", color="C3", label="limit at 1 MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.set_title(f"vdd to line, thr = 0.275 V, {NETLIST} and the model", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    plot.tight_layout()
    plot.savefig(out / "rejection.png")
    plt.close(plot)


def trim_record_plot(record, out):
    table = read_record(record, ["seed", "code", "residual_200_mv", "residual_275_mv", "residual_350_mv"])
    worst = [max((float(row[name]) for name in ("residual_200_mv", "residual_275_mv", "residual_350_mv")), key=abs)
             for row in table]
    plot, axes = figure()
    axes.hist(worst, bins=np.arange(-0.8, 0.81, 0.05), color="C2")
    for limit in (-0.8, 0.8):
        axes.axvline(limit, color="C3", lw=0.8)
    axes.set_xlabel("residual after trim, worst of thr = 0.2, 0.275, 0.35 V (mV)")
    axes.set_ylabel("seeds")
    axes.set_title(f"trim search on the model, {len(table)} seeds, tt", fontsize=9)
    plot.tight_layout()
    plot.savefig(out / "trim_residual.png")
    plt.close(plot)


# sections

def section_rows(found, table):
    lines = ["| Row | Limit | Worst | Where | Status | Source |", "|---|---|---|---|---|---|"]
    for row in found:
        entry = table.get(row["about"])
        if entry is None:
            raise DatasheetError(f"the spec table has no line for row {row['name']}")
        about = row["about"]
        if row["name"] in OFFSETS:
            about += f" ({OFFSETS[row['name']]})"
        worst = f"{entry['worst']} {entry['unit']}".strip() if entry["worst"] else "not measured"
        limit = f"{entry['limit']} {entry['unit']}".strip()
        lines.append(f"| {about} | {limit} | {worst} | {entry['where'] or '-'} | {status_word(entry['status'])} "
                     f"| {source_of(row['figure'])} |")
    return lines


def section_checks(report):
    lines = ["| Check | Item | Status | Result |", "|---|---|---|---|"]
    for check, content in report["checks"].items():
        if check == "spec":
            continue
        for item in content["items"]:
            text = item.get("text", "").replace("|", "/")
            lines.append(f"| {check} | {item['name']} | {item['status']} | {text} |")
    return lines


def section_offsets(samples):
    untrimmed = np.array([values["offset_untrimmed_mv"] for values in samples])
    codes = np.array([values["code"] for values in samples])
    residual = np.array([values["offset_mv"] for values in samples])
    ends = np.array([values["offset_ends_mv"] for values in samples])
    return [
        "| Offset | When taken | Mean | Sigma | Range |",
        "|---|---|---|---|---|",
        f"| line offset at thr = 0.275 V, 27 C | before trim | {untrimmed.mean():+.2f} mV | {untrimmed.std(ddof=1):.2f} mV "
        f"| {untrimmed.min():+.2f} to {untrimmed.max():+.2f} mV |",
        f"| worst residual over thr = 0.2, 0.275, 0.35 V, 27 C | after trim | {residual.mean():.3f} mV | "
        f"{residual.std(ddof=1):.3f} mV | {residual.min():.3f} to {residual.max():.3f} mV |",
        f"| worst residual at -20 and 105 C, code found at 27 C | after trim | {ends.mean():.3f} mV | "
        f"{ends.std(ddof=1):.3f} mV | {ends.min():.3f} to {ends.max():.3f} mV |",
        "",
        f"The search found codes from {int(codes.min()):+d} to {int(codes.max()):+d}.",
    ]


def section_model(run):
    """Every figure that the model bench printed, a column for each corner."""
    columns = {}
    for corner in CORNERS:
        log = run / "model" / corner / "command.log"
        columns[corner] = printed(log)
        if "ugb_error_pct" not in columns[corner]:
            raise DatasheetError(f"{log} has no ugb_error_pct")
    names = list(columns[CORNERS[0]])
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(f"{columns[corner].get(name, float('nan')):.4g}" for corner in CORNERS) + " |")
    return lines


def record_table(path, first=False):
    """The table lines of a recorded long run, as they stand in its record; only its first table if first."""
    text = Path(path).read_text().splitlines()
    tables = [list(block) for is_table, block in groupby(text, key=lambda line: line.startswith("|")) if is_table]
    lines = [line for table in (tables[:1] if first else tables) for line in table]
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds no table")
    return lines


def made_on(path):
    """The tree that a record names in its 'Made by' line."""
    for line in Path(path).read_text().splitlines():
        if line.startswith("Made by") and "on the tree of commit" in line:
            return "commit " + line.split("on the tree of commit", 1)[1].split(". ", 1)[0].strip().rstrip(".")
    raise DatasheetError(f"{path} names no commit in a 'Made by' line")


def section_trim_record(record):
    table = read_record(record, ["seed", "code", "rail", "untrimmed_mv", "residual_200_mv", "residual_275_mv",
                                 "residual_350_mv"])
    names = ("residual_200_mv", "residual_275_mv", "residual_350_mv")
    worst = np.array([max((float(row[name]) for name in names), key=abs) for row in table])
    untrimmed = np.array([float(row["untrimmed_mv"]) for row in table])
    codes = [int(float(row["code"])) for row in table]
    rails = sum(int(float(row["rail"])) for row in table)
    misses = int(np.sum(np.abs(worst) > 0.8))
    return [
        "| Figure | Value |",
        "|---|---|",
        f"| seeds | {len(table)} |",
        f"| untrimmed offset (before trim), mean and sigma | {untrimmed.mean():+.2f} mV, {untrimmed.std(ddof=1):.2f} mV |",
        f"| residual after trim, worst of the three thresholds, mean and sigma | {worst.mean():+.3f} mV, {worst.std(ddof=1):.3f} mV |",
        f"| largest residual after trim | {np.max(np.abs(worst)):.3f} mV |",
        f"| seeds above the specification's 0.8 mV | {misses} |",
        f"| codes found | {min(codes):+d} to {max(codes):+d} |",
        f"| searches that ended at a rail (-32 or +31) | {rails} |",
    ]


def section_rejection(record):
    table = read_record(record, ["corner", "frequency_hz", "transistors_db", "model_db"])
    lines = ["| Corner | DC, transistors | DC, model | 1 MHz, transistors | 1 MHz, model | Least, transistors | at |",
             "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        points = [row for row in table if row["corner"] == corner]
        frequency = np.array([float(row["frequency_hz"]) for row in points])
        transistors = np.array([float(row["transistors_db"]) for row in points])
        model = np.array([float(row["model_db"]) for row in points])
        near = int(np.argmin(np.abs(np.log10(frequency / 1e6))))
        if abs(np.log10(frequency[near] / 1e6)) > 0.01:
            raise DatasheetError(f"{record} has no point at 1 MHz at {corner}")
        least = int(np.argmin(transistors))
        lines.append(f"| {corner} | {transistors[0]:.1f} dB | {model[0]:.1f} dB | {transistors[near]:.1f} dB "
                     f"| {model[near]:.1f} dB | {transistors[least]:.1f} dB | {frequency[least]:.3g} Hz |")
    return lines


def pending(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        lines.append(f"| {key} | {reason.strip()} |")
    return ["| Item | Reason |", "|---|---|"] + lines if lines else ["Nothing is pending."]


def write(run, core_run, out, plots):
    report = json.loads((run / "report.json").read_text())
    core_report = json.loads((core_run / "report.json").read_text())
    stale = stale_inputs(report) + stale_inputs(core_report)
    if stale:
        raise DatasheetError(f"the sign-off runs are older than {', '.join(sorted(set(stale)))}; run make check first")
    spec = run / "spec"
    table = spec_table(spec / "table.md")
    samples = trim_runs(spec)

    plots.mkdir(parents=True, exist_ok=True)
    loop_plot(spec, plots)
    step_plot(spec, plots)
    kick_plot(spec, plots)
    offset_plot(samples, plots)
    records = ROOT / "doc" / "records"
    rejection_plot(records / "rejection.csv", plots)
    trim_record_plot(records / "trim.csv", plots)

    own = rows(ROOT / "signoff" / "clasp.toml", included=False)
    locked = [row for row in rows(ROOT / "signoff" / "clasp.toml") if row not in own]
    made = commit()
    text = DATASHEET.format(
        made=made,
        verdict=report["verdict"],
        core_verdict=core_report["verdict"],
        rows="\n".join(section_rows(locked, table)),
        own_rows="\n".join(section_rows(own, table)),
        core_rows="\n".join(section_rows(rows(ROOT / "signoff" / "clasp_core.toml"), spec_table(core_run / "spec" / "table.md"))),
        checks="\n".join(section_checks(report) + section_checks(core_report)[2:]),
        offsets="\n".join(section_offsets(samples)),
        model="\n".join(section_model(spec)),
        noise="\n".join(record_table(records / "noise.md")),
        handover="\n".join(record_table(records / "handover.md", first=True)),
        handover_made=made_on(records / "handover.md"),
        trim_made=made_on(records / "trim.md"),
        trim_record="\n".join(section_trim_record(records / "trim.csv")),
        rejection="\n".join(section_rejection(records / "rejection.csv")),
        pending="\n".join(pending(ROOT / "signoff" / "pending")),
    )
    out.write_text(text)


DATASHEET = """\
# clasp-buffer datasheet

Generated by `make datasheet` (clasp/datasheet.py) from the sign-off runs that `make check` left in
build/signoff/clasp and build/signoff/clasp_core, {made}, and from the long records in doc/records.
The generator checks that every source file that the runs read is unchanged. Figures of the
transistors come from a netlist in which clasp_core is its drawn layout, extracted by Magic
(capacitance only), and clasp_bias, clasp_trim and clasp_mode are schematics with estimated wire
loads. signoff calls such rows met "on the schematic", because not every block is drawn.

The source of each row is one of these:

| Source | Netlist or view |
|---|---|
| extracted core | transistors, clasp_core extracted, clasp_bias, clasp_trim and clasp_mode schematic |
| model and extracted core | the Verilog-A model fitted at the same corner from block runs of the extracted-core transistors |
| RTL, Icarus | rtl/clasp_sar.sv in Icarus Verilog |
| stock flow, OpenSTA | clasp_sar through the kit's stock OpenROAD flow, timed by OpenSTA on the routed design |

Clasp-buffer is a unity-gain reference buffer for the 0.2 to 0.8 V threshold line of on-die droop
detectors. It drives 10 pF parallel with 10 kOhm from a 1.08 to 1.32 V supply at -20 to 105 C, and
its offset is trimmed in production by a signed 6-bit current DAC and a successive-approximation
search (clasp_sar).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V core supply and ground |
| ibias | in | 10 uA bias current into the macro, pin at 0.48 V (ff_hot) to 0.78 V (ss_cold) |
| thr | in | threshold, 0.2 to 0.8 V, a gate input with no DC current |
| sense | in | feedback sense, tied to the line at the load |
| line | out | threshold line, 10 pF parallel with 10 kOhm |
| trim, strobe | in | trim mode and latch clock, from clasp_sar |
| c5 .. c0 | in | trim code, two's complement, from clasp_sar |
| cmp | out | latched decision, high when the line is above thr |

| Port of clasp_sar | Direction | Function |
|---|---|---|
| clk, rst_n | in | 100 kHz bench clock and asynchronous reset |
| start | in | begins a search |
| cmp | in | latched decision from the macro |
| fuse_code[5:0], fuse_valid | in | fused code |
| code[5:0], trim, strobe, done | out | code to the DAC and to the pins, mode controls, search finished |

## Operating modes

| Mode | Controls | Behaviour |
|---|---|---|
| normal | trim low, strobe low | the loop is closed through sense, the line follows thr with the correction (code + 0.5) x 0.5 mV |
| trim | clasp_sar running | settle clock with the trial code and the loop closed, then a compare clock with trim high, where inn moves to thr, the trim-only DAC unit shifts the compared level to code x 0.5 mV and the open-loop amplifier drives the line to a rail by the sign of its net offset; strobe fires the latch in the middle of the compare clock and the register takes cmp on the next rising edge |
| fused code | fuse_valid high, no search running | clasp_sar drives fuse_code on code[5:0] in place of its register, and the macro is in normal mode |

A search takes two clocks a bit and asserts done when the last bit is taken. The code stays on the
pins for the tester to fuse.

## Rows of the specification

Verdict of `signoff run signoff/clasp.toml`: {verdict}. Worst value over the corners tt (1.2 V,
27 C), ss_cold (1.08 V, -20 C, wcs passives), ss_hot (1.08 V, 105 C, wcs) and ff_hot (1.32 V,
105 C, bcs), at thr = 0.2 and 0.35 V where the row says so, and over 30 fixed-seed mismatch samples
at tt for the trim rows. One trim code, found at 0.275 V, serves both input pairs; the second trim
is not built. The logic and flow rows run once, and signoff files them under tt.

{rows}

The project's own rows, which guard the design's intent where the specification names no figure,
and repeat the specification's rows at thr = 0.5, 0.65 and 0.8 V (the rows named wide), with the
step from 0.2 to 0.8 V and back and the supply current at 0.8 V:

{own_rows}

Verdict of `signoff run signoff/clasp_core.toml` (the drawn core alone, DRC, LVS and its row):
{core_verdict}.

{core_rows}

## Checks other than rows

{checks}

## Offset before and after trim

From the 30 mismatch samples of the trim bench at tt (transistors, extracted core). The untrimmed
offset is the line error with the DAC at its centre (the mean of codes -1 and 0). The residuals
are taken after trim, with the code that clasp_sar found on the transistors.

{offsets}

![offset spread](plots/offset_spread.png)

## Loop, step and kick

![loop gain](plots/loop_gain.png)

![step](plots/step.png)

![kick](plots/kick.png)

## Hand-over between the input pairs

The PMOS pair carries the tail at low thresholds and hands it to the NMOS pair as `thr` rises past
`vsw`. From the hand-over record (doc/records/handover.md, `make record-handover`, transistors with
the extracted core, {handover_made}):

{handover}

![hand-over](plots/handover.png)

## Model

The Verilog-A model (model/clasp_buffer.va, reference in the model document) is fitted at each
corner from block runs of the transistors in the model bench of the sign-off run. The table gives
every figure that the bench printed, the fitted parameters in volts, amperes and hertz (their
meanings are in the model document).

{model}

## Trim search on the model

The production search with clasp_sar on the Verilog-A model, fitted at tt, over seeded untrimmed
offsets drawn from the transistors' spread (doc/records/trim.md, `make record-trim`, {trim_made}).
Every figure here comes from the model.

{trim_record}

![trim residual](plots/trim_residual.png)

## Supply rejection

From 10 Hz to 100 MHz at thr = 0.275 V at each corner, the transistors with the extracted core
beside the model fitted at the same corner (doc/records/rejection.md, `make record-rejection`).
The specification's row is taken at 1 MHz. Near the unity-gain frequency the loop no longer
holds the line, and the rejection falls to its least value.

{rejection}

![rejection](plots/rejection.png)

## Output noise

An estimate from ngspice's small-signal `.noise` analysis (doc/records/noise.md, `make
record-noise`, transistors with the extracted core). ngspice has no periodic noise analysis, so
the noise of the clocked trim mode was not simulated.

{noise}

## Layout

![clasp_core layout](plots/clasp_core_layout.png)

## Not run or open

Every item below stands in signoff/pending and is printed by CI.

{pending}

Not run at all: parasitic resistance of the core (the extraction is capacitance only), layouts of
clasp_bias, clasp_trim and clasp_mode, mismatch samples of the trim rows at corners other than
tt, the trim search on the model at corners other than tt, periodic noise, and the stock flow's LVS (it fails as
installed). The latch offset and the operating-point margins are design-time runs outside this
sign-off (the operating-point and corner-crossing documents).
"""


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m clasp.datasheet RUN CORE_RUN DATASHEET PLOT_FOLDER", file=sys.stderr)
        return 2
    try:
        write(Path(argv[0]), Path(argv[1]), Path(argv[2]), Path(argv[3]))
    except (OSError, KeyError, ValueError) as error:
        print(f"clasp.datasheet: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
