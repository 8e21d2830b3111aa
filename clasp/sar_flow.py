import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from clasp.measure import MeasureError
from clasp.ngspice import command

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNER_TIMING = ROOT / "flow" / "corner_timing.tcl"
CORNERS = ("slow", "fast")
GROUPS = ("clk", "asynchronous")


def route_violations(log):
    """Violation count of the detailed router's last pass, from its log."""
    counts = list(re.finditer(r"^\[INFO DRT-0199\].*$", log, re.M))
    if not counts:
        raise MeasureError("the detailed router printed no violation count")
    last = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*", counts[-1].group(0))
    if not last:
        raise MeasureError(f"unreadable violation count: {counts[-1].group(0)}")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log[counts[-1].end():], re.M):
        raise MeasureError("the detailed router did not finish after its last count")
    return int(last.group(1))


def paths(report):
    """Group, path type and slack of each path in a report_checks listing."""
    if "No paths found" in report:
        raise MeasureError("the timer found no paths")
    found = []
    for block in re.split(r"^Startpoint:", report, flags=re.M)[1:]:
        group = re.search(r"^Path Group: (\S+)\s*$", block, re.M)
        kind = re.search(r"^Path Type: (max|min)\s*$", block, re.M)
        slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", block, re.M)
        if not (group and kind and slack):
            raise MeasureError("a path in the report has no group, type or slack")
        value = float(slack.group(1))
        if (slack.group(2) == "MET") != (value >= 0):
            raise MeasureError(f"slack {slack.group(1)} is marked {slack.group(2)}")
        found.append((group.group(1), kind.group(1), value))
    if not found:
        raise MeasureError("the report lists no paths")
    return found


def worst_slack(report, kind, groups=GROUPS):
    """Worst slack over the path groups, each of which must be present."""
    found = paths(report)
    wrong = {path_type for _, path_type, _ in found} - {kind}
    if wrong:
        raise MeasureError(f"the {kind} report holds {', '.join(sorted(wrong))} paths")
    missing = set(groups) - {group for group, _, _ in found}
    if missing:
        raise MeasureError(f"no path in group {', '.join(sorted(missing))}")
    return min(value for _, _, value in found)


def constraint_warnings(report):
    """Fails on anything that check_setup prints: unclocked registers, ports without delays, loops."""
    lines = [line.strip() for line in report.splitlines() if line.strip()]
    if lines:
        raise MeasureError(f"check_setup: {lines[0]}")


def flow_variables(text, names):
    """Values from the flow's print-NAME targets."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name.strip() in names:
            values[name.strip()] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise MeasureError(f"the flow gives no {', '.join(missing)}")
    return values


def make_command(folder, *targets):
    flow_home = Path(os.environ["FLOW_HOME"])
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
            f"CLASP_ROOT={ROOT}", "NUM_CORES=2", *targets]


def flow_environment():
    # an outer make's job server must not reach the flow's own sub-makes
    return {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}


def run_flow(folder):
    with open(folder / "flow.log", "w") as log:
        done = subprocess.run(make_command(folder, "finish"), cwd=folder, env=flow_environment(),
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"the flow stopped with status {done.returncode}, see {folder / 'flow.log'}")

    names = ["SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "LOG_DIR"]
    printed = subprocess.run(make_command(folder, *(f"print-{name}" for name in names)), cwd=folder,
                             env=flow_environment(), capture_output=True, text=True)
    if printed.returncode != 0:
        raise MeasureError(f"the flow's variables can't be read: {printed.stderr.strip()}")
    return flow_variables(printed.stdout, names)


def time_corner(folder, corner, liberty, results):
    reports = folder / "timing" / corner
    reports.mkdir(parents=True, exist_ok=True)
    for name in ("check_setup.rpt", "setup.rpt", "hold.rpt"):
        (reports / name).unlink(missing_ok=True)

    environment = dict(os.environ, CLASP_LIBERTY=" ".join(liberty), CLASP_RESULTS=str(results),
                       CLASP_REPORTS=str(reports))
    with open(reports / "openroad.log", "w") as log:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(CORNER_TIMING)],
                              cwd=reports, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"timing at the {corner} corner stopped with status {done.returncode}")

    constraint_warnings((reports / "check_setup.rpt").read_text())
    return {f"setup_slack_{corner}_ns": worst_slack((reports / "setup.rpt").read_text(), "max"),
            f"hold_slack_{corner}_ns": worst_slack((reports / "hold.rpt").read_text(), "min")}


def run(folder):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    variables = run_flow(folder)
    flow_seconds = time.monotonic() - start

    log = Path(variables["LOG_DIR"][0]) / "5_2_route.log"
    figures = {"route_violations": route_violations(log.read_text())}
    results = Path(variables["RESULTS_DIR"][0])
    for corner in CORNERS:
        figures.update(time_corner(folder, corner, variables[f"{corner.upper()}_LIB_FILES"], results))

    print(f"clasp.sar_flow: flow {flow_seconds:.0f} s, with timing {time.monotonic() - start:.0f} s",
          file=sys.stderr)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="clasp_sar through the stock flow, timed at the slow and fast corners")
    parser.add_argument("folder", nargs="?", type=Path, help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if arguments.folder:
        os.environ["SIGNOFF_DIR"] = str(arguments.folder)
    return command("sar_flow", run)


if __name__ == "__main__":
    sys.exit(main())
