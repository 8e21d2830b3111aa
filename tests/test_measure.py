import numpy as np
import pytest

from clasp import measure
from clasp.measure import MeasureError
from synthetic import (HIGH, LOW, THR, buffer_pole, frequencies, kick_run, macro_run, recovery,
                       settling, startup_run, step_run, two_pole, two_pole_crossover)


# loop gain

@pytest.mark.parametrize("dc_gain, pole1, pole2", [
    (1000.0, 15e3, 60e6),
    (3000.0, 5e3, 20e6),
    (300.0, 50e3, 200e6),
])
def test_two_pole_crossover(dc_gain, pole1, pole2):
    frequency = frequencies()
    loop = two_pole(frequency, dc_gain, pole1, pole2)
    ugb, margin = two_pole_crossover(dc_gain, pole1, pole2)
    assert measure.unity_gain_frequency(frequency, loop) == pytest.approx(ugb, rel=0.01)
    assert measure.phase_margin(frequency, loop) == pytest.approx(margin, abs=0.5)


def test_loop_gain_from_injection():
    frequency = frequencies()
    loop = two_pole(frequency, 1000.0, 15e3, 60e6)
    sense = 0.4 * np.exp(1j * np.linspace(0, 2, frequency.size))
    result = measure.loop_gain(-loop * sense, sense)
    np.testing.assert_allclose(result, loop)


def test_swapped_injection_sign_fails():
    frequency = frequencies()
    loop = two_pole(frequency, 1000.0, 15e3, 60e6)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, -loop)


@pytest.mark.parametrize("dc_gain", [3162.3, 316.23])
def test_low_frequency_gain(dc_gain):
    frequency = frequencies(start=10.0)
    loop = two_pole(frequency, dc_gain, 15e3 * 1000.0 / dc_gain, 60e6)
    assert measure.low_frequency_gain_db(frequency, loop) == pytest.approx(20 * np.log10(dc_gain), abs=0.01)


def test_low_frequency_gain_of_swapped_sign_fails():
    frequency = frequencies(start=10.0)
    with pytest.raises(MeasureError):
        measure.low_frequency_gain_db(frequency, -two_pole(frequency, 1000.0, 15e3, 60e6))


def test_margin_unwraps_past_minus_180():
    frequency = frequencies()
    loop = 10.0 / (1 + 1j * frequency / 1e6) ** 3
    x = np.sqrt(10.0 ** (2 / 3) - 1)
    assert measure.unity_gain_frequency(frequency, loop) == pytest.approx(x * 1e6, rel=0.01)
    assert measure.phase_margin(frequency, loop) == pytest.approx(180 - 3 * np.degrees(np.arctan(x)), abs=0.5)


def test_gain_below_one_at_first_sample_fails():
    frequency = frequencies()
    with pytest.raises(MeasureError):
        measure.unity_gain_frequency(frequency, two_pole(frequency, 0.8, 15e3, 60e6))


def test_gain_never_crossing_fails():
    frequency = frequencies(stop=1e6)
    with pytest.raises(MeasureError):
        measure.unity_gain_frequency(frequency, two_pole(frequency, 1000.0, 15e3, 60e6))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 1000.0, 15e3, 60e6))


# buffer pole

@pytest.mark.parametrize("gms, fold", [(1.3e-3, 0.3e-12), (0.65e-3, 0.6e-12)])
def test_buffer_pole(gms, fold):
    frequency = frequencies(start=1e3)
    response = buffer_pole(frequency, gms, 1e-12, fold)
    expected = gms / (2 * np.pi * (1e-12 + fold))
    assert measure.phase_fall_frequency(frequency, response) == pytest.approx(expected, rel=0.01)


def test_buffer_pole_with_a_start_past_180_degrees():
    # a low-frequency lead that fades a decade below the pole takes the start past 180 deg
    frequency = frequencies(start=1e6)
    lead = np.radians(120.0) / (1 + (frequency / 3e6) ** 2)
    response = buffer_pole(frequency, 1.3e-3, 1e-12, 0.3e-12) * np.exp(1j * lead)
    assert np.degrees(np.angle(response[0])) < 0
    phase = np.degrees(np.unwrap(np.angle(response[::-1])))[::-1]
    expected = np.interp(-45.0, -phase, frequency)
    assert measure.phase_fall_frequency(frequency, response) == pytest.approx(expected, rel=0.02)


def test_buffer_pole_beyond_sweep_fails():
    frequency = frequencies(start=1e3, stop=10e6)
    with pytest.raises(MeasureError):
        measure.phase_fall_frequency(frequency, buffer_pole(frequency, 1.3e-3, 1e-12, 0.3e-12))


def test_unsorted_frequency_fails():
    frequency = frequencies()[::-1]
    with pytest.raises(MeasureError):
        measure.unity_gain_frequency(frequency, two_pole(frequency, 1000.0, 15e3, 60e6))


# step settling

@pytest.mark.parametrize("taus", [
    (10e-9, 30e-9, 16e-9, 12e-9),
    (16e-9, 12e-9, 10e-9, 30e-9),
])
def test_settling_worst_edge(taus):
    edges = list(zip((0.5e-6, 1.5e-6, 2.5e-6, 3.5e-6), taus))
    time, source, line = step_run(edges, 4.5e-6)
    rise = measure.worst_settling(time, source, line, 1)
    fall = measure.worst_settling(time, source, line, -1)
    assert rise == pytest.approx(settling(max(taus[0], taus[2]), HIGH), rel=0.01)
    assert fall == pytest.approx(settling(max(taus[1], taus[3]), LOW), rel=0.01)


def test_settling_each_edge():
    time, source, line = step_run([(0.5e-6, 10e-9), (1.5e-6, 20e-9)], 2.5e-6)
    result = measure.settling_times(time, source, line)
    assert [direction for direction, _ in result] == [1, -1]
    assert result[0][1] == pytest.approx(settling(10e-9, HIGH), rel=0.01)
    assert result[1][1] == pytest.approx(settling(20e-9, LOW), rel=0.01)


def test_source_starting_high():
    time, source, line = step_run([(0.5e-6, 10e-9), (1.5e-6, 20e-9)], 2.5e-6)
    start = time >= 1e-6
    time, source, line = time[start], source[start], line[start]
    assert [d for d, _ in measure.settling_times(time, source, line)] == [-1]


def test_unsettled_edge_fails():
    time, source, line = step_run([(0.5e-6, 10e-9), (1.5e-6, 500e-9)], 2.5e-6)
    with pytest.raises(MeasureError):
        measure.worst_settling(time, source, line, 1)


def test_unsettled_before_next_edge_fails():
    time, source, line = step_run([(0.5e-6, 500e-9), (1.5e-6, 10e-9)], 2.5e-6)
    with pytest.raises(MeasureError):
        measure.worst_settling(time, source, line, -1)


def test_missing_falling_edge_fails():
    time, source, line = step_run([(0.5e-6, 10e-9)], 1.5e-6)
    assert measure.worst_settling(time, source, line, 1) == pytest.approx(settling(10e-9, HIGH), rel=0.01)
    with pytest.raises(MeasureError):
        measure.worst_settling(time, source, line, -1)


def test_flat_source_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        measure.worst_settling(time, np.full_like(time, LOW), np.full_like(time, LOW), 1)


def test_line_that_never_moves_fails():
    time, source, _ = step_run([(0.5e-6, 10e-9), (1.5e-6, 20e-9)], 2.5e-6)
    with pytest.raises(MeasureError):
        measure.worst_settling(time, source, np.full_like(time, LOW), 1)


# kick recovery

@pytest.mark.parametrize("kicks", [
    [(0.2e-6, 1, 30e-9), (0.7e-6, -1, 25e-9), (1.2e-6, 1, 20e-9), (1.7e-6, -1, 15e-9)],
    [(0.2e-6, -1, 15e-9), (0.7e-6, 1, 20e-9), (1.2e-6, -1, 25e-9), (1.7e-6, 1, 30e-9)],
])
def test_recovery_worst_kick(kicks):
    time, line, current = kick_run(kicks, 2.2e-6)
    assert measure.worst_recovery(time, line, current, 1) == pytest.approx(recovery(30e-9), rel=0.01)
    assert measure.worst_recovery(time, line, current, -1) == pytest.approx(recovery(25e-9), rel=0.01)


def test_kick_starts_and_signs():
    time, line, current = kick_run([(0.2e-6, 1, 30e-9), (0.7e-6, -1, 15e-9)], 1.2e-6)
    starts = measure.find_kicks(time, current)
    assert [sign for _, sign in starts] == [1, -1]
    np.testing.assert_allclose([time[i] for i, _ in starts], [0.20025e-6, 0.70025e-6])


def test_unequal_kick_sizes():
    time, line, current = kick_run([(0.2e-6, 1, 30e-9), (0.7e-6, -1, 15e-9)], 1.2e-6)
    current[time > 0.5e-6] *= 0.3
    assert [sign for _, sign in measure.find_kicks(time, current)] == [1, -1]


def test_unrecovered_kick_fails():
    time, line, current = kick_run([(0.2e-6, 1, 30e-9), (0.7e-6, -1, 300e-9)], 1.2e-6)
    with pytest.raises(MeasureError):
        measure.worst_recovery(time, line, current, 1)


def test_missing_kick_sign_fails():
    time, line, current = kick_run([(0.2e-6, 1, 30e-9), (0.7e-6, 1, 15e-9)], 1.2e-6)
    assert measure.worst_recovery(time, line, current, 1) == pytest.approx(recovery(30e-9), rel=0.01)
    with pytest.raises(MeasureError):
        measure.worst_recovery(time, line, current, -1)


def test_kick_without_baseline_fails():
    time, line, current = kick_run([(20e-9, 1, 30e-9), (0.7e-6, -1, 15e-9)], 1.2e-6)
    with pytest.raises(MeasureError):
        measure.worst_recovery(time, line, current, 1)


def test_solver_residue_is_no_kick():
    time = np.linspace(0, 1e-6, 1001)
    assert measure.find_kicks(time, 1e-12 * np.sin(time * 1e8)) == []


# start-up

def test_ready_time():
    time, line = startup_run(0.5e-6, 0.2e-6, 15e-6)
    delay = np.interp(10.5e-6, time, line)
    expected = 0.5e-6 + 0.2e-6 * np.log((THR - delay) / 1e-3)
    assert measure.ready_time(time, line, 10e-6) == pytest.approx(expected, rel=0.01)


def test_ready_at_ramp_end():
    time, line = startup_run(-3e-6, 0.2e-6, 14e-6)
    assert measure.ready_time(time, line, 10e-6) == 0.0


def test_short_startup_run_fails():
    time, line = startup_run(0.5e-6, 0.2e-6, 11.9e-6)
    with pytest.raises(MeasureError):
        measure.ready_time(time, line, 10e-6)


def test_startup_still_moving_fails():
    time, line = startup_run(0.5e-6, 5e-6, 15e-6)
    with pytest.raises(MeasureError):
        measure.ready_time(time, line, 10e-6)


def test_line_that_never_starts_fails():
    time = np.linspace(0, 15e-6, 15001)
    with pytest.raises(MeasureError):
        measure.ready_time(time, np.zeros_like(time), 10e-6)


# hold error

def test_hold_error():
    time, line, thr, current = macro_run()
    assert measure.hold_error(time, line, thr, current, 1e-6) == pytest.approx(0.9e-3, rel=1e-6)


def test_hold_error_counts_what_blanking_leaves():
    time, line, thr, current = macro_run()
    assert measure.hold_error(time, line, thr, current, 1e-6, blank=100e-9) == pytest.approx(5.3e-3, rel=1e-3)
    assert measure.hold_error(time, line, thr, current, 0.0) == pytest.approx(50.3e-3, rel=1e-3)


def test_hold_error_without_samples_fails():
    time, line, thr, current = macro_run()
    with pytest.raises(MeasureError):
        measure.hold_error(time, line, thr, current, 6e-6)
