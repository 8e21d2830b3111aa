import re
import sys

import numpy as np

from clasp.measure import MeasureError
from clasp.ngspice import buffer_devices, circuit, command, held_pins, need, simulate

THRESHOLDS = np.round(np.arange(0.2, 0.8001, 0.025), 3)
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
    lines = [circuit("vthr thr_src 0 0.275"), *held_pins(), ".control"]
    for number, threshold in enumerate(THRESHOLDS):
        lines += [f"alter vthr dc = {threshold}", "op"]
        for path, model in groups:
            device = f"@n.{path}.n{model}"
            lines.append(f"print {device}[ids] {device}[gm]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(folder, pmos, nmos, switch):
    """Per threshold: pmos pair current, nmos pair current, switch current and summed gm, from one op each."""
    groups = [(path, "sg13_lv_pmos") for path in pmos] + [(path, "sg13_lv_nmos") for path in nmos] + \
             [(path, "sg13_lv_pmos") for path in switch]
    simulate(folder, "handover", deck(groups))
    printed = (folder / "handover.log").read_text(errors="replace")
    rows = []
    # ngspice prints each op's values in order, so read them back in blocks of one op
    values = re.findall(r"(?m)^\s*@n\.(\S+?)\.n\S+\[(ids|gm)\]\s*=\s*([-+0-9.eE]+)\s*$", printed)
    per_op = 2 * len(groups)
    if len(values) != per_op * len(THRESHOLDS):
        raise MeasureError(f"handover: {len(values)} device values printed, {per_op * len(THRESHOLDS)} expected")
    for number, threshold in enumerate(THRESHOLDS):
        block = values[number * per_op:(number + 1) * per_op]
        current = {path: 0.0 for path in pmos + nmos + switch}
        gm = dict(current)
        for path, kind, value in block:
            (current if kind == "ids" else gm)[path] = abs(float(value)) if kind == "ids" else float(value)
        rows.append((threshold, sum(current[path] for path in pmos), sum(current[path] for path in nmos),
                     sum(current[path] for path in switch),
                     sum(gm[path] for path in pmos) / 2 + sum(gm[path] for path in nmos) / 2))
    return np.array(rows)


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
