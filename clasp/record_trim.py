import argparse
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from clasp import measure, model, trim
from clasp.measure import MeasureError
from clasp.ngspice import ROOT, command, need, simulate

SEEDS = 200
LIMIT_MV = 0.8
SIGNOFF_TRIM = ROOT / "build" / "signoff" / "clasp" / "spec" / "trim"

# untrimmed offset over the 30 samples of the sign-off trim run at tt, mV
SPREAD_MV = (-0.29, 2.01)
FIELDS = ["seed", "offset_mv", "untrimmed_mv", "code", "rail",
          *(f"residual_{round(t * 1000)}_mv" for t in trim.THRESHOLDS)]


def spread():
    """Mean and sigma (mV) of the transistors' untrimmed offset, and where they come from."""
    values = []
    for log in sorted(SIGNOFF_TRIM.glob("*/command.log")):
        found = re.search(r"(?m)^offset_untrimmed_mv = (\S+)\s*$", log.read_text(errors="replace"))
        if found:
            values.append(float(found.group(1)))
    if len(values) >= 30:
        return float(np.mean(values)), float(np.std(values, ddof=1)), f"sign-off trim run, {len(values)} samples"
    return (*SPREAD_MV, "typed in from the last sign-off trim run, because build/signoff holds no trim samples")


def offsets(mean, sigma, seeds):
    """One draw (mV) for each seed, from a generator seeded with that seed."""
    return [float(np.random.default_rng(seed).normal(mean, sigma)) for seed in range(1, seeds + 1)]


def model_offset(untrimmed, a0):
    """vos of the model (V) that leaves the untrimmed line error (V) at thr = 0.275 V in closed loop."""
    return (untrimmed * (1 + a0) + model.THRESHOLD) / a0


def search(folder, seed, offset_mv, parameters, vdd):
    """The production search on the model with one offset, then the closed-loop residual at the three thresholds."""
    place = folder / f"seed_{seed:03d}"
    place.mkdir(exist_ok=True)
    trim.link_logic(place)
    buffer = model.buffer(parameters | {"vos": model_offset(offset_mv * 1e-3, parameters["a0"])})

    searched = simulate(place, "search", trim.search_deck(vdd, buffer))
    code = trim.found_code(searched, vdd)
    static = simulate(place, "residual", trim.static_deck(vdd, code, [("nominal", 27)], buffer))

    error_low, error_high = need(searched, "error_low", "error_high")
    untrimmed = 500 * sum(need(static, "untrimmed_a_nominal", "untrimmed_b_nominal"))
    if abs(500 * (error_low + error_high) - untrimmed) > 0.05 or abs(untrimmed - offset_mv) > 0.05:
        raise MeasureError(f"seed {seed}: drawn {offset_mv:.4f} mV, but the runs saw {untrimmed:.4f} mV"
                           f" and {500 * (error_low + error_high):.4f} mV")
    residual = need(static, *(f"residual_nominal_{round(t * 1000)}" for t in trim.THRESHOLDS))
    return [seed, offset_mv, untrimmed, code, int(code in (-32, 31)), *(1000 * value for value in residual)]


def run(folder, seeds):
    vdd = float(os.environ["SIGNOFF_VDD"])
    mean, sigma, source = spread()
    parameters, sweeps = model.corner(folder)
    ugb = measure.unity_gain_frequency(*sweeps["loop"])
    ugb_model = measure.unity_gain_frequency(*sweeps["model_loop"])

    draws = offsets(mean, sigma, seeds)
    with ThreadPoolExecutor(2) as pool:
        rows = list(pool.map(lambda seed: search(folder, seed, draws[seed - 1], parameters, vdd),
                             range(1, seeds + 1)))

    # the table is written only once every seed has run
    with open(folder / "trim_record.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(FIELDS)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])
    (folder / "spread.txt").write_text(f"{mean:.6g} {sigma:.6g} {source}\n")

    residuals = np.array([row[5:] for row in rows])
    worst = np.max(np.abs(residuals), axis=1)
    return {
        "seeds": seeds,
        "offset_mean_mv": mean,
        "offset_sigma_mv": sigma,
        "residual_worst_mv": float(worst.max()),
        "rails": sum(row[4] for row in rows),
        "misses": int(np.count_nonzero(worst > LIMIT_MV)),
        "ugb_error_pct": 100 * abs(ugb_model - ugb) / ugb,
        **parameters,
    }


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=SEEDS)
    arguments = parser.parse_args()
    sys.exit(command("record_trim", lambda folder: run(folder, arguments.seeds)))
