import os
import sys

from clasp.measure import MeasureError
from clasp.ngspice import ROOT, circuit, command, held_pins, need, preload, simulate

THRESHOLDS = [0.2, 0.275, 0.35]
TABLE_CODES = [-32, -1, 0, 31]
CLOCK_PERIOD = 10e-6

# search schedule, in clock periods of the 100 kHz bench clock
FUSE_LOW_END = 2.0
FUSE_HIGH_END = 4.0
START_AT = 4.2
SEARCH_END = 19.0


def code_bits(code):
    """c5..c0 of a two's complement code, as 0 or 1."""
    if not -32 <= code <= 31:
        raise ValueError(f"code {code} is outside -32 to 31")
    return [(code & 0x3F) >> bit & 1 for bit in range(5, -1, -1)]


def code_name(code):
    return f"m{-code}" if code < 0 else f"p{code}" if code > 0 else "0"


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def search_deck(vdd, model=None):
    """The production search on the transistors or a model, after two fused codes that measure the untrimmed offset."""
    period = CLOCK_PERIOD
    high = vdd
    lines = [
        "* trim search",
        circuit("vthr thr_src 0 0.275", model),
        f"vclock clock 0 pulse(0 {high} {period / 2} 100p 100p {period / 2 - 100e-12} {period})",
        f"vreset reset 0 pwl(0 0 1u 0 1.0001u {high})",
        f"vstart start 0 {pwl([(0, 0), (START_AT * period, 0), (START_AT * period + 1e-10, high), ((START_AT + 1.5) * period, high), ((START_AT + 1.5) * period + 1e-10, 0)])}",
        f"vfuse_valid fuse_valid 0 {pwl([(0, high), (FUSE_HIGH_END * period, high), (FUSE_HIGH_END * period + 1e-10, 0)])}",
    ]
    # codes -1 (all ones) and then 0 (all zeros) on the fuse pins
    lines.append(f"vfuse fuse 0 {pwl([(0, high), (FUSE_LOW_END * period, high), (FUSE_LOW_END * period + 1e-10, 0)])}")
    lines += [
        "",
        "abridge_in [clock reset start cmp_logic fuse fuse fuse fuse fuse fuse fuse_valid]"
        " [d_clock d_reset d_start d_cmp d_fuse5 d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_fuse_valid] bridge_in",
        f".model bridge_in adc_bridge in_low={high / 2} in_high={high / 2} rise_delay=1p fall_delay=1p",
        "asar [d_clock d_reset d_start d_cmp d_fuse5 d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0 d_fuse_valid]"
        " [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_trim d_strobe d_done] sar",
        '.model sar d_cosim simulation="ivlng" sim_args=["clasp_sar.vvp"]',
        "abridge_out [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_trim d_strobe d_done] [c5 c4 c3 c2 c1 c0 trim strobe done] bridge_out",
        f".model bridge_out dac_bridge out_low=0 out_high={high} t_rise=100p t_fall=100p",
        "",
        ".control",
        *preload(model),
        "save v(line) v(thr) i(vsupply) v(done) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)",
        f"tran 10n {SEARCH_END * period:.9g}",
        f"meas tran line_low avg v(line) from={(FUSE_LOW_END - 0.5) * period:.9g} to={FUSE_LOW_END * period:.9g}",
        f"meas tran thr_low avg v(thr) from={(FUSE_LOW_END - 0.5) * period:.9g} to={FUSE_LOW_END * period:.9g}",
        f"meas tran line_high avg v(line) from={(FUSE_HIGH_END - 0.5) * period:.9g} to={FUSE_HIGH_END * period:.9g}",
        f"meas tran thr_high avg v(thr) from={(FUSE_HIGH_END - 0.5) * period:.9g} to={FUSE_HIGH_END * period:.9g}",
        f"meas tran idd_trough min i(vsupply) from={START_AT * period:.9g} to={SEARCH_END * period:.9g}",
        "let error_low = line_low - thr_low",
        "let error_high = line_high - thr_high",
        "print error_low error_high idd_trough",
        "let last = length(time) - 1",
        "let found_done = v(done)[last]",
        "let found_bits = v(c5)[last] * 32 + v(c4)[last] * 16 + v(c3)[last] * 8 + v(c2)[last] * 4 + v(c1)[last] * 2 + v(c0)[last]",
        "print found_done found_bits",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def static_deck(vdd, code, temperatures, model=None):
    """Operating points of the same circuit with the code on plain sources, at the given temperatures."""
    lines = ["* trim residual", circuit("vthr thr_src 0 0.275", model), *held_pins(), "", ".control", *preload(model)]

    def point(label, applied, threshold):
        steps = [f"alter vc{bit} dc={level * vdd}" for bit, level in zip(range(5, -1, -1), code_bits(applied))]
        steps += [f"alter vthr dc={threshold}", "op", f"let {label} = v(line) - v(thr)", f"print {label}"]
        return steps

    for label, temperature in temperatures:
        lines.append(f"option temp={temperature}")
        if label == "nominal":
            lines += point("untrimmed_a_nominal", -1, 0.275) + point("untrimmed_b_nominal", 0, 0.275)
            for applied in TABLE_CODES:
                lines += point(f"table_{code_name(applied)}", applied, 0.275)
        for threshold in THRESHOLDS:
            lines += point(f"residual_{label}_{round(threshold * 1000)}", code, threshold)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def link_logic(folder):
    """clasp_sar.vvp in the run folder, where d_cosim looks for it."""
    program = ROOT / "build" / "rtl" / "clasp_sar.vvp"
    if not program.exists():
        raise MeasureError(f"{program} is missing; run make rtl")
    link = folder / "clasp_sar.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(program)


def run(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    link_logic(folder)

    searched = simulate(folder, "search", search_deck(vdd))
    code = found_code(searched, vdd)
    static = simulate(folder, "residual", static_deck(vdd, code, [("nominal", temperature), ("cold", -20), ("hot", 105)]))
    return evaluate(code, searched, static)


def found_code(searched, vdd):
    """The two's complement code on the pins at the end of the search run."""
    done, bits = need(searched, "found_done", "found_bits")
    if done < vdd / 2:
        raise MeasureError("the search never asserted done")
    unsigned = round(bits / vdd)
    if not 0 <= unsigned <= 63 or abs(bits / vdd - unsigned) > 0.1:
        raise MeasureError(f"the code pins read {bits / vdd:.3f} units, not a code")
    return unsigned - 64 if unsigned >= 32 else unsigned


def evaluate(code, searched, static):
    """Figures from the line errors (V) that the search run and the static run printed."""
    error_low, error_high, trough = need(searched, "error_low", "error_high", "idd_trough")
    untrimmed_search = 1000 * (error_low + error_high) / 2
    untrimmed = 1000 * sum(need(static, "untrimmed_a_nominal", "untrimmed_b_nominal")) / 2
    table = {applied: untrimmed - 1000 * need(static, f"table_{code_name(applied)}")[0] for applied in TABLE_CODES}
    residual = [1000 * value for value in need(static, *(f"residual_nominal_{round(t * 1000)}" for t in THRESHOLDS))]
    residual_ends = [1000 * value for value in need(static, *(f"residual_{label}_{round(t * 1000)}"
                                                          for label in ("cold", "hot") for t in THRESHOLDS))]

    # both runs must hold the same mismatch sample, or the code found belongs to another circuit
    if abs(untrimmed_search - untrimmed) > 0.05:
        raise MeasureError(f"the search run saw an untrimmed offset of {untrimmed_search:.4f} mV against {untrimmed:.4f} mV")

    figures = {
        "code": code,
        "offset_untrimmed_mv": untrimmed,
        "offset_untrimmed_search_mv": untrimmed_search,
        "offset_mv": max(map(abs, residual)),
        "offset_ends_mv": max(map(abs, residual_ends)),
        "step_mv": table[0] - table[-1],
        "step_mean_mv": (table[31] - table[-32]) / 63,
        "peak_idd_ma": -1000 * trough,
    }
    for threshold, value in zip(THRESHOLDS, residual):
        figures[f"residual_{round(threshold * 1000)}_mv"] = value
    for applied in TABLE_CODES:
        figures[f"correction_{code_name(applied)}_mv"] = table[applied]
    return figures


if __name__ == "__main__":
    sys.exit(command("trim", run))
