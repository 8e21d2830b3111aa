import numpy as np
import pytest

from clasp import fit
from clasp.measure import MeasureError
from synthetic import frequencies

LOOP = (12e3, 2.1e3, 48e6)
SUPPLY = {"psrr_dc_db": 88.0, "psrr_rise": 1.1e3, "psrr_level": 95e3, "feed_gain": 0.33, "feed_peak": 8e6}
VDD = 1.2
THR = 0.275


def loop_sweep(a0=LOOP[0], fp1=LOOP[1], fp2=LOOP[2], stop=1e9):
    frequency = frequencies(10, stop, 40)
    return frequency, fit.two_pole(frequency, a0, fp1, fp2)


def supply_sweep(loop=LOOP, **changes):
    frequency = frequencies(10, 100e6, 20)
    response = fit.supply_response(frequency, fit.two_pole(frequency, *loop), **(SUPPLY | changes))
    return frequency, response


def table(vos, lsb, msb, a0=LOOP[0]):
    """Closed-loop line errors (V) of the model's equations at the table codes."""
    errors = {}
    for code in (-32, -1, 0, 31):
        correction = lsb * ((code & 0x1F) - 15.5) - msb * ((1 if code < 0 else 0) - 0.5)
        errors[code] = (a0 * (vos - correction) - THR) / (1 + a0)
    return errors


@pytest.mark.parametrize("a0, fp1, fp2", [LOOP, (3e3, 8e3, 30e6), (40e3, 500.0, 90e6)])
def test_loop_poles_are_recovered(a0, fp1, fp2):
    found = fit.loop_poles(*loop_sweep(a0, fp1, fp2))
    assert found == pytest.approx((a0, fp1, fp2), rel=1e-3)


def test_loop_poles_come_out_in_order():
    frequency, _ = loop_sweep()
    # the same response written with the poles swapped
    loop = fit.two_pole(frequency, LOOP[0], LOOP[2], LOOP[1])
    _, fp1, fp2 = fit.loop_poles(frequency, loop)
    assert fp1 == pytest.approx(LOOP[1], rel=1e-3)
    assert fp2 == pytest.approx(LOOP[2], rel=1e-3)


def test_a_third_pole_far_out_leaves_the_crossover():
    frequency, loop = loop_sweep()
    loop = loop / (1 + 1j * frequency / 2e9)
    a0, fp1, fp2 = fit.loop_poles(frequency, loop)
    assert a0 == pytest.approx(LOOP[0], rel=1e-3)
    assert a0 * fp1 == pytest.approx(LOOP[0] * LOOP[1], rel=0.02)
    assert fp2 == pytest.approx(1 / (1 / LOOP[2] + 1 / 2e9), rel=0.05)


def test_shuffled_frequencies_fail():
    frequency, loop = loop_sweep()
    order = np.random.default_rng(7).permutation(frequency.size)
    with pytest.raises(MeasureError):
        fit.loop_poles(frequency[order], loop[order])


def test_nan_in_a_sweep_fails():
    frequency, loop = loop_sweep()
    frequency[30] = np.nan
    with pytest.raises(MeasureError):
        fit.loop_poles(frequency, loop)
    frequency, loop = loop_sweep()
    loop[30] = np.nan
    with pytest.raises(MeasureError):
        fit.loop_poles(frequency, loop)


def test_a_sweep_that_never_crosses_fails():
    with pytest.raises(MeasureError):
        fit.loop_poles(*loop_sweep(stop=1e7))
    with pytest.raises(MeasureError):
        fit.loop_poles(*loop_sweep(a0=0.8))


def test_a_short_sweep_fails():
    frequency, loop = loop_sweep()
    with pytest.raises(MeasureError):
        fit.loop_poles(frequency[::40], loop[::40])


def test_a_swapped_injection_fails():
    frequency, loop = loop_sweep()
    with pytest.raises(MeasureError):
        fit.loop_poles(frequency, -loop)


def test_rejection_is_recovered():
    found = fit.rejection(*supply_sweep(), *LOOP)
    assert found["psrr_dc_db"] == pytest.approx(SUPPLY["psrr_dc_db"], abs=0.01)
    for name in ("psrr_rise", "psrr_level", "feed_gain", "feed_peak"):
        assert found[name] == pytest.approx(SUPPLY[name], rel=1e-3), name


def test_rejection_without_a_feed():
    found = fit.rejection(*supply_sweep(psrr_dc_db=75.0, psrr_rise=4e3, feed_gain=1e-4), *LOOP)
    assert found["psrr_dc_db"] == pytest.approx(75.0, abs=0.01)
    assert found["psrr_rise"] == pytest.approx(4e3, rel=1e-3)


def test_a_flat_rejection_fails():
    frequency = frequencies(10, 100e6, 20)
    with pytest.raises(MeasureError):
        fit.rejection(frequency, np.full(frequency.size, 1e-4 + 0j), *LOOP)


def test_an_inverted_rejection_fails():
    frequency, response = supply_sweep()
    with pytest.raises(MeasureError):
        fit.rejection(frequency, -response, *LOOP)


def test_nan_in_the_rejection_fails():
    frequency, response = supply_sweep()
    response[5] = np.nan
    with pytest.raises(MeasureError):
        fit.rejection(frequency, response, *LOOP)


@pytest.mark.parametrize("vos", [2.9e-3, -1.7e-3])
def test_trim_table_is_recovered(vos):
    found = fit.trim_table(table(vos, 0.49e-3, 16.2e-3), LOOP[0], THR)
    assert found["vos"] == pytest.approx(vos, abs=1e-8)
    assert found["trim_lsb"] == pytest.approx(0.49e-3, rel=1e-6)
    assert found["trim_msb"] == pytest.approx(16.2e-3, rel=1e-6)
    assert found["trim_half"] == pytest.approx(0.245e-3, rel=1e-6)


def test_an_ideal_table_gives_the_code_table():
    # corrections -15.75, -0.25, +0.25, +15.75 mV about an offset of 1 mV
    errors = {-32: 16.75e-3, -1: 1.25e-3, 0: 0.75e-3, 31: -14.75e-3}
    found = fit.trim_table(errors, 1e12, 0.0)
    assert found["vos"] == pytest.approx(1e-3)
    assert found["trim_lsb"] == pytest.approx(0.5e-3)
    assert found["trim_msb"] == pytest.approx(16e-3)


def test_a_reversed_dac_fails():
    errors = table(0.0, 0.5e-3, 16e-3)
    reversed_errors = {code: -error for code, error in errors.items()}
    with pytest.raises(MeasureError):
        fit.trim_table(reversed_errors, LOOP[0], 0.0)


def test_a_missing_code_fails():
    errors = table(0.0, 0.5e-3, 16e-3)
    del errors[31]
    with pytest.raises(MeasureError):
        fit.trim_table(errors, LOOP[0], THR)
    with pytest.raises(MeasureError):
        fit.trim_table(table(0.0, 0.5e-3, 16e-3) | {0: np.nan}, LOOP[0], THR)


def test_output_levels():
    assert fit.output_levels(1.18, 0.004, VDD) == pytest.approx({"drop_high": 0.02, "drop_low": 0.004})
    with pytest.raises(MeasureError):
        fit.output_levels(0.004, 1.18, VDD)
    with pytest.raises(MeasureError):
        fit.output_levels(0.3, 0.27, VDD)


def test_current_limits():
    assert fit.current_limits(2.4e-3, 0.11e-3) == {"isource": 2.4e-3, "isink": 0.11e-3}
    with pytest.raises(MeasureError):
        fit.current_limits(-2.4e-3, 0.11e-3)
    with pytest.raises(MeasureError):
        fit.current_limits(2.4e-3, float("nan"))
