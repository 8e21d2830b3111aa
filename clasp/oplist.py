import math
import os
import re
import sys

from clasp.measure import MeasureError
from clasp.ngspice import buffer_devices, circuit, command, held_pins, need, simulate

MARGIN = 0.05


def deck(threshold, devices):
    lines = [circuit(f"vthr thr_src 0 {threshold}"), *held_pins(), ".control", "op", "print v(xdut.gp) v(xdut.fold_a) v(vdd)"]
    for path, model in devices:
        device = f"@n.{path}.n{model}"
        lines.append(f"print {device}[vds] {device}[vdss] {device}[ids] {device}[gm] {device}[gds]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder):
    # gate capacitors, with drain and source on one net, have no margin to keep
    found = [(path, nets, model) for path, nets, model in buffer_devices() if re.fullmatch(r"sg13_lv_[np]mos", model)]
    capacitors = {path for path, nets, model in found if nets[0] == nets[2]}
    devices = [(path, model) for path, nets, model in found]
    if not devices:
        raise MeasureError("no transistor found under clasp_buffer")
    threshold = float(os.environ.get("SIGNOFF_VTHR", "0.275"))
    values = simulate(folder, "oplist", deck(threshold, devices))

    rows, worst = [], math.inf
    for path, model in devices:
        device = f"@n.{path}.n{model}"
        vds, vdss, ids, gm, gds = need(values, *(f"{device}[{part}]" for part in ("vds", "vdss", "ids", "gm", "gds")))
        margin = abs(vds) - abs(vdss)
        # switches and logic sit in triode by design, so only the analog devices count
        if re.match(r"xdut\.(xbias|xcore|xtrim\.x(u|c|mr))", path) and path not in capacitors:
            worst = min(worst, margin)
        rows.append((path[5:], model[7:], abs(vds), abs(vdss), margin, abs(ids), gm, gds))

    gp, fold, vdd = need(values, "v(xdut.gp)", "v(xdut.fold_a)", "v(vdd)")
    cascode = next(row for row in rows if row[0] == "xcore.xfold.xmcasc_a")
    mirror = next(row for row in rows if row[0] == "xcore.xfold.xmmir_a")
    mirror_cascode = next(row for row in rows if row[0] == "xcore.xfold.xmmc_a")
    low = fold + cascode[3]
    high = vdd - mirror[3] - mirror_cascode[3]

    print(f"{'device':28} {'model':5} {'vds':>7} {'vdsat':>7} {'margin':>7} {'id_ua':>8} {'gm_us':>8} {'gds_us':>8}")
    for name, model, vds, vdss, margin, ids, gm, gds in rows:
        flag = "  < 50 mV" if margin < MARGIN else ""
        print(f"{name:28} {model:5} {vds:7.3f} {vdss:7.3f} {margin:7.3f} {ids * 1e6:8.2f} {gm * 1e6:8.1f} {gds * 1e6:8.2f}{flag}")
    print(f"gp_v = {gp:.4f}")
    print(f"gp_window_low_v = {low:.4f}")
    print(f"gp_window_high_v = {high:.4f}")
    print(f"gp_position = {(gp - low) / (high - low):.3f}")
    print(f"gms_us = {(cascode[6] + cascode[7]) * 1e6:.1f}")
    print(f"worst_margin_v = {worst:.4f}")


if __name__ == "__main__":
    sys.exit(command("oplist", run))
