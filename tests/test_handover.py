import numpy as np
import pytest

from clasp import handover
from clasp.handover_record import read_handover, read_loop
from clasp.measure import MeasureError


def sweep(midpoint, slope=0.03, tail=14e-6, gm_per_amp=26.0, bump=0.0, threshold=handover.THRESHOLDS):
    """Rows of a logistic hand-over with a known midpoint: thr, pmos, nmos, switch, gm."""
    share = 1 / (1 + np.exp(-(threshold - midpoint) / slope))
    gm = gm_per_amp * tail / 2 * (1 + bump * np.exp(-((threshold - midpoint) / 0.05) ** 2))
    return np.column_stack([threshold, tail * (1 - share), tail * share, tail * share, gm])


def test_midpoint_of_a_known_handover():
    figures = handover.figures(sweep(0.45))
    assert figures["midpoint_v"] == pytest.approx(0.45, abs=2e-3)
    figures = handover.figures(sweep(0.62))
    assert figures["midpoint_v"] == pytest.approx(0.62, abs=2e-3)


def test_gm_spread_against_the_reference():
    figures = handover.figures(sweep(0.45, bump=0.2))
    assert figures["gm_high_pct"] == pytest.approx(20.0, abs=1.0)
    assert figures["gm_low_pct"] == pytest.approx(0.0, abs=0.5)
    figures = handover.figures(sweep(0.45, bump=-0.15))
    assert figures["gm_low_pct"] == pytest.approx(-15.0, abs=1.0)
    assert figures["gm_high_pct"] == pytest.approx(0.0, abs=0.5)


def test_other_share_takes_the_larger_end_in_either_order():
    early = handover.figures(sweep(0.3, slope=0.03))
    late = handover.figures(sweep(0.7, slope=0.03))
    assert early["nmos_share_low_pct"] > early["pmos_share_high_pct"]
    assert early["other_share_pct"] == pytest.approx(early["nmos_share_low_pct"])
    assert late["pmos_share_high_pct"] > late["nmos_share_low_pct"]
    assert late["other_share_pct"] == pytest.approx(late["pmos_share_high_pct"])


def test_sweep_reaches_above_the_range_only_where_the_supply_leaves_room():
    assert handover.swept(1.08)[-1] == pytest.approx(0.8)
    assert handover.swept(1.2)[-1] == pytest.approx(0.8)
    assert handover.swept(1.32)[-1] == pytest.approx(0.9)
    assert handover.swept(1.32)[0] == pytest.approx(0.2)


def test_midpoint_above_the_range_is_found_on_the_longer_sweep():
    figures = handover.figures(sweep(0.83, threshold=handover.swept(1.32)))
    assert figures["midpoint_v"] == pytest.approx(0.83, abs=2e-3)
    # the ends are read at 0.2 and 0.8 V, not at the end of the sweep
    share_08 = 1 / (1 + np.exp(-(0.8 - 0.83) / 0.03))
    assert figures["pmos_share_high_pct"] == pytest.approx((1 - share_08) * 100, rel=1e-3)


def test_midpoint_beyond_the_sweep_fails():
    with pytest.raises(MeasureError):
        handover.figures(sweep(0.83))


def test_no_handover_fails():
    rows = sweep(0.45)
    rows[:, 1] = 14e-6
    rows[:, 2] = 1e-9
    with pytest.raises(MeasureError):
        handover.figures(rows)


def test_sweep_with_no_current_fails():
    rows = sweep(0.45)
    rows[3, 1:3] = 0.0
    with pytest.raises(MeasureError):
        handover.figures(rows)


def test_missing_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_handover(tmp_path, "tt")
    with pytest.raises(MeasureError):
        read_loop(tmp_path, "tt")


def test_garbled_handover_table_fails(tmp_path):
    folder = tmp_path / "spec" / "handover" / "tt"
    folder.mkdir(parents=True)
    (folder / "handover.csv").write_text("thr_v,pmos_pair_ua\n0.2,14\n0.3,13\n")
    (folder / "command.log").write_text("midpoint_v = 0.45\n")
    with pytest.raises((MeasureError, ValueError)):
        read_handover(tmp_path, "tt")
