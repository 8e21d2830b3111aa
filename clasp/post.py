import argparse
import os
import sys
from pathlib import Path

from clasp import measure, waves


def loop(folder, arguments):
    gain = waves.read(folder / "loop_gain.txt", 5)
    frequency = gain[:, 0]
    loop_gain = measure.loop_gain(waves.complex_column(gain, 1), waves.complex_column(gain, 3))
    ugb = measure.unity_gain_frequency(frequency, loop_gain)
    margin = measure.phase_margin(frequency, loop_gain)

    pole = waves.read(folder / "loop_pole.txt", 5)
    response = measure.ratio(waves.complex_column(pole, 1), waves.complex_column(pole, 3), "v(line)")
    figures = {"ugb_mhz": ugb / 1e6, "pm_deg": margin,
               "dc_gain_db": measure.low_frequency_gain_db(frequency, loop_gain)}

    # a circuit with no buffer pole still has a loop gain worth judging, so only the
    # buffer figures are left out, and their row fails as unmeasured
    # below the fold_a booster's bandwidth the phase of v(fold_a)/v(line) wanders through 180 deg,
    # so the fall through 45 deg is sought from a decade below the unity-gain frequency up
    band = pole[:, 0] >= ugb / 10
    try:
        buffer_pole = measure.phase_fall_frequency(pole[band, 0], response[band], 45.0)
    except measure.MeasureError as error:
        print(f"clasp.post loop: no buffer pole: {error}", file=sys.stderr)
        return figures
    return figures | {"buffer_pole_mhz": buffer_pole / 1e6, "buffer_ratio": buffer_pole / ugb}


def step(folder, arguments):
    data = waves.read(folder / "step.txt", 3)
    time, source, line = data.T
    return {
        "settle_rise_ns": measure.worst_settling(time, source, line, 1) * 1e9,
        "settle_fall_ns": measure.worst_settling(time, source, line, -1) * 1e9,
    }


def kick(folder, arguments):
    data = waves.read(folder / "kick.txt", 3)
    time, line, current = data.T
    return {
        "recover_sink_ns": measure.worst_recovery(time, line, current, 1) * 1e9,
        "recover_source_ns": measure.worst_recovery(time, line, current, -1) * 1e9,
    }


def startup(folder, arguments):
    data = waves.read(folder / "startup.txt", 2)
    time, line = data.T
    return {"ready_us": measure.ready_time(time, line, arguments.ramp_end) * 1e6}


def startup_order(folder, arguments):
    figures = {}
    for case, bias_last in (("late", True), ("first", False)):
        data = waves.read(folder / f"startup_{case}.txt", 5)
        time, supply, bias, line, current = data.T
        supply_at = measure.arrival(time, supply)
        bias_at = measure.arrival(time, bias)
        if (bias_at > supply_at) != bias_last:
            raise measure.MeasureError(f"startup_{case}.txt: bias current at {bias_at * 1e6:.3g} us and supply"
                                       f" at {supply_at * 1e6:.3g} us are in the wrong order")

        # idle current over the same tail that sets the final line level
        ready = measure.ready_time(time, line, max(supply_at, bias_at))
        idle = -measure.window_mean(time, current, time[-1] - 1e-6, time[-1])
        figures[f"ready_bias_{case}_us"] = ready * 1e6
        figures[f"idle_bias_{case}_ma"] = idle * 1e3
    return figures


def mode(folder, arguments):
    time, strobe, decision, line, thr = waves.read(folder / "mode.txt", 5).T
    return {"offset_mv": measure.latch_offset(time, strobe, decision, line - thr) * 1e3}


def macro(folder, arguments):
    data = waves.read(folder / "macro.txt", 4)
    time, line, thr, current = data.T
    return {"hold_error_mv": measure.hold_error(time, line, thr, current, arguments.start) * 1e3}


def parser():
    result = argparse.ArgumentParser(prog="python3 -m clasp.post",
                                     description="Print waveform figures from the files in $SIGNOFF_DIR.")
    benches = result.add_subparsers(dest="bench", required=True)
    benches.add_parser("loop").set_defaults(run=loop)
    benches.add_parser("step").set_defaults(run=step)
    benches.add_parser("kick").set_defaults(run=kick)
    command = benches.add_parser("startup")
    command.add_argument("--ramp-end", type=float, required=True, metavar="SECONDS")
    command.set_defaults(run=startup)
    benches.add_parser("startup_order").set_defaults(run=startup_order)
    benches.add_parser("mode").set_defaults(run=mode)
    command = benches.add_parser("macro")
    command.add_argument("--from", dest="start", type=float, required=True, metavar="SECONDS")
    command.set_defaults(run=macro)
    return result


def main(argv=None):
    arguments = parser().parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"clasp.post {arguments.bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # collect every figure before printing any, to leave no partial set on a failure
    try:
        figures = arguments.run(Path(folder), arguments)
    except (OSError, ValueError) as error:
        print(f"clasp.post {arguments.bench}: {error}", file=sys.stderr)
        return 1

    waves.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
