import argparse
import csv
import subprocess
import sys
from collections import Counter
from pathlib import Path

import numpy as np

from clasp import model
from clasp.measure import MeasureError
from clasp.ngspice import ROOT
from clasp.record_trim import FIELDS, LIMIT_MV, SEEDS, WORKERS
from clasp.trim import RESIDUAL_THRESHOLDS
from clasp.waves import WaveFileError, printed

PARAMETERS = [
    ("a0", "DC loop gain", "", 1),
    ("fp1", "dominant pole", "kHz", 1e-3),
    ("fp2", "non-dominant pole", "MHz", 1e-6),
    ("vos", "pmos pair's offset at code -1/2", "mV", 1e3),
    ("trim_lsb", "pmos pair's trim step, lower five bits", "mV", 1e3),
    ("trim_msb", "weight of c5", "mV", 1e3),
    ("vos_n", "nmos pair's offset at code -1/2", "mV", 1e3),
    ("trim_lsb_n", "nmos pair's trim step, lower five bits", "mV", 1e3),
    ("trim_msb_n", "weight of n5", "mV", 1e3),
    ("handover_mid", "midpoint of the hand-over", "V", 1),
    ("handover_width", "width of the hand-over", "mV", 1e3),
    ("gm_ratio", "gm of the nmos pair against the pmos pair", "", 1),
    ("psrr_dc_db", "DC rejection", "dB", 1),
    ("psrr_rise", "rise of the input-referred coupling", "kHz", 1e-3),
    ("psrr_level", "level of the input-referred coupling", "kHz", 1e-3),
    ("feed_gain", "feed onto the output", "", 1),
    ("feed_peak", "peak of the feed", "MHz", 1e-6),
    ("drop_high", "line below vdd in trim mode", "mV", 1e3),
    ("drop_low", "line above vss in trim mode", "mV", 1e3),
    ("isource", "source current, line 50 mV low", "mA", 1e3),
    ("isink", "sink current, line 50 mV high", "mA", 1e3),
]

# ac runs of the model bench at each threshold: transistors, then the model
REJECTION_RUNS = {model.THRESHOLD: ("transistors", "model"), model.TOP: ("transistors_top", "model_top")}


def only(paths, what):
    paths = sorted(paths)
    if len(paths) != 1:
        raise MeasureError(f"{len(paths)} {what}, not one")
    return paths[0]


def revision():
    described = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    # the records and their plots do not count as changes to the tree that made them
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/records",
                              ":!doc/plots"],
                             cwd=ROOT, capture_output=True, text=True)
    if described.returncode != 0:
        raise MeasureError("git gives no commit")
    return described.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def parameter_table(columns):
    """Markdown rows of the fitted parameters, one column for each {title: printed values}."""
    lines = ["| Parameter | Meaning | Unit | " + " | ".join(columns) + " |",
             "|---|---|---|" + "---|" * len(columns)]
    for name, meaning, unit, scale in PARAMETERS:
        values = [f"{values[name] * scale:.4g}" for values in columns.values()]
        lines.append(f"| {name} | {meaning} | {unit} | " + " | ".join(values) + " |")
    return lines


def wall_minutes(folder, last):
    return (last.stat().st_mtime - (folder / "header.spice").stat().st_mtime) / 60


def trim_record(run, out, command):
    folder = only(run.glob("spec/model_trim/*/"), "trim record runs")
    table = folder / "trim_record.csv"
    if not table.exists():
        raise MeasureError(f"{table} is missing: the run did not finish")
    figures = printed(folder / "command.log")
    with open(table, newline="") as source:
        reader = csv.reader(source)
        if next(reader) != FIELDS:
            raise MeasureError(f"{table} has other columns than {FIELDS}")
        rows = [[float(value) for value in row] for row in reader]
    if any(len(row) != len(FIELDS) for row in rows):
        raise MeasureError(f"{table} has a row without {len(FIELDS)} values")
    if len(rows) < SEEDS or len(rows) != figures.get("seeds"):
        raise MeasureError(f"{table} holds {len(rows)} seeds, the run printed {figures.get('seeds')}, {SEEDS} needed")
    words = (folder / "spread.txt").read_text().split(" ", 4)
    if len(words) != 5:
        raise MeasureError(f"{folder / 'spread.txt'} does not hold two means, two sigmas and a source")
    mean, sigma, mean_n, sigma_n = (float(word) for word in words[:4])
    source = words[4].strip()

    data = np.array(rows)
    column = {name: index for index, name in enumerate(FIELDS)}
    residual = data[:, column["residual_200_mv"]:]
    worst = np.max(np.abs(residual), axis=1)
    codes = Counter(int(code) for code in data[:, column["code"]])
    codes_n = Counter(int(code) for code in data[:, column["code_n"]])
    marked = [row for row, bad in zip(rows, worst) if row[column["rail"]] or bad > LIMIT_MV]

    lines = [
        "# Trim search on the model",
        "",
        f"Both production searches ran on the Verilog-A model of clasp_buffer for {len(rows)} seeds of"
        f" untrimmed offsets, with its parameters fitted from block runs of the transistors at tt in the same"
        f" run. clasp_sar ran by d_cosim with the 100 kHz clock and the schedule of the trim bench: the"
        f" PMOS pair's code at thr = 0.2 V, then the NMOS pair's code at thr = 0.8 V with the PMOS code"
        f" applied. thr came through 1 kOhm and every logic pin through the kit's sg13g2_buf_1. After the"
        f" searches both codes were held on the pins and the closed-loop residual (line - thr, normal mode)"
        f" was taken from 0.2 to 0.8 V in 50 mV steps and at 0.275 V. The untrimmed offsets of the PMOS"
        f" pair (at 0.275 V) and of the NMOS pair (at 0.8 V) were drawn from normal distributions of"
        f" mean {mean:.3g} mV and sigma {sigma:.3g} mV, and of mean {mean_n:.3g} mV and sigma"
        f" {sigma_n:.3g} mV ({source}), from a generator seeded with each seed number 1 to {len(rows)}."
        " Every figure here comes from the model.",
        "",
        f"Made by `{command}`, which runs `signoff sim design/records.toml model_trim --corner tt -j 1`"
        f" and then `python3 -m clasp.records trim`, on the tree of commit {revision()}. The run took"
        f" {wall_minutes(folder, table):.0f} min with {WORKERS} ngspice runs side by side. The model's"
        f" unity-gain frequency was {figures['ugb_error_pct']:.2f} % from the transistors' in that run."
        " The table of every seed is trim.csv.",
        "",
        "## Residual after both trims",
        "",
        "| thr (V) | Mean (mV) | Sigma (mV) | Worst (mV) |",
        "|---|---|---|---|",
    ]
    for k, threshold in enumerate(RESIDUAL_THRESHOLDS):
        values = residual[:, k]
        lines.append(f"| {threshold:g} | {values.mean():+.3f} | {values.std(ddof=1):.3f} |"
                     f" {values[np.argmax(np.abs(values))]:+.3f} |")
    lines += [
        "",
        f"The worst residual from 0.2 to 0.8 V is {worst.max():.3f} mV against the specification's"
        f" {LIMIT_MV} mV. {int(np.count_nonzero(worst > LIMIT_MV))} of {len(rows)} seeds miss it, and"
        f" {int(data[:, column['rail']].sum())} end a search at a rail (code -32 or +31).",
        "",
        "## Codes found",
        "",
        "| Code | PMOS pair, seeds | NMOS pair, seeds |",
        "|---|---|---|",
        *(f"| {code:+d} | {codes[code]} | {codes_n[code]} |" if code else f"| 0 | {codes[code]} | {codes_n[code]} |"
          for code in sorted(set(codes) | set(codes_n))),
        "",
        "## Seeds at a rail or above the limit",
        "",
    ]
    if marked:
        lines += ["| Seed | Offsets (mV) | Codes | Worst residual (mV) |", "|---|---|---|---|"]
        lines += [f"| {int(row[0])} | {row[1]:+.3f}, {row[2]:+.3f} | {int(row[column['code']]):+d},"
                  f" {int(row[column['code_n']]):+d} | {max(abs(v) for v in row[column['residual_200_mv']:]):.3f} |"
                  for row in marked]
    else:
        lines.append("None.")
    lines += ["", "## Model parameters", "",
              "vos and vos_n below are the fit at tt without mismatch. Each seed replaces them with its own draws.",
              "", *parameter_table({"tt": figures}), ""]

    out.mkdir(parents=True, exist_ok=True)
    (out / "trim.csv").write_text(table.read_text())
    (out / "trim.md").write_text("\n".join(lines))


def rejection_sweeps(folder, transistors, modelled):
    """Frequency and the rejection (dB) of the transistors and of the model, from two ac runs of the model bench."""
    frequency, response = model.responses(folder / transistors)[1]
    model_frequency, model_response = model.responses(folder / modelled)[1]
    if not np.allclose(frequency, model_frequency, rtol=1e-9):
        raise MeasureError(f"{folder}: the sweep of {modelled} has other frequencies than that of {transistors}")
    if frequency[0] > 10 * 1.001 or frequency[-1] < 100e6 / 1.001:
        raise MeasureError(f"{folder}: the sweep of {transistors} runs {frequency[0]:g} to {frequency[-1]:g} Hz,"
                           " not 10 Hz to 100 MHz")
    return frequency, -20 * np.log10(np.abs(response)), -20 * np.log10(np.abs(model_response))


def rejection_record(runs, out, command, per_decade=2):
    corners = {}
    seconds = []
    for run in runs:
        folder = only(run.glob("spec/model/*/"), f"model runs in {run}")
        figures = printed(folder / "command.log")
        if "ugb_error_pct" not in figures:
            raise MeasureError(f"{folder}: the model bench printed no figures")
        sweeps = {threshold: rejection_sweeps(folder, *names) for threshold, names in REJECTION_RUNS.items()}
        if not np.allclose(sweeps[model.THRESHOLD][0], sweeps[model.TOP][0], rtol=1e-9):
            raise MeasureError(f"{folder}: the sweeps at {model.THRESHOLD} and {model.TOP} V have other frequencies")
        corners[folder.name] = (figures, sweeps)
        seconds.append(60 * wall_minutes(folder, folder / "model_top" / "rejection.txt"))

    lines = [
        "# Supply rejection of the model",
        "",
        "The model's rejection from vdd to the line, from 10 Hz to 100 MHz at thr = 0.275 V, where the PMOS"
        " pair carries the tail, and at thr = 0.8 V, where the NMOS pair carries it, into 10 pF parallel with"
        " 10 kOhm, beside the transistors' at each corner of the macro. The model's parameters at each corner"
        " were fitted from block runs of the transistors at that corner, in the same run of the model bench,"
        " whose rejection decks also give the transistors' columns. The rejection parameters come from the"
        " run at 0.275 V alone. The model columns are from the model, the transistor columns from the"
        " schematic blocks with the extracted core.",
        "",
        f"Made by `{command}`, which runs `signoff sim signoff/clasp.toml model --corner CORNER -j 1`"
        f" at {', '.join(corners)} and then `python3 -m clasp.records rejection`, on the tree of commit"
        f" {revision()}. The longest of these runs took {max(seconds):.0f} s. rejection.csv (0.275 V) and"
        " rejection_top.csv (0.8 V) hold four points a decade.",
        "",
        "## Summary",
        "",
        "| Corner | thr (V) | DC, transistors (dB) | DC, model (dB) | 1 MHz, transistors (dB) | 1 MHz, model (dB) |"
        " Largest difference (dB) | at (Hz) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, (figures, sweeps) in corners.items():
        for threshold, (frequency, transistors, modelled) in sweeps.items():
            difference = modelled - transistors
            k = int(np.argmax(np.abs(difference)))
            at = int(np.argmin(np.abs(frequency - 1e6)))
            lines.append(f"| {name} | {threshold:g} | {transistors[0]:.1f} | {modelled[0]:.1f} | {transistors[at]:.1f} |"
                         f" {modelled[at]:.1f} | {difference[k]:+.1f} | {frequency[k]:.3g} |")
    for name, (figures, sweeps) in corners.items():
        frequency = sweeps[model.THRESHOLD][0]
        step = max(1, int(round(np.log(10) / np.log(frequency[1] / frequency[0]))) // per_decade)
        titles = [f"{side}, {threshold:g} V (dB)" for threshold in sweeps for side in ("Transistors", "Model")]
        lines += ["", f"## {name}", "", "| Frequency (Hz) | " + " | ".join(titles) + " |",
                  "|---|" + "---|" * len(titles)]
        for k in range(0, frequency.size, step):
            values = [f"{column[k]:.1f}" for _, transistors, modelled in sweeps.values()
                      for column in (transistors, modelled)]
            lines.append(f"| {frequency[k]:.3g} | " + " | ".join(values) + " |")
    lines += ["", "## Model parameters", "", *parameter_table({name: c[0] for name, c in corners.items()}), ""]

    out.mkdir(parents=True, exist_ok=True)
    for threshold, file in ((model.THRESHOLD, "rejection.csv"), (model.TOP, "rejection_top.csv")):
        rows = ["corner,frequency_hz,transistors_db,model_db"]
        for name, (figures, sweeps) in corners.items():
            frequency, transistors, modelled = sweeps[threshold]
            step = max(1, int(round(np.log(10) / np.log(frequency[1] / frequency[0]))) // 4)
            rows += [f"{name},{frequency[k]:.6g},{transistors[k]:.3f},{modelled[k]:.3f}"
                     for k in range(0, frequency.size, step)]
        (out / file).write_text("\n".join(rows) + "\n")
    (out / "rejection.md").write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["trim", "rejection"])
    parser.add_argument("runs", nargs="+", type=Path)
    parser.add_argument("--command", required=True)
    arguments = parser.parse_args()
    *runs, out = arguments.runs
    if not runs:
        raise SystemExit("clasp.records: no run folder given")
    try:
        if arguments.record == "trim":
            trim_record(only(runs, "run folders"), out, arguments.command)
        else:
            rejection_record(runs, out, arguments.command)
    except (MeasureError, WaveFileError, OSError, KeyError, ValueError) as error:
        print(f"clasp.records: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
