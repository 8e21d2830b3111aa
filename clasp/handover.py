import sys

import numpy as np

from clasp.measure import MeasureError
from clasp.ngspice import buffer_devices, circuit, command, held_pins, simulate
from clasp.waves import read

STEP = 0.025
THRESHOLDS = np.round(np.arange(0.2, 0.8 + STEP / 2, STEP), 3)
REFERENCE = 0.275


def input_devices(found):
    """(pmos pair, nmos pair, switch) device paths, told apart by their gate nets and type."""
    pmos, nmos, switch = [], [], []
    for path, nets, model in found:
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


def deck(groups):
    # one dc sweep, each point starting from the last, converges where separate operating points do not
    saves = " ".join(f"@n.{path}.n{model}[ids] @n.{path}.n{model}[gm]" for path, model in groups)
    lines = [circuit(f"vthr thr_src 0 {REFERENCE}"), *held_pins(), ".control", f"save {saves}",
             f"dc vthr {THRESHOLDS[0]} {THRESHOLDS[-1]} {STEP}", "set wr_singlescale", "set wr_vecnames",
             f"wrdata handover_sweep.txt {saves}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(folder, pmos, nmos, switch):
    """Per threshold: pmos pair current, nmos pair current, switch current and the mean gm of a device of each pair, summed."""
    groups = [(path, "sg13_lv_pmos") for path in pmos] + [(path, "sg13_lv_nmos") for path in nmos] + \
             [(path, "sg13_lv_pmos") for path in switch]
    simulate(folder, "handover", deck(groups))
    data = read(folder / "handover_sweep.txt", 1 + 2 * len(groups))
    if len(data) != len(THRESHOLDS) or not np.allclose(data[:, 0], THRESHOLDS, atol=1e-6):
        raise MeasureError(f"handover: the sweep holds {len(data)} points, {len(THRESHOLDS)} expected")
    current = np.abs(data[:, 1::2])
    gm = data[:, 2::2]
    first_nmos, first_switch = len(pmos), len(pmos) + len(nmos)
    return np.column_stack([
        data[:, 0],
        current[:, :first_nmos].sum(axis=1),
        current[:, first_nmos:first_switch].sum(axis=1),
        current[:, first_switch:].sum(axis=1),
        gm[:, :first_nmos].sum(axis=1) / 2 + gm[:, first_nmos:first_switch].sum(axis=1) / 2,
    ])


def figures(rows):
    """Midpoint, the other pair's share at the ends, and the spread of gm against its value at 0.275 V."""
    threshold, pmos, nmos, switch, gm = rows.T
    if np.any(pmos + nmos <= 0):
        raise MeasureError("handover: a threshold with no input current")
    share = nmos / (pmos + nmos)
    if not (share[0] < 0.5 < share[-1]):
        raise MeasureError(f"handover: the nmos share goes from {share[0]:.3f} to {share[-1]:.3f}, with no midpoint")
    rising = np.maximum.accumulate(share)
    midpoint = float(np.interp(0.5, rising, threshold))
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


def run(folder):
    pmos, nmos, switch = input_devices(buffer_devices())
    rows = sweep(folder, pmos, nmos, switch)
    np.savetxt(folder / "handover.csv", rows * [1, 1e6, 1e6, 1e6, 1e6], delimiter=",", fmt="%.5g",
               header="thr_v,pmos_pair_ua,nmos_pair_ua,switch_ua,gm_us", comments="")
    return figures(rows)


if __name__ == "__main__":
    sys.exit(command("handover", run))
