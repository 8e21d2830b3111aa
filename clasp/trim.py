import os
import sys

import numpy as np

from clasp import measure, waves
from clasp.measure import MeasureError
from clasp.ngspice import ROOT, circuit, command, held_pins, need, preload, simulate

# the specification's thresholds, and the whole range of the complementary stage
THRESHOLDS = [0.2, 0.275, 0.35]
WIDE = [round(0.2 + 0.05 * step, 3) for step in range(13)]
RESIDUAL_THRESHOLDS = sorted(set(THRESHOLDS) | set(WIDE))
TABLE_CODES = [-32, -1, 0, 31]
SWEEP_START = 0.2
SWEEP_STEP = 0.025
CLOCK_PERIOD = 10e-6

# the two searches and their thresholds
PMOS_SEARCH = 0.2
NMOS_SEARCH = 0.8
TABLE_PMOS = 0.275
TABLE_NMOS = 0.8

# search schedule, in clock periods of the 100 kHz bench clock
FUSE_LOW_END = 2.0
FUSE_HIGH_END = 4.0
PMOS_START = 4.2
THRESHOLD_STEP = 17.0
NMOS_START = 18.2
SEARCH_END = 31.0

# the trimmed step from 0.2 to 0.8 V and back, in seconds
STEP_EDGES = (0.1e-6, 1.1e-6)
STEP_END = 2.1e-6


def code_bits(code):
    """Bits 5 to 0 of a two's complement code, as 0 or 1."""
    if not -32 <= code <= 31:
        raise ValueError(f"code {code} is outside -32 to 31")
    return [(code & 0x3F) >> bit & 1 for bit in range(5, -1, -1)]


def code_name(code):
    return f"m{-code}" if code < 0 else f"p{code}" if code > 0 else "0"


def millivolts(threshold):
    return round(threshold * 1000)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def pulse(start, end, high):
    """A level that is high from start to end, in seconds, with 100 ps edges."""
    return pwl([(0, 0), (start, 0), (start + 1e-10, high), (end, high), (end + 1e-10, 0)])


def search_deck(vdd, model=None):
    """Both production searches on the transistors or a model, after fused codes that measure the untrimmed offset.

    The pmos pair's code is searched at thr = 0.2 V, then the nmos pair's code at 0.8 V with the
    pmos code applied. Fused codes -1 and then 0 on both dacs come first, at 0.2 V.
    """
    period = CLOCK_PERIOD
    high = vdd
    threshold = pwl([(0, PMOS_SEARCH), (THRESHOLD_STEP * period, PMOS_SEARCH),
                     (THRESHOLD_STEP * period + 1e-9, NMOS_SEARCH)])
    fuse_pins = [f"d_fuse_{side}{bit}" for side in "pn" for bit in range(5, -1, -1)]
    lines = [
        "* trim searches",
        circuit(f"vthr thr_src 0 {threshold}", model),
        f"vclock clock 0 pulse(0 {high} {period / 2} 100p 100p {period / 2 - 100e-12} {period})",
        f"vreset reset 0 pwl(0 0 1u 0 1.0001u {high})",
        # start is held over a rising edge, and pair is set before it and held through the search
        "vstart start 0 " + pwl([(0, 0), (PMOS_START * period, 0), (PMOS_START * period + 1e-10, high),
                                 ((PMOS_START + 1.5) * period, high), ((PMOS_START + 1.5) * period + 1e-10, 0),
                                 (NMOS_START * period, 0), (NMOS_START * period + 1e-10, high),
                                 ((NMOS_START + 1.5) * period, high), ((NMOS_START + 1.5) * period + 1e-10, 0)]),
        f"vpair pair 0 {pulse(THRESHOLD_STEP * period, SEARCH_END * period + 1e-6, high)}",
        f"vfuse_valid fuse_valid 0 {pwl([(0, high), (FUSE_HIGH_END * period, high), (FUSE_HIGH_END * period + 1e-10, 0)])}",
        # codes -1 (all ones) and then 0 (all zeros) on every fuse pin
        f"vfuse fuse 0 {pwl([(0, high), (FUSE_LOW_END * period, high), (FUSE_LOW_END * period + 1e-10, 0)])}",
        "",
        f"abridge_in [clock reset start pair cmp_logic {' '.join(['fuse'] * 12)} fuse_valid]"
        f" [d_clock d_reset d_start d_pair d_cmp {' '.join(fuse_pins)} d_fuse_valid] bridge_in",
        f".model bridge_in adc_bridge in_low={high / 2} in_high={high / 2} rise_delay=1p fall_delay=1p",
        f"asar [d_clock d_reset d_start d_pair d_cmp {' '.join(fuse_pins)} d_fuse_valid]"
        " [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_trim d_strobe d_done] sar",
        '.model sar d_cosim simulation="ivlng" sim_args=["clasp_sar.vvp"]',
        "abridge_out [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_trim d_strobe d_done]"
        " [c5 c4 c3 c2 c1 c0 n5 n4 n3 n2 n1 n0 trim strobe done] bridge_out",
        f".model bridge_out dac_bridge out_low=0 out_high={high} t_rise=100p t_fall=100p",
        "",
        ".control",
        *preload(model),
        "save v(line) v(thr) i(vsupply) v(done) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(n5) v(n4) v(n3) v(n2) v(n1) v(n0)",
        # the step is bounded at 100 ns; every source and logic edge is a breakpoint, and the error
        # control sets the step between them (the bench-time document)
        f"tran 10n {SEARCH_END * period:.9g} 0 100n",
        f"meas tran line_low avg v(line) from={(FUSE_LOW_END - 0.5) * period:.9g} to={FUSE_LOW_END * period:.9g}",
        f"meas tran thr_low avg v(thr) from={(FUSE_LOW_END - 0.5) * period:.9g} to={FUSE_LOW_END * period:.9g}",
        f"meas tran line_high avg v(line) from={(FUSE_HIGH_END - 0.5) * period:.9g} to={FUSE_HIGH_END * period:.9g}",
        f"meas tran thr_high avg v(thr) from={(FUSE_HIGH_END - 0.5) * period:.9g} to={FUSE_HIGH_END * period:.9g}",
        f"meas tran idd_trough min i(vsupply) from={PMOS_START * period:.9g} to={SEARCH_END * period:.9g}",
        f"meas tran done_pmos find v(done) at={(THRESHOLD_STEP - 0.1) * period:.9g}",
        "let error_low = line_low - thr_low",
        "let error_high = line_high - thr_high",
        "print error_low error_high idd_trough done_pmos",
        "let last = length(time) - 1",
        "let found_done = v(done)[last]",
        "let found_bits = v(c5)[last] * 32 + v(c4)[last] * 16 + v(c3)[last] * 8 + v(c2)[last] * 4 + v(c1)[last] * 2 + v(c0)[last]",
        "let found_bits_n = v(n5)[last] * 32 + v(n4)[last] * 16 + v(n3)[last] * 8 + v(n2)[last] * 4 + v(n1)[last] * 2 + v(n0)[last]",
        "print found_done found_bits found_bits_n",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def apply_codes(vdd, code, code_n):
    """alter lines that set the plain sources of both codes."""
    steps = [f"alter vc{bit} dc={level * vdd}" for bit, level in zip(range(5, -1, -1), code_bits(code))]
    return steps + [f"alter vn{bit} dc={level * vdd}" for bit, level in zip(range(5, -1, -1), code_bits(code_n))]


def static_deck(vdd, code, code_n, temperatures, model=None):
    """DC sweeps of thr on the same circuit with both codes on plain sources, at the given temperatures.

    At the nominal temperature it also takes the untrimmed offset (the mean of codes -1 and 0 on both
    dacs) at every threshold, and each dac's table of corrections at its own pair's threshold. A sweep
    starts each point from the last, so it takes a fraction of the time of separate operating points.
    """
    lines = ["* trim residual", circuit(f"vthr thr_src 0 {TABLE_PMOS}", model), *held_pins(), "", ".control",
             *preload(model)]

    def sweep(labels, applied, applied_n, top):
        # each printed value is taken at its index on the 25 mV grid of the sweep
        steps = apply_codes(vdd, applied, applied_n) + [f"dc vthr {SWEEP_START} {top} {SWEEP_STEP}",
                                                        "let error = v(line) - v(thr)"]
        for label, threshold in labels:
            steps += [f"let {label} = error[{round((threshold - SWEEP_START) / SWEEP_STEP)}]", f"print {label}"]
        return steps

    def point(label, applied, applied_n, threshold):
        return apply_codes(vdd, applied, applied_n) + [
            f"alter vthr dc={threshold}", "op", f"let {label} = v(line) - v(thr)", f"print {label}"]

    for label, temperature in temperatures:
        lines.append(f"option temp={temperature}")
        if label == "nominal":
            for name, applied in (("a", -1), ("b", 0)):
                lines += sweep([(f"untrimmed_{name}_{millivolts(t)}", t) for t in RESIDUAL_THRESHOLDS],
                               applied, applied, max(RESIDUAL_THRESHOLDS))
            for applied in TABLE_CODES:
                lines += point(f"table_{code_name(applied)}", applied, 0, TABLE_PMOS)
                lines += point(f"table_n_{code_name(applied)}", 0, applied, TABLE_NMOS)
            thresholds = RESIDUAL_THRESHOLDS
        else:
            thresholds = THRESHOLDS
        lines += sweep([(f"residual_{label}_{millivolts(t)}", t) for t in thresholds], code, code_n, max(thresholds))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_deck(vdd, code, code_n):
    """The step from 0.2 to 0.8 V and back with both found codes on plain sources."""
    rise, fall = STEP_EDGES
    threshold = pwl([(0, 0.2), (rise, 0.2), (rise + 1e-9, 0.8), (fall, 0.8), (fall + 1e-9, 0.2)])
    lines = ["* trimmed step across the hand-over", circuit(f"vthr thr_src 0 {threshold}"), *held_pins(), "",
             ".control", *apply_codes(vdd, code, code_n), "save v(line) v(thr_src)", "set wr_singlescale",
             "set wr_vecnames", f"tran 1n {STEP_END:.9g}", "wrdata step.txt v(thr_src) v(line)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def link_logic(folder):
    """clasp_sar.vvp in the run folder, where d_cosim looks for it."""
    program = ROOT / "build" / "rtl" / "clasp_sar.vvp"
    if not program.exists():
        raise MeasureError(f"{program} is missing; run make rtl")
    link = folder / "clasp_sar.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(program)


def settling(folder):
    """Rising and falling settling times (s) of the trimmed step."""
    time, source, line = waves.read(folder / "step.txt", 3).T
    return measure.worst_settling(time, source, line, 1), measure.worst_settling(time, source, line, -1)


def run(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    link_logic(folder)

    searched = simulate(folder, "search", search_deck(vdd))
    code, code_n = found_codes(searched, vdd)
    static = simulate(folder, "residual", static_deck(vdd, code, code_n,
                                                      [("nominal", temperature), ("cold", -20), ("hot", 105)]))
    simulate(folder, "step", step_deck(vdd, code, code_n))
    rise, fall = settling(folder)
    return evaluate(code, code_n, searched, static) | {"settle_rise_ns": rise * 1e9, "settle_fall_ns": fall * 1e9}


def pin_code(bits, vdd, name):
    unsigned = round(bits / vdd)
    if not 0 <= unsigned <= 63 or abs(bits / vdd - unsigned) > 0.1:
        raise MeasureError(f"the {name} pins read {bits / vdd:.3f} units, not a code")
    return unsigned - 64 if unsigned >= 32 else unsigned


def found_codes(searched, vdd):
    """The two's complement codes on c5..c0 and n5..n0 at the end of the search run."""
    done_pmos, done, bits, bits_n = need(searched, "done_pmos", "found_done", "found_bits", "found_bits_n")
    if done_pmos < vdd / 2:
        raise MeasureError("the pmos pair's search never asserted done")
    if done < vdd / 2:
        raise MeasureError("the nmos pair's search never asserted done")
    return pin_code(bits, vdd, "c5..c0"), pin_code(bits_n, vdd, "n5..n0")


def table(static, untrimmed, prefix):
    """Correction (mV) at each table code: the untrimmed offset less the line error at the code."""
    return {applied: untrimmed - 1000 * need(static, f"{prefix}_{code_name(applied)}")[0] for applied in TABLE_CODES}


def evaluate(code, code_n, searched, static):
    """Figures from the line errors (V) that the search run and the static run printed."""
    error_low, error_high, trough = need(searched, "error_low", "error_high", "idd_trough")
    untrimmed_search = 1000 * (error_low + error_high) / 2
    untrimmed = {threshold: 500 * sum(need(static, f"untrimmed_a_{millivolts(threshold)}",
                                           f"untrimmed_b_{millivolts(threshold)}"))
                 for threshold in RESIDUAL_THRESHOLDS}
    residual = {threshold: 1000 * need(static, f"residual_nominal_{millivolts(threshold)}")[0]
                for threshold in RESIDUAL_THRESHOLDS}
    residual_ends = [1000 * value for value in need(static, *(f"residual_{label}_{millivolts(t)}"
                                                          for label in ("cold", "hot") for t in THRESHOLDS))]

    # both runs must hold the same mismatch sample, or the codes found belong to another circuit
    if abs(untrimmed_search - untrimmed[PMOS_SEARCH]) > 0.05:
        raise MeasureError(f"the search run saw an untrimmed offset of {untrimmed_search:.4f} mV "
                           f"against {untrimmed[PMOS_SEARCH]:.4f} mV")

    pmos_table = table(static, untrimmed[TABLE_PMOS], "table")
    nmos_table = table(static, untrimmed[TABLE_NMOS], "table_n")
    figures = {
        "code": code,
        "code_n": code_n,
        "offset_untrimmed_mv": untrimmed[TABLE_PMOS],
        "offset_untrimmed_search_mv": untrimmed_search,
        "offset_untrimmed_wide_mv": max(abs(untrimmed[t]) for t in WIDE),
        "offset_mv": max(abs(residual[t]) for t in THRESHOLDS),
        "offset_wide_mv": max(abs(residual[t]) for t in WIDE),
        "offset_ends_mv": max(map(abs, residual_ends)),
        "step_mv": pmos_table[0] - pmos_table[-1],
        "step_mean_mv": (pmos_table[31] - pmos_table[-32]) / 63,
        "step_n_mv": nmos_table[0] - nmos_table[-1],
        "step_mean_n_mv": (nmos_table[31] - nmos_table[-32]) / 63,
        "peak_idd_ma": -1000 * trough,
    }
    for threshold in RESIDUAL_THRESHOLDS:
        figures[f"untrimmed_{millivolts(threshold)}_mv"] = untrimmed[threshold]
        figures[f"residual_{millivolts(threshold)}_mv"] = residual[threshold]
    for applied in TABLE_CODES:
        figures[f"correction_{code_name(applied)}_mv"] = pmos_table[applied]
        figures[f"correction_n_{code_name(applied)}_mv"] = nmos_table[applied]
    return figures


if __name__ == "__main__":
    sys.exit(command("trim", run))
