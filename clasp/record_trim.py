import argparse
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from clasp import fit, measure, model, trim
from clasp.measure import MeasureError
from clasp.ngspice import ROOT, command, need, simulate

SEEDS = 200
LIMIT_MV = 0.8
WORKERS = 4
SIGNOFF_TRIM = ROOT / "build" / "signoff" / "clasp" / "spec" / "trim"

# untrimmed offsets over the 30 samples of the sign-off trim run at tt (commit 6ef667e), mV: the
# pmos pair's at 0.275 V and the nmos pair's at 0.8 V, each as mean and sigma
SPREAD_MV = {"offset_untrimmed_mv": (-0.248, 2.48), "untrimmed_800_mv": (-0.079, 2.98)}
FIELDS = ["seed", "offset_mv", "offset_n_mv", "untrimmed_mv", "untrimmed_n_mv", "code", "code_n", "rail",
          *(f"residual_{trim.millivolts(t)}_mv" for t in trim.RESIDUAL_THRESHOLDS)]


def spread():
    """Mean and sigma (mV) of each pair's untrimmed offset on the transistors, and where they come from."""
    values = {name: [] for name in SPREAD_MV}
    for log in sorted(SIGNOFF_TRIM.glob("*/command.log")):
        text = log.read_text(errors="replace")
        for name in SPREAD_MV:
            found = re.search(rf"(?m)^{name} = (\S+)\s*$", text)
            if found:
                values[name].append(float(found.group(1)))
    if all(len(found) >= 30 for found in values.values()):
        spreads = {name: (float(np.mean(found)), float(np.std(found, ddof=1))) for name, found in values.items()}
        return spreads, f"sign-off trim run, {len(values['offset_untrimmed_mv'])} samples"
    return dict(SPREAD_MV), "typed in from the last sign-off trim run, because build/signoff holds no trim samples"


def offsets(spreads, seeds):
    """Both pairs' draws (mV) for each seed, from a generator seeded with that seed."""
    draws = []
    for seed in range(1, seeds + 1):
        generator = np.random.default_rng(seed)
        draws.append(tuple(float(generator.normal(*spreads[name])) for name in SPREAD_MV))
    return draws


def model_offsets(untrimmed, untrimmed_n, parameters):
    """vos and vos_n of the model (V) that leave the untrimmed line errors (V) at 0.275 V and 0.8 V in closed loop.

    Each threshold sees a blend of both offsets by the model's share, so the two are solved together.
    """
    rows, targets = [], []
    for error, threshold in ((untrimmed, trim.TABLE_PMOS), (untrimmed_n, trim.TABLE_NMOS)):
        share = float(fit.pmos_share(threshold, parameters["handover_mid"], parameters["handover_width"]))
        gain = parameters["a0"] * (share + parameters["gm_ratio"] * (1 - share))
        rows.append([share, 1 - share])
        targets.append((error * (1 + gain) + threshold) / gain)
    return [float(value) for value in np.linalg.solve(np.array(rows), np.array(targets))]


def search(folder, seed, offset_mv, offset_n_mv, parameters, vdd):
    """Both production searches on the model with one pair of offsets, then the closed-loop residual over the range."""
    place = folder / f"seed_{seed:03d}"
    place.mkdir(exist_ok=True)
    trim.link_logic(place)
    vos, vos_n = model_offsets(offset_mv * 1e-3, offset_n_mv * 1e-3, parameters)
    buffer = model.buffer(parameters | {"vos": vos, "vos_n": vos_n})

    searched = simulate(place, "search", trim.search_deck(vdd, buffer))
    code, code_n = trim.found_codes(searched, vdd)
    static = simulate(place, "residual", trim.static_deck(vdd, code, code_n, [("nominal", 27)], buffer))

    def untrimmed(threshold):
        name = trim.millivolts(threshold)
        return 500 * sum(need(static, f"untrimmed_a_{name}", f"untrimmed_b_{name}"))

    error_low, error_high = need(searched, "error_low", "error_high")
    pmos, nmos = untrimmed(trim.TABLE_PMOS), untrimmed(trim.TABLE_NMOS)
    if abs(500 * (error_low + error_high) - untrimmed(trim.PMOS_SEARCH)) > 0.05 or \
            abs(pmos - offset_mv) > 0.05 or abs(nmos - offset_n_mv) > 0.05:
        raise MeasureError(f"seed {seed}: drawn {offset_mv:.4f} and {offset_n_mv:.4f} mV, but the runs saw "
                           f"{pmos:.4f} and {nmos:.4f} mV, and {500 * (error_low + error_high):.4f} mV in the search")
    residual = need(static, *(f"residual_nominal_{trim.millivolts(t)}" for t in trim.RESIDUAL_THRESHOLDS))
    rail = int(code in (-32, 31) or code_n in (-32, 31))
    return [seed, offset_mv, offset_n_mv, pmos, nmos, code, code_n, rail, *(1000 * value for value in residual)]


def run(folder, seeds):
    vdd = float(os.environ["SIGNOFF_VDD"])
    spreads, source = spread()
    parameters, sweeps = model.corner(folder)
    ugb = measure.unity_gain_frequency(*sweeps["loop"])
    ugb_model = measure.unity_gain_frequency(*sweeps["model_loop"])

    draws = offsets(spreads, seeds)
    with ThreadPoolExecutor(WORKERS) as pool:
        rows = list(pool.map(lambda seed: search(folder, seed, *draws[seed - 1], parameters, vdd),
                             range(1, seeds + 1)))

    # the table is written only once every seed has run
    with open(folder / "trim_record.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(FIELDS)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])
    (folder / "spread.txt").write_text(" ".join(f"{spreads[name][0]:.6g} {spreads[name][1]:.6g}" for name in SPREAD_MV)
                                       + f" {source}\n")

    residuals = np.array([row[FIELDS.index("residual_200_mv"):] for row in rows])
    worst = np.max(np.abs(residuals), axis=1)
    return {
        "seeds": seeds,
        "offset_mean_mv": spreads["offset_untrimmed_mv"][0],
        "offset_sigma_mv": spreads["offset_untrimmed_mv"][1],
        "offset_n_mean_mv": spreads["untrimmed_800_mv"][0],
        "offset_n_sigma_mv": spreads["untrimmed_800_mv"][1],
        "residual_worst_mv": float(worst.max()),
        "rails": sum(row[FIELDS.index("rail")] for row in rows),
        "misses": int(np.count_nonzero(worst > LIMIT_MV)),
        "ugb_error_pct": 100 * abs(ugb_model - ugb) / ugb,
        **parameters,
    }


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=SEEDS)
    arguments = parser.parse_args()
    sys.exit(command("record_trim", lambda folder: run(folder, arguments.seeds)))
