import os
import sys
from concurrent.futures import ThreadPoolExecutor

from clasp import fit, measure, waves
from clasp.measure import MeasureError
from clasp.ngspice import ROOT, Model, circuit, command, held_pins, includes, need, preload, simulate
from clasp.trim import code_bits, code_name

THRESHOLD = 0.275
TOP = 0.8
TABLE_CODES = [-32, -1, 0, 31]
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
                   f" low low low low low low low low cmp{number}"),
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
        "op",
        "ac dec 40 10 1g",
        "wrdata loop_gain.txt v(line1) v(sense1)",
        "ac dec 20 10 100meg",
        "wrdata rejection.txt v(line2)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def static_deck(vdd):
    """Operating points: the line forced for the current limits, the trim table, trim mode at both rails."""
    lines = [
        "* model block runs",
        circuit(f"vthr thr_src 0 {THRESHOLD}"),
        *held_pins(),
        "",
        "ibias_forced vdd ibias_forced 10u",
        "rbias_forced ibias_forced 0 10meg",
        "xforced vdd 0 ibias_forced thr line_forced line_forced trim_pin strobe_pin"
        " c5_pin c4_pin c3_pin c2_pin c1_pin c0_pin cmp_forced clasp_buffer",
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


def block_runs(folder, vdd):
    """Transistor runs at this corner: the ac deck and the static deck, two ngspice runs side by side."""
    transistors = folder / "transistors"
    transistors.mkdir(exist_ok=True)
    with ThreadPoolExecutor(2) as pool:
        ac = pool.submit(simulate, transistors, "ac", ac_deck(transistor_device, includes()))
        static = pool.submit(simulate, transistors, "static", static_deck(vdd))
        ac.result()
        printed = static.result()
    return responses(transistors), printed


def top_runs(folder, parameters):
    """The loop at the top of the threshold range, on the transistors and on the model fitted at 0.275 V."""
    found = []
    for name, device, preamble, control in (
            ("transistors_top", transistor_device, includes(), ()),
            ("model_top", model_device, [f".param vdd={parameters['vdd_fit']:.9g}", buffer(parameters).card],
             preload(buffer(parameters)))):
        runs = folder / name
        runs.mkdir(exist_ok=True)
        simulate(runs, "ac", ac_deck(device, preamble, control, TOP))
        found.append(responses(runs)[0])
    return found


def responses(folder):
    gain = waves.read(folder / "loop_gain.txt", 5)
    loop = measure.loop_gain(waves.complex_column(gain, 1), waves.complex_column(gain, 3))
    rejection = waves.read(folder / "rejection.txt", 3)
    return (gain[:, 0], loop), (rejection[:, 0], waves.complex_column(rejection, 1))


def fit_parameters(loop, rejection, printed, vdd):
    """Model parameters from the transistor runs, in the order of the Verilog-A module."""
    a0, fp1, fp2 = fit.loop_poles(*loop)
    errors = dict(zip(TABLE_CODES, need(printed, *(f"error_{code_name(code)}" for code in TABLE_CODES))))
    trim = fit.trim_table(errors, a0, THRESHOLD)
    supply = fit.rejection(*rejection, a0, fp1, fp2)
    high, low, source, sink = need(printed, "line_high", "line_low", "source_current", "sink_current")
    levels = fit.output_levels(high, low, vdd)
    limits = fit.current_limits(source, sink)
    return {"a0": a0, "fp1": fp1, "fp2": fp2, **trim, **supply, "vdd_fit": vdd, **levels, **limits}


def model_runs(folder, parameters):
    """The same ac deck on the model."""
    runs = folder / "model"
    runs.mkdir(exist_ok=True)
    card = buffer(parameters)
    simulate(runs, "ac", ac_deck(model_device, [f".param vdd={parameters['vdd_fit']:.9g}", card.card], preload(card)))
    return responses(runs)


def corner(folder):
    """Block runs, fit and model runs at the corner of this run."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    (loop, rejection), printed = block_runs(folder, vdd)
    parameters = fit_parameters(loop, rejection, printed, vdd)
    model_loop, model_rejection = model_runs(folder, parameters)
    return parameters, {"loop": loop, "rejection": rejection, "model_loop": model_loop,
                        "model_rejection": model_rejection}


def run(folder):
    parameters, sweeps = corner(folder)
    ugb = measure.unity_gain_frequency(*sweeps["loop"])
    ugb_model = measure.unity_gain_frequency(*sweeps["model_loop"])
    (folder / "model_card.txt").write_text(model_card(parameters) + "\n")
    top, top_model = top_runs(folder, parameters)
    ugb_top = measure.unity_gain_frequency(*top)
    ugb_top_model = measure.unity_gain_frequency(*top_model)
    return {
        "ugb_error_pct": 100 * abs(ugb_model - ugb) / ugb,
        "ugb_top_error_pct": 100 * abs(ugb_top_model - ugb_top) / ugb_top,
        "ugb_top_mhz": ugb_top / 1e6,
        "ugb_mhz": ugb / 1e6,
        "ugb_model_mhz": ugb_model / 1e6,
        "pm_deg": measure.phase_margin(*sweeps["loop"]),
        "pm_model_deg": measure.phase_margin(*sweeps["model_loop"]),
        **parameters,
    }


if __name__ == "__main__":
    sys.exit(command("model", run))
