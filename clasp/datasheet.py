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

from clasp import measure, trim, waves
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
    "offset_trimmed": "after both trims",
    "offset_trimmed_ends": "after both trims at 27 C",
    "trim_residual_wide": "after both trims",
    "function_typical": "after both trims",
    "function": "after both trims",
    "macro_trimmed_offset": "after both trims",
    "macro_trimmed_offset_top": "after both trims",
}

# thresholds of the trim bench and the trim record, in mV
LEVELS = [trim.millivolts(threshold) for threshold in trim.RESIDUAL_THRESHOLDS]
NARROW = [trim.millivolts(threshold) for threshold in trim.THRESHOLDS]
SAMPLE_FIGURES = ["code", "code_n", "offset_untrimmed_mv", "offset_untrimmed_wide_mv", "offset_mv", "offset_wide_mv",
                  "offset_ends_mv", "settle_rise_ns", "settle_fall_ns",
                  *(f"untrimmed_{level}_mv" for level in LEVELS), *(f"residual_{level}_mv" for level in LEVELS)]
RECORD_COLUMNS = ["seed", "offset_mv", "offset_n_mv", "untrimmed_mv", "untrimmed_n_mv", "code", "code_n", "rail",
                  *(f"residual_{level}_mv" for level in LEVELS)]
RAILS = (-32, 31)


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


def row_named(name):
    for row in rows(ROOT / "signoff" / "clasp.toml"):
        if row["name"] == name:
            return row
    raise DatasheetError(f"signoff/clasp.toml has no row {name}")


def trim_samples():
    """The one sample count of every trim row."""
    counts = {row.get("samples") for row in rows(ROOT / "signoff" / "clasp.toml") if row["figure"].startswith("trim.")}
    if len(counts) != 1 or None in counts:
        raise DatasheetError(f"the trim rows disagree on their samples: {sorted(map(str, counts))}")
    return counts.pop()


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


def trim_runs(run, count):
    """Figures of each mismatch sample of the trim bench, samples 1 to count in order."""
    folders = {int(folder.name.rsplit("_", 1)[1]): folder for folder in (run / "trim").glob("tt_sample_*")}
    if sorted(folders) != list(range(1, count + 1)):
        raise DatasheetError(f"{run / 'trim'} holds samples {sorted(folders)}, not 1 to {count}")
    samples = []
    for number in range(1, count + 1):
        log = folders[number] / "command.log"
        values = printed(log)
        missing = [name for name in SAMPLE_FIGURES if not np.isfinite(values.get(name, np.nan))]
        if missing:
            raise DatasheetError(f"{log} has no finite {', '.join(missing)}")
        samples.append(values)
    return samples


def against_threshold(samples, kind):
    """One row per sample of its untrimmed or residual line error (mV) at every threshold."""
    return np.array([[values[f"{kind}_{level}_mv"] for level in LEVELS] for values in samples])


def offset_plot(samples, limit, out):
    thresholds = np.array(LEVELS) / 1000
    plot, (before, after) = plt.subplots(1, 2, figsize=(7.0, 3.0), dpi=100, sharex=True)
    for axes, kind in ((before, "untrimmed"), (after, "residual")):
        for errors in against_threshold(samples, kind):
            axes.plot(thresholds, errors, color="C0" if kind == "untrimmed" else "C2", lw=0.6, alpha=0.6)
        axes.grid(True, alpha=0.3)
        axes.set_xlabel("thr (V)")
    for level in (-limit, limit):
        after.axhline(level, color="C3", lw=0.8)
    reach = max(1.25 * limit, 1.1 * np.max(np.abs(against_threshold(samples, "residual"))))
    after.set_ylim(-reach, reach)
    before.set_ylabel("line offset (mV)")
    before.set_title("before trim", fontsize=9)
    after.set_title(f"after both trims, limit {limit:g} mV", fontsize=9)
    plot.suptitle(f"{len(samples)} mismatch samples, tt, 27 C, {NETLIST}", fontsize=9)
    plot.tight_layout()
    plot.savefig(out / "offset_thr.png")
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


def trim_record(path):
    """Columns of the long trim record as arrays, with every cell a number and no seed missing."""
    table = read_record(path, RECORD_COLUMNS)
    try:
        columns = {name: np.array([float(row[name]) for row in table]) for name in RECORD_COLUMNS}
    except (TypeError, ValueError) as error:
        raise DatasheetError(f"{path} has a cell that is not a number: {error}") from None
    if not np.all(np.isfinite(np.column_stack(list(columns.values())))):
        raise DatasheetError(f"{path} has a cell that is not finite")
    seeds = np.sort(columns["seed"])
    if np.any(seeds != np.round(seeds)) or np.any(np.diff(seeds) != 1):
        raise DatasheetError(f"{path} lacks a seed or repeats one between {seeds[0]:g} and {seeds[-1]:g}")
    return columns


def worst(columns, levels):
    """Each seed's residual of largest magnitude over the given thresholds, with its sign."""
    residual = np.column_stack([columns[f"residual_{level}_mv"] for level in levels])
    return residual[np.arange(len(residual)), np.argmax(np.abs(residual), axis=1)]


def trim_record_plot(record, limit, out):
    columns = trim_record(record)
    worst_wide = worst(columns, LEVELS)
    edge = max(limit, np.max(np.abs(worst_wide))) + 0.05
    plot, axes = figure()
    axes.hist(worst_wide, bins=np.arange(-edge, edge + 0.01, 0.05), color="C2")
    for level in (-limit, limit):
        axes.axvline(level, color="C3", lw=0.8)
    axes.set_xlabel("residual after both trims, worst over thr = 0.2 to 0.8 V (mV)")
    axes.set_ylabel("seeds")
    axes.set_title(f"both trim searches on the model, {len(worst_wide)} seeds, tt", fontsize=9)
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


def spread_cells(values, unit, digits=2, signed=True):
    """Mean, sigma and range of the samples, as table cells."""
    values = np.asarray(values, dtype=float)
    sign = "+" if signed else ""
    mean, sigma = format(values.mean(), f"{sign}.{digits}f"), format(values.std(ddof=1), f".{digits}f")
    low, high = format(values.min(), f"{sign}.{digits}f"), format(values.max(), f"{sign}.{digits}f")
    unit = f" {unit}" if unit else ""
    return f"{mean}{unit} | {sigma}{unit} | {low} to {high}{unit}"


def code_cells(codes):
    codes = np.asarray(codes, dtype=float)
    return f"{codes.mean():+.1f} | {codes.std(ddof=1):.1f} | {int(codes.min()):+d} to {int(codes.max()):+d}"


def section_offsets(samples):
    def figure_of(name):
        return [values[name] for values in samples]

    offsets = [
        ("line offset at thr = 0.2 V, where the PMOS pair's code is searched", "before trim",
         figure_of("untrimmed_200_mv"), True),
        ("line offset at thr = 0.275 V", "before trim", figure_of("offset_untrimmed_mv"), True),
        ("line offset at thr = 0.8 V, where the NMOS pair's code is searched", "before trim",
         figure_of("untrimmed_800_mv"), True),
        ("largest line offset over thr = 0.2 to 0.8 V", "before trim", figure_of("offset_untrimmed_wide_mv"), False),
        ("worst residual over thr = 0.2, 0.275, 0.35 V", "after both trims", figure_of("offset_mv"), False),
        ("worst residual over thr = 0.2 to 0.8 V in 0.05 V steps", "after both trims", figure_of("offset_wide_mv"),
         False),
        ("worst residual over thr = 0.2, 0.275, 0.35 V at -20 and 105 C", "after both trims at 27 C",
         figure_of("offset_ends_mv"), False),
    ]
    lines = ["| Offset | When taken | Mean | Sigma | Range |", "|---|---|---|---|---|"]
    for about, when, values, signed in offsets:
        digits = 2 if when == "before trim" else 3
        lines.append(f"| {about} | {when} | {spread_cells(values, 'mV', digits, signed)} |")

    codes, codes_n = figure_of("code"), figure_of("code_n")
    rails = sum(code in RAILS or code_n in RAILS for code, code_n in zip(codes, codes_n))
    lines += [
        "",
        "| Figure | Mean | Sigma | Range |",
        "|---|---|---|---|",
        f"| PMOS pair's code (c5..c0), searched at thr = 0.2 V | {code_cells(codes)} |",
        f"| NMOS pair's code (n5..n0), searched at thr = 0.8 V | {code_cells(codes_n)} |",
        f"| settling of the 0.2 to 0.8 V step to 0.1 %, rising, found codes applied "
        f"| {spread_cells(figure_of('settle_rise_ns'), 'ns', 1, False)} |",
        f"| settling of the 0.8 to 0.2 V step to 0.1 %, falling, found codes applied "
        f"| {spread_cells(figure_of('settle_fall_ns'), 'ns', 1, False)} |",
        "",
        f"{rails} of the {len(samples)} samples ended a search at a rail (code -32 or +31).",
    ]
    return lines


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


def section_trim_record(record, limit):
    columns = trim_record(record)
    worst_wide, worst_narrow = worst(columns, LEVELS), worst(columns, NARROW)
    misses = int(np.sum(np.abs(worst_wide) > limit))
    rails = int(np.sum(columns["rail"]))

    def mean_sigma(values, digits):
        return f"{values.mean():+.{digits}f} mV, {values.std(ddof=1):.{digits}f} mV"

    def codes(values):
        return f"{int(values.min()):+d} to {int(values.max()):+d}"

    return [
        "| Figure | Value |",
        "|---|---|",
        f"| seeds | {len(worst_wide)} |",
        f"| untrimmed offset of the PMOS pair (before trim), mean and sigma "
        f"| {mean_sigma(columns['untrimmed_mv'], 2)} |",
        f"| untrimmed offset of the NMOS pair (before trim), mean and sigma "
        f"| {mean_sigma(columns['untrimmed_n_mv'], 2)} |",
        f"| residual after both trims, worst over thr = 0.2 to 0.8 V, mean and sigma | {mean_sigma(worst_wide, 3)} |",
        f"| largest residual after both trims, thr = 0.2 to 0.8 V | {np.max(np.abs(worst_wide)):.3f} mV |",
        f"| largest residual after both trims, thr = 0.2, 0.275, 0.35 V | {np.max(np.abs(worst_narrow)):.3f} mV |",
        f"| seeds above {limit:g} mV anywhere from 0.2 to 0.8 V | {misses} |",
        f"| PMOS pair's codes found | {codes(columns['code'])} |",
        f"| NMOS pair's codes found | {codes(columns['code_n'])} |",
        f"| seeds with a search that ended at a rail (-32 or +31) | {rails} |",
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
    samples = trim_runs(spec, trim_samples())
    limit = row_named("trim_residual_wide")["max"]

    plots.mkdir(parents=True, exist_ok=True)
    loop_plot(spec, plots)
    step_plot(spec, plots)
    kick_plot(spec, plots)
    offset_plot(samples, limit, plots)
    records = ROOT / "doc" / "records"
    rejection_plot(records / "rejection.csv", plots)
    trim_record_plot(records / "trim.csv", limit, plots)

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
        samples=len(samples),
        offsets="\n".join(section_offsets(samples)),
        model="\n".join(section_model(spec)),
        noise="\n".join(record_table(records / "noise.md")),
        handover="\n".join(record_table(records / "handover.md", first=True)),
        handover_made=made_on(records / "handover.md"),
        trim_made=made_on(records / "trim.md"),
        trim_record="\n".join(section_trim_record(records / "trim.csv", limit)),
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
detectors. It drives 10 pF parallel with 10 kOhm from a 1.08 to 1.32 V supply at -20 to 105 C. Its
input stage is a PMOS pair that hands its tail current to an NMOS pair as thr rises. Each pair's
offset is trimmed in production by its own signed 6-bit current DAC, set by a
successive-approximation search in clasp_sar.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V core supply and ground |
| ibias | in | 10 uA bias current into the macro, pin at 0.48 V (ff_hot) to 0.78 V (ss_cold) |
| thr | in | threshold, 0.2 to 0.8 V, a gate input with no DC current |
| sense | in | feedback sense, tied to the line at the load |
| line | out | threshold line, 10 pF parallel with 10 kOhm |
| trim, strobe | in | trim mode and latch clock, from clasp_sar |
| c5 .. c0 | in | PMOS pair's trim code, two's complement, from code_p of clasp_sar |
| n5 .. n0 | in | NMOS pair's trim code, two's complement, from code_n of clasp_sar |
| cmp | out | latched decision, high when the line is above thr |

Both codes use the same table, in which code -32 corrects by -15.75 mV, -1 by -0.25 mV,
0 by +0.25 mV and +31 by +15.75 mV. The correction is (code + 0.5) x 0.5 mV at the input while
the code's own pair carries the tail.

| Port of clasp_sar | Direction | Function |
|---|---|---|
| clk, rst_n | in | 100 kHz bench clock and asynchronous reset |
| start | in | begins a search |
| pair | in | pair to search, taken with start: low for the PMOS code, high for the NMOS code |
| cmp | in | latched decision from the macro |
| fuse_code_p[5:0], fuse_code_n[5:0], fuse_valid | in | fused codes of both pairs |
| code_p[5:0], code_n[5:0] | out | codes to c5..c0 and n5..n0, and to the tester |
| trim, strobe, done | out | mode controls, search finished |

## Operating modes

| Mode | Controls | Behaviour |
|---|---|---|
| normal | trim low, strobe low | the loop is closed through sense, and the line follows thr with the correction of each DAC in proportion to its own pair's share of the tail |
| trim | clasp_sar running | settle clock with the trial code on the searched pair's pins and the loop closed, then a compare clock with trim high, where inn moves to thr, the trim-only DAC unit shifts the compared level to code x 0.5 mV and the open-loop amplifier drives the line to a rail by the sign of its net offset; strobe fires the latch in the middle of the compare clock and the register takes cmp on the next rising edge |
| fused codes | fuse_valid high, no search running | clasp_sar drives fuse_code_p on code_p and fuse_code_n on code_n in place of its registers, and the macro is in normal mode |

After reset both registers hold code 0. A search takes two clocks a bit and asserts done when the
last bit is taken, and done stays high until the next start. The other pair's code stays on its
pins through the search.

## Trim procedure

The PMOS pair's code is searched first, at thr = 0.2 V with pair low. The NMOS pair's code is then
searched at thr = 0.8 V with pair high, while the PMOS code stays applied. At both thresholds the
other pair carries under 1 % of the tail, so each search sees its own pair's offset. Each DAC
reaches the folding nodes through steering pairs that copy the input stage's split, so each
correction fades as its own pair hands over, and between the two thresholds the corrections blend
as the offsets do. Both codes stay on the pins for the tester to fuse.

## Rows of the specification

Verdict of `signoff run signoff/clasp.toml`: {verdict}. Worst value over the corners tt (1.2 V,
27 C), ss_cold (1.08 V, -20 C, wcs passives), ss_hot (1.08 V, 105 C, wcs) and ff_hot (1.32 V,
105 C, bcs), at thr = 0.2 and 0.35 V where the row says so, and over 30 fixed-seed mismatch samples
at tt for the trim rows. The trim rows carry both codes, each found by its own search. The logic
and flow rows run once, and signoff files them under tt.

{rows}

The project's own rows guard the design's intent where the specification names no figure. They
repeat the specification's rows at thr = 0.5, 0.65 and 0.8 V (the rows named wide), and add the
step from 0.2 to 0.8 V and back with and without the found codes, the supply current at 0.8 V, the
residual after both trims from 0.2 to 0.8 V, and the step and span of the NMOS pair's DAC:

{own_rows}

Verdict of `signoff run signoff/clasp_core.toml` (the drawn core alone, DRC, LVS and its row):
{core_verdict}.

{core_rows}

## Checks other than rows

{checks}

## Offset before and after trim

From the {samples} mismatch samples of the trim bench at tt (transistors, extracted core). The
untrimmed offset is the line error with both DACs at their centre (the mean of codes -1 and 0 on
both). The residuals are taken after both trims, with the codes that clasp_sar found on the
transistors, and at the temperature ends with the codes found at 27 C. The settling times are
those of the step from 0.2 to 0.8 V and back with each sample's found codes applied.

{offsets}

![offset against thr](plots/offset_thr.png)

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

Both production searches with clasp_sar on the Verilog-A model, fitted at tt, over seeded untrimmed
offsets of the two input pairs drawn from the transistors' spread (doc/records/trim.md, `make
record-trim`, {trim_made}). The residual after both trims is taken at thr = 0.2 to 0.8 V in 0.05 V
steps and at 0.275 V. Every figure here comes from the model.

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
