#!/usr/bin/env python3
# Estimates the clasp_mode latch offset from mismatch runs at tt (design-time, outside signoff).
import argparse
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

PERIOD_NS = 60
HIGH_NS = 25
STEP_MV = 0.5
SPAN_MV = 12.0


def cell_text():
    # plain ngspice needs an X prefix because the kit's MOS are subcircuits
    text = open(os.path.join(ROOT, "spice", "clasp_mode.spice")).read()
    return re.sub(r"^M", "XM", text, flags=re.MULTILINE)


def deck(seed, vthr):
    steps = int(round(2 * SPAN_MV / STEP_MV)) + 1
    overdrives = [-SPAN_MV + k * STEP_MV for k in range(steps)]
    points = []
    for k, overdrive in enumerate(overdrives):
        start = k * PERIOD_NS
        points.append(f"{start}n {vthr + overdrive * 1e-3:.6f}")
        points.append(f"{start + PERIOD_NS - 0.1:.1f}n {vthr + overdrive * 1e-3:.6f}")
    strobe_start = PERIOD_NS - HIGH_NS - 5
    lines = [
        "clasp_mode latch offset sample",
        ".lib cornerMOSlv.lib mos_tt_mismatch",
        f".option seed={seed} method=gear reltol=1e-4",
        ".temp 27",
        ".param vdd=1.2",
        ".include cell.spice",
        "Vsupply vdd 0 {vdd}",
        f"Vthr thr_src 0 {vthr}",
        "Rthr thr_src thr 1k",
        "Vline line_src 0 pwl(" + " ".join(points) + ")",
        "Rline line_src line 1k",
        "Cline line 0 10p",
        f"Vstrobe strobe 0 pulse(0 {{vdd}} {strobe_start}n 100p 100p {HIGH_NS}n {PERIOD_NS}n {steps})",
        "Vtrim trim 0 {vdd}",
        "Xdut vdd 0 thr line line trim strobe inp inn cmp clasp_mode",
        "Cinp inp 0 40f",
        "Cinn inn 0 40f",
        f".tran 0.1n {steps * PERIOD_NS}n",
        ".control",
        "set num_threads=1",
        "run",
    ]
    for k in range(steps):
        sample = k * PERIOD_NS + strobe_start + HIGH_NS - 1
        lines.append(f"meas tran c{k} find v(cmp) at={sample}n")
        lines.append(f"echo decision {overdrives[k]:.2f} $&c{k}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_of(seed, vthr, workdir):
    folder = os.path.join(workdir, f"seed{seed}")
    os.makedirs(folder)
    shutil.copy(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit"), folder)
    open(os.path.join(folder, "cell.spice"), "w").write(cell_text())
    open(os.path.join(folder, "offset.sp"), "w").write(deck(seed, vthr))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    decisions = []
    for line in result.stdout.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "decision":
            decisions.append((float(parts[1]), float(parts[2]) > 0.6))
    if not decisions:
        sys.exit(f"seed {seed}: no decisions read\n{result.stdout[-2000:]}{result.stderr[-2000:]}")

    # the latch trips where line - thr passes the input offset
    flips = [k for k in range(1, len(decisions)) if decisions[k][1] != decisions[k - 1][1]]
    if len(flips) != 1 or decisions[0][1] or not decisions[-1][1]:
        print(f"seed {seed}: decisions not monotonic or out of span", file=sys.stderr)
        return None
    k = flips[0]
    return 0.5 * (decisions[k - 1][0] + decisions[k][0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--vthr", type=float, default=0.275)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    with tempfile.TemporaryDirectory() as workdir:
        with ThreadPoolExecutor(max_workers=min(arguments.jobs, 2)) as pool:
            seeds = range(1, arguments.seeds + 1)
            offsets = list(pool.map(lambda seed: offset_of(seed, arguments.vthr, workdir), seeds))

    for seed, offset in zip(range(1, arguments.seeds + 1), offsets):
        print(f"seed {seed}: offset_mv = {offset}")
    valid = [offset for offset in offsets if offset is not None]
    print(f"samples = {len(valid)}")
    print(f"offset_mean_mv = {statistics.mean(valid):.3f}")
    print(f"offset_sigma_mv = {statistics.stdev(valid):.3f}")
    print(f"offset_3sigma_mv = {3 * statistics.stdev(valid):.3f}")


if __name__ == "__main__":
    main()
