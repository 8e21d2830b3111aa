import numpy as np

LOW, HIGH = 0.2, 0.35
KICK = 0.1e-3
JUMP = 45e-3
THR = 0.275


def frequencies(start=1.0, stop=1e10, per_decade=20):
    decades = np.log10(stop / start)
    return start * np.logspace(0, decades, int(round(decades * per_decade)) + 1)


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def two_pole_crossover(dc_gain, pole1, pole2):
    """Exact unity-gain frequency and phase margin of two_pole."""
    # (1 + u/a^2)(1 + u/b^2) = A^2 with u = f^2
    a, b = pole1**2, pole2**2
    u = max(np.roots([1 / (a * b), 1 / a + 1 / b, 1 - dc_gain**2]).real)
    ugb = np.sqrt(u)
    margin = 180 - np.degrees(np.arctan(ugb / pole1) + np.arctan(ugb / pole2))
    return ugb, margin


def buffer_pole(frequency, gms, compensation, fold):
    s = 2j * np.pi * frequency
    return s * compensation / (gms + s * (compensation + fold))


def ramp(time, start, rise, before, after):
    return before + (after - before) * np.clip((time - start) / rise, 0, 1)


def step_run(edges, stop, dt=0.1e-9):
    """First-order steps between LOW and HIGH, from (start time, time constant) pairs.

    The line starts each exponential at the first sample inside the 1 ns source
    edge, which is where the measurement times the edge, so the answer is exact.
    """
    time = np.arange(int(round(stop / dt)) + 1) * dt
    source = np.full_like(time, LOW)
    line = np.full_like(time, LOW)
    level = LOW
    for start, tau in edges:
        target = HIGH if level == LOW else LOW
        source = np.where(time >= start, ramp(time, start, 1e-9, level, target), source)
        edge = time[int(round(start / dt)) + 1]
        after = time >= edge
        line[after] = target + (level - target) * np.exp(-(time[after] - edge) / tau)
        level = target
    return time, source, line


def settling(tau, target):
    return tau * np.log((HIGH - LOW) / (1e-3 * target))


def kick_run(kicks, stop, dt=0.25e-9):
    """Kicks from (start time, sign, time constant) triples.

    Each kick moves the line by JUMP at the first sample inside the current's
    rising edge, where the measurement times the kick, and it decays to THR.
    """
    time = np.arange(int(round(stop / dt)) + 1) * dt
    current = np.zeros_like(time)
    line = np.full_like(time, THR)
    for start, sign, tau in kicks:
        pulse = np.clip(np.minimum((time - start) / 1e-9, (start + 6e-9 - time) / 1e-9), 0, 1)
        current += sign * KICK * pulse
        edge = time[int(round(start / dt)) + 1]
        after = time >= edge
        line[after] = THR + sign * JUMP * np.exp(-(time[after] - edge) / tau)
    return time, line, current


def recovery(tau):
    return tau * np.log(JUMP / 1e-3)


def startup_run(delay, tau, stop, ramp_end=10e-6, dt=1e-9):
    time = np.arange(int(round(stop / dt)) + 1) * dt
    line = ramp(time, 0.0, ramp_end, 0.0, 0.02)
    begin = ramp_end + delay
    after = time >= begin
    line[after] = THR + (line[after][0] - THR) * np.exp(-(time[after] - begin) / tau)
    return time, line


def ordered_startup_run(supply_start, bias_start, delay, tau, idle, stop=36e-6, dt=4e-9):
    """100 ns ramps of supply and bias; `delay` after the later one ends the line starts at
    20 mV and settles to THR, and the supply current steps to `idle`."""
    time = np.arange(int(round(stop / dt)) + 1) * dt
    supply = ramp(time, supply_start, 100e-9, 0.0, 1.2)
    bias = ramp(time, bias_start, 100e-9, 0.0, 10e-6)
    begin = max(supply_start, bias_start) + 100e-9 + delay
    after = time >= begin
    line = np.zeros_like(time)
    line[after] = THR + (0.02 - THR) * np.exp(-(time[after] - begin) / tau)
    current = np.where(after, -idle, 0.0)
    return time, supply, bias, line, current


def ordered_ready(supply_start, bias_start, delay, tau):
    """Ready time from the later source reaching 99 % of its final value."""
    arrival = max(supply_start, bias_start) + 99e-9
    return max(supply_start, bias_start) + 100e-9 + delay + tau * np.log((THR - 0.02) / 1e-3) - arrival


def latch_run(offset, slope=8.25e3, stop=4.89e-6, dt=0.5e-9):
    """Strobes every 60 ns, high from 30 to 55 ns, over an input rising by `slope` V/s from -20 mV.

    5 ns after each strobe rises, the decision goes high if the input at the rise was above
    `offset`, low otherwise, and holds.
    """
    count = int(round(stop / dt)) + 1
    time = np.arange(count) * dt
    steps = np.arange(count) % 120
    strobe = np.where((steps >= 60) & (steps < 110), 1.2, 0.0)
    difference = -20e-3 + slope * time
    decision = np.zeros_like(time)
    verdict = level = 0.0
    for i in range(count):
        if steps[i] == 60:
            verdict = 1.2 if difference[i] > offset else 0.0
        if steps[i] == 70:
            level = verdict
        decision[i] = level
    return time, strobe, decision, THR + difference, np.full_like(time, THR)


def latch_answer(offset, slope=8.25e3):
    """Midway between the inputs at the strobes either side of the offset."""
    inputs = -20e-3 + slope * (30e-9 + 60e-9 * np.arange(81))
    k = int(np.flatnonzero(inputs > offset)[0])
    return 0.5 * (inputs[k - 1] + inputs[k])


def macro_run():
    time = np.arange(5001) * 1e-9
    thr = THR + 0.1e-3 * np.sin(2 * np.pi * 1e6 * time)
    line = thr + 0.3e-3 + 0.6e-3 * np.exp(-(((time - 4e-6) / 20e-9) ** 2))
    line[(time > 0.4e-6) & (time < 0.5e-6)] += 50e-3
    current = np.zeros_like(time)
    for start, sign in ((2e-6, 1), (3e-6, -1)):
        current[(time >= start) & (time < start + 5e-9)] = sign * 0.1e-3
        line[(time >= start) & (time < start + 149e-9)] += sign * 5e-3
    return time, line, thr, current


def write_wrdata(path, names, columns):
    header = "".join(f" {name:<15}" for name in names)
    rows = ["".join(f" {value: .8e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join([header, *rows]) + "\n")
