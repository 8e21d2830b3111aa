import argparse
import sys
from pathlib import Path

import numpy as np

from clasp.measure import MeasureError
from clasp.records import revision
from clasp.waves import WaveFileError, printed

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def read_handover(run, corner):
    table = run / "spec" / "handover" / corner / "handover.csv"
    if not table.exists():
        raise MeasureError(f"{table} is missing")
    rows = np.loadtxt(table, delimiter=",", skiprows=1, ndmin=2)
    if rows.shape[1] != 5 or len(rows) < 10:
        raise MeasureError(f"{table} holds {rows.shape} values, not a sweep of five columns")
    return rows, printed(run / "spec" / "handover" / corner / "command.log")


def read_loop(run, corner):
    """(threshold, ugb in MHz, phase margin in degrees) of every loop run of the corner."""
    found = []
    for folder in sorted((run / "spec" / "loop").glob(f"{corner}_vthr_*")):
        figures = printed(folder / "post.log")
        if "ugb_mhz" not in figures or "pm_deg" not in figures:
            raise MeasureError(f"{folder} printed no loop figures")
        found.append((float(folder.name.rsplit("_", 1)[1]), figures["ugb_mhz"], figures["pm_deg"]))
    if len(found) < 5:
        raise MeasureError(f"{len(found)} loop runs at {corner}, a sweep needs at least five")
    return np.array(sorted(found))


def plot(sweeps, loops, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (currents, gm, ugb, margin) = plt.subplots(4, 1, figsize=(6.4, 9.0), sharex=True)
    for corner in CORNERS:
        rows, loop = sweeps[corner], loops[corner]
        line, = currents.plot(rows[:, 0], rows[:, 1], label=f"{corner}, pmos pair")
        currents.plot(rows[:, 0], rows[:, 2], "--", color=line.get_color(), label=f"{corner}, nmos pair")
        reference = np.interp(0.275, rows[:, 0], rows[:, 4])
        gm.plot(rows[:, 0], (rows[:, 4] / reference - 1) * 100, color=line.get_color(), label=corner)
        ugb.plot(loop[:, 0], loop[:, 1], "o-", color=line.get_color(), label=corner)
        margin.plot(loop[:, 0], loop[:, 2], "o-", color=line.get_color(), label=corner)
    for axis, limit in ((gm, 10), (gm, -10), (ugb, 15), (margin, 55)):
        axis.axhline(limit, color="grey", linewidth=0.8)
    currents.set_ylabel("pair current (uA)")
    gm.set_ylabel("gm against 0.275 V (%)")
    ugb.set_ylabel("unity-gain (MHz)")
    margin.set_ylabel("phase margin (deg)")
    margin.set_xlabel("thr (V)")
    currents.legend(fontsize=6, ncol=2)
    gm.legend(fontsize=7)
    for axis in (currents, gm, ugb, margin):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def record(run, doc, plots, command):
    sweeps, loops, summary = {}, {}, []
    for corner in CORNERS:
        rows, figures = read_handover(run, corner)
        sweeps[corner], loops[corner] = rows, read_loop(run, corner)
        loop = loops[corner]
        summary.append(f"| {corner} | {figures['midpoint_v']:.3f} | {figures['gm_low_pct']:+.1f} | {figures['gm_high_pct']:+.1f} "
                       f"| {figures['nmos_share_low_pct']:.2f} | {figures['pmos_share_high_pct']:.3f} "
                       f"| {loop[:, 1].min():.1f} | {loop[:, 2].min():.1f} |")
    plot(sweeps, loops, plots / "handover.png")

    lines = [
        "# Hand-over between the input pairs",
        "",
        "The pmos pair carries the tail current at low thresholds and the current switch hands it to the nmos pair as "
        "`thr` rises past `vsw`. The table gives, at each corner of the macro, the threshold at which the switch "
        "carries half of the tail, the spread of the input transconductance (the mean gm of a device of each pair, "
        "summed) from 0.2 to 0.8 V against its value at 0.275 V, the other pair's share of the current at the ends "
        "of the range, and the lowest unity-gain frequency and phase margin of the loop bench from 0.2 to 0.8 V in "
        "steps of 0.05 V. Every figure is from transistors, with the extracted core and the schematic bias, trim and "
        "mode blocks.",
        "",
        f"Made by `{command}`, which runs `signoff sim signoff/clasp.toml handover` and `signoff sim "
        "signoff/clasp.toml loop` with `--at vthr=0.2,...,0.8` at tt, ss_cold, ss_hot and ff_hot and then "
        f"`python3 -m clasp.handover_record`, on the tree of commit {revision()}.",
        "",
        "| Corner | Midpoint (V) | gm, lowest (%) | gm, highest (%) | nmos share at 0.2 V (%) | pmos share at 0.8 V (%) "
        "| Unity-gain, lowest (MHz) | Phase margin, lowest (deg) |",
        "|---|---|---|---|---|---|---|---|",
        *summary,
        "",
        "![hand-over](../plots/handover.png)",
        "",
    ]
    for corner in CORNERS:
        lines += [f"## {corner}", "", "| thr (V) | pmos pair (uA) | nmos pair (uA) | switch (uA) | gm (uS) |",
                  "|---|---|---|---|---|"]
        lines += [f"| {row[0]:.3f} | {row[1]:.2f} | {row[2]:.2f} | {row[3]:.2f} | {row[4]:.1f} |" for row in sweeps[corner][::2]]
        lines += ["", "| thr (V) | unity-gain (MHz) | phase margin (deg) |", "|---|---|---|"]
        lines += [f"| {row[0]:.2f} | {row[1]:.1f} | {row[2]:.1f} |" for row in loops[corner]]
        lines.append("")
    (doc / "handover.md").write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clasp.handover_record")
    parser.add_argument("run", type=Path)
    parser.add_argument("doc", type=Path)
    parser.add_argument("plots", type=Path)
    parser.add_argument("--command", required=True)
    arguments = parser.parse_args(argv)
    try:
        record(arguments.run, arguments.doc, arguments.plots, arguments.command)
    except (MeasureError, WaveFileError, OSError, ValueError, KeyError) as error:
        print(f"clasp.handover_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
