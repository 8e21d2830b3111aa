import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from clasp import post, waves
from synthetic import (HIGH, LOW, THR, buffer_pole, frequencies, kick_run, latch_answer, latch_run, macro_run,
                       ordered_ready, ordered_startup_run, recovery, settling, startup_run, step_run, two_pole,
                       two_pole_crossover, write_wrdata)

ROOT = Path(__file__).resolve().parent.parent

GAIN = (1000.0, 15e3, 60e6)
POLE = (1.3e-3, 1e-12, 0.3e-12)
STEP_TAUS = (12e-9, 25e-9)
KICK_TAUS = {1: 30e-9, -1: 20e-9}

# (supply start, bias start) of each start-up order, and (delay, time constant, idle current)
ORDERS = {"late": (1e-6, 5e-6), "first": (5e-6, 1e-6)}
SETTLING = {"late": (0.1e-6, 0.3e-6, 0.37e-3), "first": (0.05e-6, 0.2e-6, 0.42e-3)}
LATCH_OFFSET = 3.1e-3
MODE_NAMES = ["time", "v(strobe)", "v(cmp)", "v(line)", "v(thr)"]


def write_loop(folder):
    frequency = frequencies(stop=1e10)
    sense = 0.7 * np.exp(-1j * frequency / 1e9)
    line = -two_pole(frequency, *GAIN) * sense
    write_wrdata(folder / "loop_gain.txt", ["frequency", "v(line)", "v(line)", "v(sense)", "v(sense)"],
                 [frequency, line.real, line.imag, sense.real, sense.imag])
    line = np.full_like(frequency, 0.5)
    fold = buffer_pole(frequency, *POLE) * line
    write_wrdata(folder / "loop_pole.txt", ["frequency", "v(fold_a)", "v(fold_a)", "v(line)", "v(line)"],
                 [frequency, fold.real, fold.imag, line, np.zeros_like(line)])


def write_step(folder):
    time, source, line = step_run(list(zip((0.2e-6, 0.7e-6), STEP_TAUS)), 1.2e-6, dt=0.25e-9)
    write_wrdata(folder / "step.txt", ["time", "v(thr_source)", "v(line)"], [time, source, line])


def write_kick(folder):
    time, line, current = kick_run([(0.2e-6, 1, KICK_TAUS[1]), (0.7e-6, -1, KICK_TAUS[-1])], 1.2e-6)
    write_wrdata(folder / "kick.txt", ["time", "v(line)", "i(vkick)"], [time, line, current])


def write_startup(folder):
    time, line = startup_run(0.5e-6, 0.2e-6, 14e-6, dt=4e-9)
    write_wrdata(folder / "startup.txt", ["time", "v(line)"], [time, line])


def write_startup_order(folder, scale=1.0, orders=ORDERS):
    for case, starts in orders.items():
        delay, tau, idle = (scale * value for value in SETTLING[case])
        columns = ordered_startup_run(*starts, delay, tau, idle)
        write_wrdata(folder / f"startup_{case}.txt", ["time", f"v(vdd_{case})", f"i(vsense_{case})",
                                                      f"v(line_{case})", f"i(vsupply_{case})"], columns)


def startup_order_answer(scale=1.0):
    answer = {}
    for case, starts in ORDERS.items():
        delay, tau, idle = (scale * value for value in SETTLING[case])
        answer[f"ready_bias_{case}_us"] = ordered_ready(*starts, delay, tau) * 1e6
        answer[f"idle_bias_{case}_ma"] = idle * 1e3
    return answer


def write_mode(folder, offset=LATCH_OFFSET):
    write_wrdata(folder / "mode.txt", MODE_NAMES, latch_run(offset))


def write_macro(folder):
    write_wrdata(folder / "macro.txt", ["time", "v(line)", "v(thr)", "i(vkick)"], macro_run())


WRITERS = {"loop": write_loop, "step": write_step, "kick": write_kick,
           "startup": write_startup, "startup_order": write_startup_order, "mode": write_mode,
           "macro": write_macro}
OPTIONS = {"startup": ["--ramp-end", "10e-6"], "macro": ["--from", "1e-6"]}


def run(folder, bench, *options):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "clasp.post", bench, *options], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def figures(text):
    result = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def expected(bench):
    if bench == "loop":
        ugb, margin = two_pole_crossover(*GAIN)
        pole = POLE[0] / (2 * np.pi * (POLE[1] + POLE[2]))
        first = abs(two_pole(frequencies(stop=1e10)[:1], *GAIN))[0]
        return {"ugb_mhz": ugb / 1e6, "pm_deg": margin, "dc_gain_db": 20 * np.log10(first),
                "buffer_pole_mhz": pole / 1e6,
                "buffer_ratio": pole / ugb}
    if bench == "step":
        return {"settle_rise_ns": settling(STEP_TAUS[0], HIGH) * 1e9,
                "settle_fall_ns": settling(STEP_TAUS[1], LOW) * 1e9}
    if bench == "kick":
        return {"recover_sink_ns": recovery(KICK_TAUS[1]) * 1e9,
                "recover_source_ns": recovery(KICK_TAUS[-1]) * 1e9}
    if bench == "startup":
        time, line = startup_run(0.5e-6, 0.2e-6, 14e-6, dt=4e-9)
        start = np.interp(10.5e-6, time, line)
        return {"ready_us": 0.5 + 0.2 * np.log((THR - start) / 1e-3)}
    if bench == "startup_order":
        return startup_order_answer()
    if bench == "mode":
        return {"offset_mv": latch_answer(LATCH_OFFSET) * 1e3}
    return {"hold_error_mv": 0.9}


# end to end

@pytest.mark.parametrize("bench", sorted(WRITERS))
def test_command_line(tmp_path, bench):
    WRITERS[bench](tmp_path)
    result = run(tmp_path, bench, *OPTIONS.get(bench, []))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    answer = expected(bench)
    assert printed.keys() == answer.keys()
    for name, value in answer.items():
        assert printed[name] == pytest.approx(value, rel=0.01), name


def test_command_line_failure(tmp_path):
    write_step(tmp_path)
    (tmp_path / "step.txt").write_text(" time v(thr_source) v(line)\n 0.0 nan 0.2\n 1e-9 0.2 0.2\n")
    result = run(tmp_path, "step")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "step.txt" in result.stderr


# broken inputs

def check_fails(folder, bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main([bench, *OPTIONS.get(bench, [])]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith(f"clasp.post {bench}: ")


def rewrite(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def replace_row(index, text):
    return lambda lines: lines[:index] + [text] + lines[index + 1:]


BROKEN = {
    "empty": lambda lines: [],
    "blank lines": lambda lines: ["", "  "],
    "names only": lambda lines: lines[:1],
    "one row": lambda lines: lines[:2],
    "no names": lambda lines: lines[1:],
    "text in a row": replace_row(5, " 1.0e-09 abc 0.2"),
    "short row": replace_row(5, " 1.0e-09 0.2"),
    "long row": replace_row(5, " 1.0e-09 0.2 0.2 0.2"),
    "nan": replace_row(5, " 1.0e-09 0.2 -nan"),
    "infinite": replace_row(5, " 1.0e-09 inf 0.2"),
    "two columns": lambda lines: [" ".join(line.split()[:2]) for line in lines],
    "time runs back": lambda lines: lines[:3] + lines[4:2:-1] + lines[5:],
}


@pytest.mark.parametrize("change", sorted(BROKEN))
def test_broken_step_file(tmp_path, capsys, monkeypatch, change):
    write_step(tmp_path)
    rewrite(tmp_path / "step.txt", BROKEN[change])
    check_fails(tmp_path, "step", capsys, monkeypatch)
    with pytest.raises(ValueError):
        waves.read(tmp_path / "step.txt", 3)


@pytest.mark.parametrize("bench", sorted(WRITERS))
def test_missing_file(tmp_path, capsys, monkeypatch, bench):
    check_fails(tmp_path, bench, capsys, monkeypatch)


def test_missing_pole_file_prints_no_loop_figure(tmp_path, capsys, monkeypatch):
    write_loop(tmp_path)
    (tmp_path / "loop_pole.txt").unlink()
    check_fails(tmp_path, "loop", capsys, monkeypatch)


def test_unset_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["step"]) != 0
    assert capsys.readouterr().out == ""


# measurements that find nothing

def cut_loop_sweep(folder):
    rewrite(folder / "loop_gain.txt", lambda lines: lines[:121])


def cut_pole_sweep(folder):
    rewrite(folder / "loop_pole.txt", lambda lines: lines[:140])


def flatten_source(folder):
    time, source, line = step_run([], 1.2e-6, dt=1e-9)
    write_wrdata(folder / "step.txt", ["time", "v(thr_source)", "v(line)"], [time, source, line])


def one_kick_sign(folder):
    time, line, current = kick_run([(0.2e-6, 1, 30e-9), (0.7e-6, 1, 20e-9)], 1.2e-6)
    write_wrdata(folder / "kick.txt", ["time", "v(line)", "i(vkick)"], [time, line, current])


def short_startup(folder):
    time, line = startup_run(0.5e-6, 0.2e-6, 11.5e-6, dt=4e-9)
    write_wrdata(folder / "startup.txt", ["time", "v(line)"], [time, line])


def swapped_order(folder):
    write_startup_order(folder, orders={"late": ORDERS["first"], "first": ORDERS["first"]})


def no_bias(folder):
    rewrite(folder / "startup_late.txt",
            lambda lines: lines[:1] + [" ".join(line.split()[:2] + ["0.0"] + line.split()[3:]) for line in lines[1:]])


def bias_from_start(folder):
    write_startup_order(folder, orders={"late": (1e-6, 5e-6), "first": (5e-6, -1e-6)})


def garbled_startup(folder):
    rewrite(folder / "startup_first.txt", replace_row(700, " 2.796e-06 0.0 1.0e-05 abc 0.0"))


def missing_first_case(folder):
    (folder / "startup_first.txt").unlink()


def inverted_decisions(folder):
    time, strobe, decision, line, thr = latch_run(LATCH_OFFSET)
    write_wrdata(folder / "mode.txt", MODE_NAMES, [time, strobe, 1.2 - decision, line, thr])


def second_flip(folder):
    time, strobe, decision, line, thr = latch_run(LATCH_OFFSET)
    decision[time > 4.5e-6] = 0.0
    write_wrdata(folder / "mode.txt", MODE_NAMES, [time, strobe, decision, line, thr])


def falling_input(folder):
    time, strobe, decision, line, thr = latch_run(LATCH_OFFSET)
    write_wrdata(folder / "mode.txt", MODE_NAMES, [time, strobe, decision, 2 * THR - line, thr])


def garbled_mode(folder):
    rewrite(folder / "mode.txt", replace_row(40, " 1.95e-08 0.0 0.0 0.255 nan"))


def late_macro(folder):
    rewrite(folder / "macro.txt", lambda lines: lines[:900])


NOTHING = {
    "loop gain never crosses": ("loop", cut_loop_sweep),
    "no step edges": ("step", flatten_source),
    "one kick sign": ("kick", one_kick_sign),
    "short start-up run": ("startup", short_startup),
    "start-up order swapped": ("startup_order", swapped_order),
    "bias current never arrives": ("startup_order", no_bias),
    "bias current present from the start": ("startup_order", bias_from_start),
    "garbled start-up file": ("startup_order", garbled_startup),
    "one start-up file missing": ("startup_order", missing_first_case),
    "no macro sample after start": ("macro", late_macro),
    "latch offset beyond the ramp": ("mode", lambda folder: write_mode(folder, 25e-3)),
    "latch decisions inverted": ("mode", inverted_decisions),
    "latch decision falls again": ("mode", second_flip),
    "latch input falling": ("mode", falling_input),
    "garbled latch file": ("mode", garbled_mode),
}


@pytest.mark.parametrize("case", sorted(NOTHING))
def test_nothing_found(tmp_path, capsys, monkeypatch, case):
    bench, change = NOTHING[case]
    WRITERS[bench](tmp_path)
    change(tmp_path)
    check_fails(tmp_path, bench, capsys, monkeypatch)


@pytest.mark.parametrize("scale", [1.0, 2.0])
def test_startup_order_follows_settling(tmp_path, capsys, monkeypatch, scale):
    write_startup_order(tmp_path, scale)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup_order"]) == 0
    printed = figures(capsys.readouterr().out)
    answer = startup_order_answer(scale)
    assert printed.keys() == answer.keys()
    for name, value in answer.items():
        assert printed[name] == pytest.approx(value, rel=0.01), name


@pytest.mark.parametrize("offset", [-6.2e-3, 0.0, 6.2e-3, 12.4e-3])
def test_latch_offset_follows_the_flip(tmp_path, capsys, monkeypatch, offset):
    write_mode(tmp_path, offset)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["mode"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["offset_mv"] == pytest.approx(latch_answer(offset) * 1e3, abs=1e-3)
    assert abs(printed["offset_mv"] - offset * 1e3) < 0.26


def test_missing_buffer_pole_leaves_only_its_figures_out(tmp_path, capsys, monkeypatch):
    WRITERS["loop"](tmp_path)
    cut_pole_sweep(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loop"]) == 0
    printed = capsys.readouterr()
    names = [line.split(" = ")[0] for line in printed.out.splitlines()]
    assert names == ["ugb_mhz", "pm_deg", "dc_gain_db"]
    assert "no buffer pole" in printed.err


def test_buffer_pole_read_above_the_booster_band(tmp_path, capsys, monkeypatch):
    # a boosted fold_a: the admittance gms*(1 + A/(1 + s/wb)) turns the low-frequency phase past 180 deg
    WRITERS["loop"](tmp_path)
    frequency = frequencies(stop=1e10)
    s = 2j * np.pi * frequency
    gms, compensation, fold = POLE
    admittance = gms * (1 + 50 / (1 + s / (2 * np.pi * 0.3e6)))
    response = s * compensation / (admittance + s * (compensation + fold))
    write_wrdata(tmp_path / "loop_pole.txt", ["frequency", "v(fold_a)", "v(fold_a)", "v(line)", "v(line)"],
                 [frequency, response.real, response.imag, np.ones_like(frequency), np.zeros_like(frequency)])

    fine = np.logspace(7, 9.5, 200001)
    s = 2j * np.pi * fine
    fine_response = s * compensation / (gms * (1 + 50 / (1 + s / (2 * np.pi * 0.3e6))) + s * (compensation + fold))
    pole = fine[np.flatnonzero(np.degrees(np.angle(fine_response)) <= 45)[0]]

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["loop"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["buffer_pole_mhz"] == pytest.approx(pole / 1e6, rel=0.01)
    assert printed["buffer_ratio"] == pytest.approx(pole / two_pole_crossover(*GAIN)[0], rel=0.01)
