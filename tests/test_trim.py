import math

import pytest

from clasp import trim
from clasp.measure import MeasureError

VDD = 1.2
STEP = 0.5e-3


def share(threshold):
    """The pmos pair's share, a hand-over centred at 0.45 V."""
    return 1 / (1 + math.exp((threshold - 0.45) / 0.015))


def ideal_runs(offset, code, code_n=0, offset_n=0.0, step=STEP, step_n=STEP, drift=0.0, search_offset=None):
    """Printed values of a buffer whose two dacs each remove (code + 0.5) steps of their own pair's
    offset, blended by the pairs' shares, in volts."""

    def error(applied, applied_n, threshold, extra=0.0):
        pmos = offset - (applied + 0.5) * step
        nmos = offset_n - (applied_n + 0.5) * step_n
        return share(threshold) * pmos + (1 - share(threshold)) * nmos + extra

    searched = {"error_low": error(-1, -1, 0.2), "error_high": error(0, 0, 0.2), "idd_trough": -1.1e-3,
                "done_pmos": VDD, "found_done": VDD, "found_bits": ((code & 0x3F) * VDD),
                "found_bits_n": ((code_n & 0x3F) * VDD)}
    if search_offset is not None:
        searched["error_low"] = search_offset - 0.5 * step
        searched["error_high"] = search_offset + 0.5 * step
    static = {}
    for t in trim.RESIDUAL_THRESHOLDS:
        name = round(t * 1000)
        static |= {f"untrimmed_a_{name}": error(-1, -1, t), f"untrimmed_b_{name}": error(0, 0, t)}
        static[f"residual_nominal_{name}"] = error(code, code_n, t, (t - 0.275) * 1e-3 if t <= 0.35 else 0.0)
    static |= {f"table_{trim.code_name(applied)}": error(applied, 0, trim.TABLE_PMOS) for applied in trim.TABLE_CODES}
    static |= {f"table_n_{trim.code_name(applied)}": error(0, applied, trim.TABLE_NMOS) for applied in trim.TABLE_CODES}
    static |= {f"residual_cold_{round(t * 1000)}": error(code, code_n, t, -drift) for t in trim.THRESHOLDS}
    static |= {f"residual_hot_{round(t * 1000)}": error(code, code_n, t, drift) for t in trim.THRESHOLDS}
    return searched, static


def test_code_bits_are_twos_complement():
    assert trim.code_bits(-32) == [1, 0, 0, 0, 0, 0]
    assert trim.code_bits(-1) == [1, 1, 1, 1, 1, 1]
    assert trim.code_bits(0) == [0, 0, 0, 0, 0, 0]
    assert trim.code_bits(31) == [0, 1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        trim.code_bits(32)


@pytest.mark.parametrize("code, code_n", [(-32, 31), (-7, 0), (-1, 5), (0, -1), (5, -32), (31, -7)])
def test_found_codes_read_both_sets_of_pins(code, code_n):
    searched, _ = ideal_runs(0.0, code, code_n)
    assert trim.found_codes(searched, VDD) == (code, code_n)


def test_found_codes_need_both_searches_done_and_clean_levels():
    searched, _ = ideal_runs(0.0, 3)
    for broken in ({"found_done": 0.0}, {"done_pmos": 0.0}, {"found_bits": 3.5 * VDD}, {"found_bits_n": 70 * VDD}):
        with pytest.raises(MeasureError):
            trim.found_codes(searched | broken, VDD)


def test_table_and_residual_of_an_ideal_dac():
    offset, code = 3.1e-3, 6
    figures = trim.evaluate(code, 0, *ideal_runs(offset, code, drift=0.4e-3))
    assert figures["offset_untrimmed_mv"] == pytest.approx(3.1, abs=1e-3)
    assert figures["correction_m32_mv"] == pytest.approx(-15.75, abs=1e-3)
    assert figures["correction_m1_mv"] == pytest.approx(-0.25, abs=1e-3)
    assert figures["correction_0_mv"] == pytest.approx(0.25, abs=1e-3)
    assert figures["correction_p31_mv"] == pytest.approx(15.75, abs=1e-3)
    assert figures["step_mv"] == pytest.approx(0.5, abs=1e-3)
    assert figures["step_mean_mv"] == pytest.approx(0.5, abs=1e-3)
    # 3.1 - 6.5 * 0.5 = -0.15 mV at 0.275 V, and -0.075 mV per 75 mV of threshold
    assert figures["residual_200_mv"] == pytest.approx(-0.225, abs=1e-3)
    assert figures["residual_350_mv"] == pytest.approx(-0.075, abs=1e-3)
    assert figures["offset_mv"] == pytest.approx(0.225, abs=1e-3)
    assert figures["offset_ends_mv"] == pytest.approx(0.55, abs=1e-3)
    assert figures["peak_idd_ma"] == pytest.approx(1.1, abs=1e-3)


def test_a_dac_with_a_small_step_shows_in_the_table():
    figures = trim.evaluate(0, 0, *ideal_runs(0.0, 0, step=0.3e-3))
    assert figures["correction_p31_mv"] == pytest.approx(9.45, abs=1e-3)
    assert figures["step_mean_mv"] == pytest.approx(0.3, abs=1e-3)
    assert figures["step_mean_n_mv"] == pytest.approx(0.5, rel=1e-3, abs=1e-3)


def test_each_dac_table_is_taken_at_its_own_pair():
    figures = trim.evaluate(0, 0, *ideal_runs(1.0e-3, 0, 0, -2.0e-3, step=0.5e-3, step_n=0.25e-3))
    assert figures["correction_n_p31_mv"] == pytest.approx(7.875, rel=1e-3)
    assert figures["step_n_mv"] == pytest.approx(0.25, rel=1e-3)
    assert figures["correction_p31_mv"] == pytest.approx(15.75, rel=1e-3)


def test_residual_over_the_whole_range_after_both_trims():
    # pmos pair +3.1 mV, trimmed to -0.15 mV; nmos pair -2.2 mV, trimmed by -5 to +0.05 mV
    figures = trim.evaluate(6, -5, *ideal_runs(3.1e-3, 6, -5, -2.2e-3))
    assert figures["residual_800_mv"] == pytest.approx(0.05, abs=1e-3)
    assert figures["residual_200_mv"] == pytest.approx(-0.225, abs=1e-3)
    assert figures["offset_wide_mv"] == pytest.approx(0.225, abs=1e-3)
    assert figures["untrimmed_800_mv"] == pytest.approx(-2.2, abs=1e-3)
    assert figures["offset_untrimmed_wide_mv"] == pytest.approx(3.1, abs=2e-3)
    # an nmos code left at 0 leaves the nmos pair's offset at the top of the range
    figures = trim.evaluate(6, 0, *ideal_runs(3.1e-3, 6, 0, -2.2e-3))
    assert figures["offset_wide_mv"] == pytest.approx(2.45, abs=1e-3)
    assert figures["offset_mv"] == pytest.approx(0.225, abs=1e-3)


def test_negative_offset_gives_negative_corrections_order():
    figures = trim.evaluate(-8, 0, *ideal_runs(-4.0e-3, -8))
    assert figures["correction_m32_mv"] < figures["correction_m1_mv"] < figures["correction_0_mv"] < figures["correction_p31_mv"]
    assert figures["offset_mv"] == pytest.approx(0.325)


def test_another_mismatch_sample_in_the_search_run_fails():
    runs = ideal_runs(2.0e-3, 3, search_offset=2.3e-3)
    with pytest.raises(MeasureError, match="search run"):
        trim.evaluate(3, 0, *runs)


@pytest.mark.parametrize("part, name", [(1, "table_m32"), (1, "table_n_p31"), (1, "residual_hot_350"),
                                        (1, "residual_nominal_650"), (1, "untrimmed_b_500"), (0, "idd_trough")])
def test_missing_value_fails(part, name):
    runs = list(ideal_runs(1.0e-3, 2))
    del runs[part][name]
    with pytest.raises(MeasureError, match=name):
        trim.evaluate(2, 0, *runs)


def test_nan_value_fails():
    searched, static = ideal_runs(1.0e-3, 2)
    static["residual_nominal_200"] = float("nan")
    with pytest.raises(MeasureError):
        trim.evaluate(2, 0, searched, static)


def test_bench_pins_follow_the_port_order_of_clasp_buffer():
    from clasp import ngspice

    header = (ngspice.ROOT / "spice" / "clasp_buffer.spice").read_text().split("\n")[0].split()
    assert header[:2] == [".subckt", "clasp_buffer"]
    assert " ".join(header[2:]) == f"vdd vss ibias thr sense line {' '.join(ngspice.DIGITAL)} cmp"
