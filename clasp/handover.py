import os
import sys

import numpy as np

from clasp.measure import MeasureError
from clasp.ngspice import buffer_devices, circuit, command, held_pins, simulate
from clasp.waves import read

STEP = 0.025
THRESHOLDS = np.round(np.arange(0.2, 0.8 + STEP / 2, STEP), 3)
REFERENCE = 0.275
# The sweep goes on above the range where the supply leaves the output PMOS 0.4 V, so that a
# midpoint above 0.8 V is still found and judged, and not lost as a run with no value.
ROOM = 0.4


def swept(vdd):
    """The thresholds of the sweep: the range, and above it as far as the supply leaves room."""
    top = max(THRESHOLDS[-1], np.floor((vdd - ROOM) / STEP + 1e-9) * STEP)
    return np.round(np.arange(THRESHOLDS[0], top + STEP / 2, STEP), 3)


def in_range(rows):
    """The rows of a sweep from 0.2 to 0.8 V, without those above the range."""
    return rows[rows[:, 0] <= THRESHOLDS[-1] + 1e-9]


def input_devices(found):
    """(pmos pair, nmos pair, switch) device paths, told apart by their gate nets and type."""
    pmos, nmos, switch = [], [], []
    for path, nets, model in found:
        # the dacs' steering pairs share the switch's gate and lie outside the core
        if ".xcore." not in path:
            continue
        gate = nets[1].rsplit("/", 1)[-1]
        if model == "sg13_lv_pmos" and gate in ("inp", "inn") and nets[0] != nets[2]:
            pmos.append(path)
        elif model == "sg13_lv_nmos" and gate in ("inp", "inn") and nets[0] != nets[2]:
            nmos.append(path)
        elif model == "sg13_lv_pmos" and gate == "vsw" and nets[0] != nets[2]:
            switch.append(path)
    if not (pmos and nmos and switch):
        raise MeasureError(f"input stage not found: {len(pmos)} pmos, {len(nmos)} nmos pair devices, {len(switch)} switch")
    return pmos, nmos, switch


def steering_devices(found):
    """Pass and dump devices of the pmos pair's dac and of the nmos pair's dac, each as a list of paths."""
    groups = {}
    for path, nets, model in found:
        parts = path.split(".")
        if len(parts) >= 3 and parts[-2] in ("xtrim", "xtrim_n") and parts[-1][:-2] in ("xpass", "xdump"):
            groups.setdefault((parts[-2], parts[-1][:-2]), []).append(path)
    order = [("xtrim", "xpass"), ("xtrim", "xdump"), ("xtrim_n", "xpass"), ("xtrim_n", "xdump")]
    if any(len(groups.get(key, [])) != 2 for key in order):
        raise MeasureError(f"steering pairs not found: {sorted((key, len(value)) for key, value in groups.items())}")
    return [groups[key] for key in order]


def deck(groups, thresholds):
    # one dc sweep, each point starting from the last, converges where separate operating points do not
    saves = " ".join(f"@n.{path}.n{model}[ids] @n.{path}.n{model}[gm]" for path, model in groups)
    lines = [circuit(f"vthr thr_src 0 {REFERENCE}"), *held_pins(), ".control", f"save {saves}",
             f"dc vthr {thresholds[0]} {thresholds[-1]} {STEP}", "set wr_singlescale", "set wr_vecnames",
             f"wrdata handover_sweep.txt {saves}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(folder, pmos, nmos, switch, steering, thresholds):
    """Per threshold: pmos pair current, nmos pair current, switch current, the mean gm of a device of each
    pair, summed, and the pass and dump currents of the pmos pair's dac and of the nmos pair's dac."""
    steered = [path for group in steering for path in group]
    groups = [(path, "sg13_lv_pmos") for path in pmos] + [(path, "sg13_lv_nmos") for path in nmos] + \
             [(path, "sg13_lv_pmos") for path in switch] + [(path, "sg13_lv_pmos") for path in steered]
    simulate(folder, "handover", deck(groups, thresholds))
    data = read(folder / "handover_sweep.txt", 1 + 2 * len(groups))
    if len(data) != len(thresholds) or not np.allclose(data[:, 0], thresholds, atol=1e-6):
        raise MeasureError(f"handover: the sweep holds {len(data)} points, {len(thresholds)} expected")
    current = np.abs(data[:, 1::2])
    gm = data[:, 2::2]
    first_nmos, first_switch = len(pmos), len(pmos) + len(nmos)
    first_steered = first_switch + len(switch)
    return np.column_stack([
        data[:, 0],
        current[:, :first_nmos].sum(axis=1),
        current[:, first_nmos:first_switch].sum(axis=1),
        current[:, first_switch:first_steered].sum(axis=1),
        gm[:, :first_nmos].sum(axis=1) / 2 + gm[:, first_nmos:first_switch].sum(axis=1) / 2,
        *(current[:, first_steered + 2 * index:first_steered + 2 * index + 2].sum(axis=1) for index in range(4)),
    ])


def figures(rows):
    """Midpoint, the other pair's share at the ends, and the spread of gm against its value at 0.275 V.

    The midpoint is sought over the whole sweep, the other figures over 0.2 to 0.8 V."""
    if np.any(rows[:, 1] + rows[:, 2] <= 0):
        raise MeasureError("handover: a threshold with no input current")
    whole = rows[:, 2] / (rows[:, 1] + rows[:, 2])
    if not (whole[0] < 0.5 < whole[-1]):
        raise MeasureError(f"handover: the nmos share goes from {whole[0]:.3f} to {whole[-1]:.3f} "
                           f"up to {rows[-1, 0]:.3f} V, with no midpoint")
    rising = np.maximum.accumulate(whole)
    midpoint = float(np.interp(0.5, rising, rows[:, 0]))
    threshold, pmos, nmos, switch, gm = in_range(rows).T
    share = nmos / (pmos + nmos)
    reference = float(np.interp(REFERENCE, threshold, gm))
    spread = (gm / reference - 1) * 100
    return {
        "midpoint_v": midpoint,
        "nmos_share_low_pct": share[0] * 100,
        "pmos_share_high_pct": (1 - share[-1]) * 100,
        "other_share_pct": max(share[0], 1 - share[-1]) * 100,
        "gm_ref_us": reference * 1e6,
        "gm_low_pct": float(spread.min()),
        "gm_high_pct": float(spread.max()),
    }


def steering_figures(rows):
    """The largest gap, over 0.2 to 0.8 V, between each dac's passed share and its own pair's share of the tail."""
    threshold, pmos, nmos, switch, gm, pmos_pass, pmos_dump, nmos_pass, nmos_dump = in_range(rows).T
    if np.any(pmos_pass + pmos_dump <= 0) or np.any(nmos_pass + nmos_dump <= 0) or np.any(pmos + switch <= 0):
        raise MeasureError("handover: a threshold with no dac or tail current")
    pair_share = pmos / (pmos + switch)
    pmos_gap = pmos_pass / (pmos_pass + pmos_dump) - pair_share
    nmos_gap = nmos_pass / (nmos_pass + nmos_dump) - (1 - pair_share)
    return {
        "pmos_dac_share_error_pct": float(np.abs(pmos_gap).max() * 100),
        "nmos_dac_share_error_pct": float(np.abs(nmos_gap).max() * 100),
        "dac_share_error_pct": float(max(np.abs(pmos_gap).max(), np.abs(nmos_gap).max()) * 100),
    }


def run(folder):
    found = buffer_devices()
    pmos, nmos, switch = input_devices(found)
    rows = sweep(folder, pmos, nmos, switch, steering_devices(found), swept(float(os.environ["SIGNOFF_VDD"])))
    np.savetxt(folder / "handover.csv", in_range(rows)[:, :5] * [1, 1e6, 1e6, 1e6, 1e6], delimiter=",", fmt="%.5g",
               header="thr_v,pmos_pair_ua,nmos_pair_ua,switch_ua,gm_us", comments="")
    np.savetxt(folder / "steering.csv", in_range(rows)[:, [0, 5, 6, 7, 8]] * [1, 1e9, 1e9, 1e9, 1e9], delimiter=",",
               fmt="%.5g", header="thr_v,pmos_dac_pass_na,pmos_dac_dump_na,nmos_dac_pass_na,nmos_dac_dump_na",
               comments="")
    return {**figures(rows[:, :5]), **steering_figures(rows)}


if __name__ == "__main__":
    sys.exit(command("handover", run))
