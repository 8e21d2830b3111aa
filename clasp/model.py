import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from clasp import fit, handover, measure, waves
from clasp.measure import MeasureError
from clasp.ngspice import (DIGITAL, ROOT, Model, buffer_devices, circuit, command, held_pins, includes, need, preload,
                           simulate)
from clasp.trim import code_bits, code_name

THRESHOLD = 0.275
TOP = 0.8
TABLE_CODES = [-32, -1, 0, 31]
# the nmos code at the top of the hand-over sweep, in the order walked: one group of bits changes at each step
NMOS_WALK = [0, 31, -1, -32]
NMOS_PINS = ["n5", "n4", "n3", "n2", "n1", "n0"]
FORCE = 0.05
OSDI = ROOT / "build" / "model" / "clasp_buffer.osdi"
CARD = "buffer_model"


def transistor_device(nets):
    return f"x{nets} clasp_buffer"


def model_device(nets):
    return f"n{nets} {CARD}"


def model_card(parameters):
    return f".model {CARD} clasp_buffer " + " ".join(f"{name}={value:.9g}" for name, value in parameters.items())


def buffer(parameters):
    if not OSDI.exists():
        raise MeasureError(f"{OSDI} is missing; run make model")
    return Model(CARD, model_card(parameters), OSDI)


def ac_deck(device, preamble, control=(), threshold=THRESHOLD):
    """Loop gain by series injection between line and sense, and the rejection from vdd to the line."""
    lines = ["* loop gain and supply rejection", *preamble, "", "vlow low 0 0"]
    for number, supply in ((1, "{vdd}"), (2, "dc {vdd} ac 1")):
        sense = f"sense{number}" if number == 1 else f"line{number}"
        lines += [
            "",
            f"vsupply{number} vdd{number} 0 {supply}",
            f"ibias{number} vdd{number} ibias{number} 10u",
            f"rbias{number} ibias{number} 0 10meg",
            f"vthr{number} thr{number}_src 0 {threshold}",
            f"rthr{number} thr{number}_src thr{number} 1k",
            device(f"{number} vdd{number} 0 ibias{number} thr{number} {sense} line{number}"
                   f" {' '.join(['low'] * len(DIGITAL))} cmp{number}"),
            f"cload{number} line{number} 0 10p",
            f"rload{number} line{number} 0 10k",
        ]
    lines += [
        "vinject sense1 line1 dc 0 ac 1",
        "",
        ".control",
        *control,
        "set wr_singlescale",
        "set wr_vecnames",
        "ac dec 40 10 1g",
        "wrdata loop_gain.txt v(line1) v(sense1)",
        "ac dec 20 10 100meg",
        "wrdata rejection.txt v(line2)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def static_deck(vdd):
    """Operating points: the line forced for the current limits, the pmos pair's trim table with the nmos code at 0,
    trim mode at both rails."""
    lines = [
        "* model block runs",
        circuit(f"vthr thr_src 0 {THRESHOLD}"),
        *held_pins(),
        "",
        "ibias_forced vdd ibias_forced 10u",
        "rbias_forced ibias_forced 0 10meg",
        f"xforced vdd 0 ibias_forced thr line_forced line_forced {' '.join(pin + '_pin' for pin in DIGITAL)}"
        " cmp_forced clasp_buffer",
        f"vforce line_forced 0 {THRESHOLD}",
        "",
        ".control",
    ]

    def apply(code, mode=0):
        steps = [f"alter vc{bit} dc={level * vdd}" for bit, level in zip(range(5, -1, -1), code_bits(code))]
        return steps + [f"alter vtrim dc={mode * vdd}", "op"]

    # Print each value at once, because the next operating point starts a new plot. The buffer's
    # output current is the forcing current plus that of the 10 kohm load. The forced copy starts
    # at the threshold and is swept to each current-limit point, every step starting from the last,
    # because an operating point taken at once at the source point failed at ss_cold.
    low, high, step = round(THRESHOLD - FORCE, 6), round(THRESHOLD + FORCE, 6), round(FORCE / 10, 6)
    lines += apply(0) + [f"dc vforce {THRESHOLD} {low} {-step}", f"meas dc source_at find i(vforce) at={low}",
                         f"let source_current = source_at + {low} / 10k", "print source_current"]
    lines += [f"dc vforce {THRESHOLD} {high} {step}", f"meas dc sink_at find i(vforce) at={high}",
              f"let sink_current = -sink_at - {high} / 10k", "print sink_current"]
    # The forced copy shares the code pins. The sweeps leave vforce at its netlist value, the
    # threshold, and the alter keeps that plain; the operating point there comes before the trim
    # table, as it did when a copy left sinking at full current made the next point fail at ss_cold.
    lines += [f"alter vforce dc={THRESHOLD}", "op"]
    for code in TABLE_CODES:
        lines += apply(code) + [f"let error_{code_name(code)} = v(line) - v(thr)", f"print error_{code_name(code)}"]
    lines += apply(-32, 1) + ["let line_high = v(line)", "print line_high"]
    lines += apply(31, 1) + ["let line_low = v(line)", "print line_low"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_steps():
    """Steps of the hand-over sweep: the last of the thr leg, and the step of each code of NMOS_WALK."""
    leg = len(handover.THRESHOLDS) - 1
    return leg, [leg + number for number in range(len(NMOS_WALK))]


def handover_deck(vdd, pmos, nmos):
    """One dc sweep of the closed buffer: thr from 0.2 to 0.8 V with both codes at 0, then the nmos code
    through NMOS_WALK at 0.8 V, with the gm of every device of both input pairs."""
    low, high = handover.THRESHOLDS[0], handover.THRESHOLDS[-1]
    leg, ends = sweep_steps()

    def pwl(points):
        return "pwl(v(sweep), " + ", ".join(f"{x}, {y:.6g}" for x, y in points) + ")"

    lines = ["* hand-over sweep and nmos trim table",
             circuit(f"bthr thr_src 0 v = {pwl([(0, low), (leg, high), (ends[-1], high)])}"),
             "vsweep sweep 0 0",
             *(f"v{pin} {pin} 0 0" for pin in DIGITAL if pin not in NMOS_PINS)]
    # Each code is one step of the sweep, with the pins at full levels. Walked through in smaller steps,
    # the pins pass the kit buffers' threshold, where the sweep stopped at ss_cold.
    for index, pin in enumerate(NMOS_PINS):
        levels = [code_bits(code)[index] * vdd for code in NMOS_WALK]
        lines.append(f"b{pin} {pin} 0 v = {pwl([(0, levels[0]), *zip(ends, levels)])}")

    # each point of the sweep starts from the last, so the codes need no operating point of their own
    saves = " ".join(f"@n.{path}.n{model}[gm]" for paths, model in ((pmos, "sg13_lv_pmos"), (nmos, "sg13_lv_nmos"))
                     for path in paths)
    lines += [".control", f"save v(line) v(thr) {saves}", f"dc vsweep 0 {ends[-1]} 1", "set wr_singlescale",
              "set wr_vecnames", f"wrdata handover.txt v(line) v(thr) {saves}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def handover_rows(folder, pmos_count, nmos_count):
    """From the hand-over deck: (thr, gm of the pmos pair, gm of the nmos pair) over 0.2 to 0.8 V, each pair's gm
    the summed gm of its devices over two, and {nmos code: line - thr} at 0.8 V."""
    data = waves.read(folder / "handover.txt", 3 + pmos_count + nmos_count)
    leg, ends = sweep_steps()
    if len(data) != ends[-1] + 1 or not np.allclose(data[:, 0], np.arange(ends[-1] + 1), atol=1e-9):
        raise MeasureError(f"hand-over sweep: {len(data)} points, {ends[-1] + 1} expected")
    swept = data[:leg + 1]
    if not np.allclose(swept[:, 2], handover.THRESHOLDS, atol=1e-4):
        raise MeasureError("hand-over sweep: thr did not follow the sweep")
    gm_pmos = swept[:, 3:3 + pmos_count].sum(axis=1) / 2
    gm_nmos = swept[:, 3 + pmos_count:].sum(axis=1) / 2
    errors = {code: float(data[end, 1] - data[end, 2]) for code, end in zip(NMOS_WALK, ends)}
    return (swept[:, 2], gm_pmos, gm_nmos), errors


def block_runs(folder, vdd):
    """Transistor runs at this corner, two side by side: the static deck beside the ac decks at 0.275 and 0.8 V
    and the hand-over sweep."""
    transistors, top = folder / "transistors", folder / "transistors_top"
    transistors.mkdir(exist_ok=True)
    top.mkdir(exist_ok=True)
    pmos, nmos, _ = handover.input_devices(buffer_devices())
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(simulate, transistors, "static", static_deck(vdd)),
                pool.submit(simulate, transistors, "ac", ac_deck(transistor_device, includes())),
                pool.submit(simulate, transistors, "handover", handover_deck(vdd, pmos, nmos)),
                pool.submit(simulate, top, "ac", ac_deck(transistor_device, includes(), threshold=TOP))]
        printed = [run.result() for run in runs][0]
    return responses(transistors), responses(top), printed, handover_rows(transistors, len(pmos), len(nmos))


def responses(folder):
    gain = waves.read(folder / "loop_gain.txt", 5)
    loop = measure.loop_gain(waves.complex_column(gain, 1), waves.complex_column(gain, 3))
    rejection = waves.read(folder / "rejection.txt", 3)
    return (gain[:, 0], loop), (rejection[:, 0], waves.complex_column(rejection, 1))


def fit_parameters(loop, rejection, printed, swept, nmos_errors, vdd):
    """Model parameters from the transistor runs, in the order of the Verilog-A module."""
    a0, fp1, fp2 = fit.loop_poles(*loop)
    threshold, gm_pmos, gm_nmos = swept
    share = fit.handover_share(threshold, gm_pmos, gm_nmos)
    low, high = (float(fit.pmos_share(at, share["handover_mid"], share["handover_width"])) for at in (THRESHOLD, TOP))
    gm = gm_pmos + gm_nmos
    ratio = fit.gm_ratio(np.interp(THRESHOLD, threshold, gm), np.interp(TOP, threshold, gm), low, high)

    # a0 is the pmos pair's alone, and the loop at 0.275 V carries the nmos pair's small share too
    alone = a0 / (low + ratio * (1 - low))
    top = alone * (high + ratio * (1 - high))
    pmos_errors = dict(zip(TABLE_CODES, need(printed, *(f"error_{code_name(code)}" for code in TABLE_CODES))))
    trims = fit.two_trim_tables(pmos_errors, nmos_errors, (THRESHOLD, TOP), (a0, top), (low, high))
    supply = fit.rejection(*rejection, a0, fp1, fp2)
    high_level, low_level, source, sink = need(printed, "line_high", "line_low", "source_current", "sink_current")
    levels = fit.output_levels(high_level, low_level, vdd)
    limits = fit.current_limits(source, sink)
    return {"a0": alone, "fp1": fp1, "fp2": fp2, **trims, **share, "gm_ratio": ratio, **supply, "vdd_fit": vdd,
            **levels, **limits}


def model_runs(folder, parameters):
    """The same ac deck on the model, at 0.275 and 0.8 V."""
    card = buffer(parameters)
    found = []
    for name, threshold in (("model", THRESHOLD), ("model_top", TOP)):
        runs = folder / name
        runs.mkdir(exist_ok=True)
        simulate(runs, "ac", ac_deck(model_device, [f".param vdd={parameters['vdd_fit']:.9g}", card.card],
                                     preload(card), threshold))
        found.append(responses(runs))
    return found


def corner(folder):
    """Block runs, fit and model runs at the corner of this run."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    (loop, rejection), (top_loop, top_rejection), printed, (swept, nmos_errors) = block_runs(folder, vdd)
    parameters = fit_parameters(loop, rejection, printed, swept, nmos_errors, vdd)
    (model_loop, model_rejection), (model_top_loop, model_top_rejection) = model_runs(folder, parameters)
    return parameters, {"loop": loop, "rejection": rejection, "model_loop": model_loop,
                        "model_rejection": model_rejection, "top_loop": top_loop, "top_rejection": top_rejection,
                        "model_top_loop": model_top_loop, "model_top_rejection": model_top_rejection,
                        "share": swept}


def run(folder):
    parameters, sweeps = corner(folder)
    ugb = measure.unity_gain_frequency(*sweeps["loop"])
    ugb_model = measure.unity_gain_frequency(*sweeps["model_loop"])
    ugb_top = measure.unity_gain_frequency(*sweeps["top_loop"])
    ugb_top_model = measure.unity_gain_frequency(*sweeps["model_top_loop"])
    (folder / "model_card.txt").write_text(model_card(parameters) + "\n")

    threshold, gm_pmos, gm_nmos = sweeps["share"]
    share = gm_pmos / (gm_pmos + gm_nmos)
    fitted = fit.pmos_share(threshold, parameters["handover_mid"], parameters["handover_width"])
    np.savetxt(folder / "share.csv", np.column_stack([threshold, gm_pmos * 1e6, gm_nmos * 1e6, share, fitted]),
               delimiter=",", fmt="%.6g", header="thr_v,gm_pmos_us,gm_nmos_us,pmos_share,pmos_share_model",
               comments="")
    return {
        "ugb_error_pct": 100 * abs(ugb_model - ugb) / ugb,
        "ugb_top_error_pct": 100 * abs(ugb_top_model - ugb_top) / ugb_top,
        "ugb_top_mhz": ugb_top / 1e6,
        "ugb_top_model_mhz": ugb_top_model / 1e6,
        "ugb_mhz": ugb / 1e6,
        "ugb_model_mhz": ugb_model / 1e6,
        "pm_deg": measure.phase_margin(*sweeps["loop"]),
        "pm_model_deg": measure.phase_margin(*sweeps["model_loop"]),
        "share_error_pct": float(np.abs(fitted - share).max() * 100),
        **parameters,
    }


if __name__ == "__main__":
    sys.exit(command("model", run))
