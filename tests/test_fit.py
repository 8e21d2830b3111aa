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


HANDOVER = np.round(np.arange(0.2, 0.8 + 0.0125, 0.025), 3)


def pair_gm(midpoint, width, total=184e-6, ratio=1.0, threshold=HANDOVER):
    """gm of each pair in a logistic hand-over with a known midpoint and width."""
    share = 1 / (1 + np.exp((threshold - midpoint) / width))
    return threshold, total * share, ratio * total * (1 - share)


@pytest.mark.parametrize("midpoint, width", [(0.4525, 0.0362), (0.41, 0.025), (0.5, 0.045)])
def test_handover_share_is_recovered(midpoint, width):
    found = fit.handover_share(*pair_gm(midpoint, width))
    assert found["handover_mid"] == pytest.approx(midpoint, abs=1e-5)
    assert found["handover_width"] == pytest.approx(width, rel=1e-4)


def test_handover_share_is_the_share_of_gm():
    # an nmos pair with 10 % more gm per current moves the share of gm, not of current, by width * ln 1.1
    found = fit.handover_share(*pair_gm(0.45, 0.036, ratio=1.1))
    assert found["handover_mid"] == pytest.approx(0.45 - 0.036 * np.log(1.1), abs=1e-5)
    assert fit.pmos_share(found["handover_mid"], found["handover_mid"], found["handover_width"]) == pytest.approx(0.5)


def test_handover_share_with_swapped_pairs_fails():
    threshold, pmos, nmos = pair_gm(0.45, 0.036)
    with pytest.raises(MeasureError):
        fit.handover_share(threshold, nmos, pmos)


def test_handover_share_short_of_the_handover_fails():
    with pytest.raises(MeasureError):
        fit.handover_share(*pair_gm(0.45, 0.036, threshold=HANDOVER[HANDOVER <= 0.425]))
    with pytest.raises(MeasureError):
        fit.handover_share(*pair_gm(0.45, 0.036, threshold=HANDOVER[:5]))


def test_garbled_handover_sweeps_fail():
    threshold, pmos, nmos = pair_gm(0.45, 0.036)
    with pytest.raises(MeasureError):
        fit.handover_share(threshold, pmos, nmos[:-1])
    with pytest.raises(MeasureError):
        fit.handover_share(threshold, np.where(threshold == 0.5, np.nan, pmos), nmos)
    with pytest.raises(MeasureError):
        fit.handover_share(threshold[::-1], pmos, nmos)
    with pytest.raises(MeasureError):
        fit.handover_share(threshold, -pmos, nmos)


@pytest.mark.parametrize("ratio", [1.084, 0.92, 2.0])
def test_gm_ratio_is_recovered(ratio):
    low, high = 0.9926, 7e-5
    # summed gm of the model's loop, s + ratio (1 - s), with the pmos pair's alone at 184 uS
    gm = [184e-6 * (share + ratio * (1 - share)) for share in (low, high)]
    assert fit.gm_ratio(*gm, low, high) == pytest.approx(ratio, rel=1e-9)


def test_gm_ratio_needs_both_ends_of_the_handover():
    with pytest.raises(MeasureError):
        fit.gm_ratio(184e-6, 190e-6, 7e-5, 0.9926)
    with pytest.raises(MeasureError):
        fit.gm_ratio(184e-6, float("nan"), 0.9926, 7e-5)
    with pytest.raises(MeasureError):
        fit.gm_ratio(184e-6, -190e-6, 0.9926, 7e-5)


def correction(code, lsb, msb):
    return lsb * ((code & 0x1F) - 15.5) - msb * ((1 if code < 0 else 0) - 0.5)


def blended_table(pmos, nmos, share, threshold, a0, swept):
    """Closed-loop line errors (V) with the swept pair's code at the table codes and the other code at 0.

    pmos and nmos are (vos, lsb, msb) of each pair, blended by the pmos pair's share.
    """
    errors = {}
    for code in (-32, -1, 0, 31):
        pmos_code, nmos_code = (code, 0) if swept == "pmos" else (0, code)
        offset = share * (pmos[0] - correction(pmos_code, *pmos[1:])) + \
            (1 - share) * (nmos[0] - correction(nmos_code, *nmos[1:]))
        errors[code] = (a0 * offset - threshold) / (1 + a0)
    return errors


# shares far from 0 and 1, so that each table carries much of the other pair
SHARES = (0.8, 0.15)
GAINS = (12e3, 13e3)


def two_tables(pmos, nmos, shares=SHARES, gains=GAINS):
    return (blended_table(pmos, nmos, shares[0], 0.275, gains[0], "pmos"),
            blended_table(pmos, nmos, shares[1], 0.8, gains[1], "nmos"))


@pytest.mark.parametrize("vos, vos_n", [(2.9e-3, -1.7e-3), (-1.7e-3, 2.9e-3), (0.4e-3, 0.4e-3)])
def test_two_trim_tables_are_recovered(vos, vos_n):
    pmos, nmos = (vos, 0.49e-3, 16.2e-3), (vos_n, 0.52e-3, 15.1e-3)
    found = fit.two_trim_tables(*two_tables(pmos, nmos), (0.275, 0.8), GAINS, SHARES)
    assert found["vos"] == pytest.approx(vos, abs=1e-8)
    assert found["vos_n"] == pytest.approx(vos_n, abs=1e-8)
    assert found["trim_lsb"] == pytest.approx(0.49e-3, rel=1e-6)
    assert found["trim_msb"] == pytest.approx(16.2e-3, rel=1e-6)
    assert found["trim_lsb_n"] == pytest.approx(0.52e-3, rel=1e-6)
    assert found["trim_msb_n"] == pytest.approx(15.1e-3, rel=1e-6)
    assert found["trim_half"] == pytest.approx(0.245e-3, rel=1e-6)
    assert found["trim_half_n"] == pytest.approx(0.26e-3, rel=1e-6)


def test_two_trim_tables_with_the_tables_swapped_fail():
    pmos_table, nmos_table = two_tables((1e-3, 0.49e-3, 16.2e-3), (-1e-3, 0.52e-3, 15.1e-3))
    with pytest.raises(MeasureError):
        fit.two_trim_tables(pmos_table, nmos_table, (0.275, 0.8), GAINS, SHARES[::-1])
    # the nmos table read with its errors negated is a dac of the wrong sign
    with pytest.raises(MeasureError):
        fit.two_trim_tables(pmos_table, {code: -error for code, error in nmos_table.items()}, (0.275, 0.8), GAINS,
                            SHARES)


def test_two_trim_tables_with_a_missing_code_fail():
    pmos_table, nmos_table = two_tables((1e-3, 0.49e-3, 16.2e-3), (-1e-3, 0.52e-3, 15.1e-3))
    with pytest.raises(MeasureError):
        fit.two_trim_tables(pmos_table, {code: nmos_table[code] for code in (-1, 0, 31)}, (0.275, 0.8), GAINS, SHARES)
    with pytest.raises(MeasureError):
        fit.two_trim_tables(pmos_table | {-1: np.nan}, nmos_table, (0.275, 0.8), GAINS, SHARES)
    with pytest.raises(MeasureError):
        fit.two_trim_tables(pmos_table, nmos_table, (0.275, 0.8), GAINS, (np.nan, 0.15))

