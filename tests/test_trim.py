import pytest

from clasp import trim
from clasp.measure import MeasureError

VDD = 1.2
STEP = 0.5e-3


def ideal_runs(offset, code, step=STEP, drift=0.0, search_offset=None):
    """Printed values of a buffer whose DAC removes (code + 0.5) steps from the offset, in volts."""

    def error(applied, extra=0.0):
        return offset + extra - (applied + 0.5) * step

    searched = {"error_low": error(-1), "error_high": error(0), "idd_trough": -1.1e-3,
                "found_done": VDD, "found_bits": ((code & 0x3F) * VDD)}
    if search_offset is not None:
        searched["error_low"] = search_offset - 0.5 * step
        searched["error_high"] = search_offset + 0.5 * step
    static = {"untrimmed_a_nominal": error(-1), "untrimmed_b_nominal": error(0)}
    static |= {f"table_{trim.code_name(applied)}": error(applied) for applied in trim.TABLE_CODES}
    static |= {f"residual_nominal_{round(t * 1000)}": error(code, (t - 0.275) * 1e-3) for t in trim.THRESHOLDS}
    static |= {f"residual_cold_{round(t * 1000)}": error(code, -drift) for t in trim.THRESHOLDS}
    static |= {f"residual_hot_{round(t * 1000)}": error(code, drift) for t in trim.THRESHOLDS}
    return searched, static


def test_code_bits_are_twos_complement():
    assert trim.code_bits(-32) == [1, 0, 0, 0, 0, 0]
    assert trim.code_bits(-1) == [1, 1, 1, 1, 1, 1]
    assert trim.code_bits(0) == [0, 0, 0, 0, 0, 0]
    assert trim.code_bits(31) == [0, 1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        trim.code_bits(32)


@pytest.mark.parametrize("code", [-32, -7, -1, 0, 5, 31])
def test_found_code_reads_the_pins(code):
    searched, _ = ideal_runs(0.0, code)
    assert trim.found_code(searched, VDD) == code


def test_found_code_needs_done_and_clean_levels():
    searched, _ = ideal_runs(0.0, 3)
    with pytest.raises(MeasureError):
        trim.found_code(searched | {"found_done": 0.0}, VDD)
    with pytest.raises(MeasureError):
        trim.found_code(searched | {"found_bits": 3.5 * VDD}, VDD)


def test_table_and_residual_of_an_ideal_dac():
    offset, code = 3.1e-3, 6
    figures = trim.evaluate(code, *ideal_runs(offset, code, drift=0.4e-3))
    assert figures["offset_untrimmed_mv"] == pytest.approx(3.1)
    assert figures["correction_m32_mv"] == pytest.approx(-15.75)
    assert figures["correction_m1_mv"] == pytest.approx(-0.25)
    assert figures["correction_0_mv"] == pytest.approx(0.25)
    assert figures["correction_p31_mv"] == pytest.approx(15.75)
    assert figures["step_mv"] == pytest.approx(0.5)
    assert figures["step_mean_mv"] == pytest.approx(0.5)
    # 3.1 - 6.5 * 0.5 = -0.15 mV at 0.275 V, and -0.075 mV per 75 mV of threshold
    assert figures["residual_200_mv"] == pytest.approx(-0.225)
    assert figures["residual_350_mv"] == pytest.approx(-0.075)
    assert figures["offset_mv"] == pytest.approx(0.225)
    assert figures["offset_ends_mv"] == pytest.approx(0.55)
    assert figures["peak_idd_ma"] == pytest.approx(1.1)


def test_a_dac_with_a_small_step_shows_in_the_table():
    figures = trim.evaluate(0, *ideal_runs(0.0, 0, step=0.3e-3))
    assert figures["correction_p31_mv"] == pytest.approx(9.45)
    assert figures["step_mean_mv"] == pytest.approx(0.3)


def test_negative_offset_gives_negative_corrections_order():
    figures = trim.evaluate(-8, *ideal_runs(-4.0e-3, -8))
    assert figures["correction_m32_mv"] < figures["correction_m1_mv"] < figures["correction_0_mv"] < figures["correction_p31_mv"]
    assert figures["offset_mv"] == pytest.approx(0.325)


def test_another_mismatch_sample_in_the_search_run_fails():
    runs = ideal_runs(2.0e-3, 3, search_offset=2.3e-3)
    with pytest.raises(MeasureError, match="search run"):
        trim.evaluate(3, *runs)


@pytest.mark.parametrize("part, name", [(1, "table_m32"), (1, "residual_hot_350"), (0, "idd_trough")])
def test_missing_value_fails(part, name):
    runs = list(ideal_runs(1.0e-3, 2))
    del runs[part][name]
    with pytest.raises(MeasureError, match=name):
        trim.evaluate(2, *runs)


def test_nan_value_fails():
    searched, static = ideal_runs(1.0e-3, 2)
    static["residual_nominal_200"] = float("nan")
    with pytest.raises(MeasureError):
        trim.evaluate(2, searched, static)


def test_bench_pins_follow_the_port_order_of_clasp_buffer():
    from clasp import ngspice

    header = (ngspice.ROOT / "spice" / "clasp_buffer.spice").read_text().split("\n")[0].split()
    assert header[:2] == [".subckt", "clasp_buffer"]
    assert " ".join(header[2:]) == f"vdd vss ibias thr sense line {' '.join(ngspice.DIGITAL)} cmp"
