import re
import subprocess
import sys

from clasp.measure import MeasureError
from clasp.ngspice import ROOT, command

# counts that each bench prints, and those of them that must be positive for the run to mean anything
BENCHES = {
    "sar_bench": (["searches", "random_decisions", "checks", "failures"], ["searches", "random_decisions", "checks"]),
    "sar_reset": (["resets", "finished", "samples", "unknown_outputs"], ["resets", "finished", "samples"]),
}
TIME_LIMIT = 600


def counts(output, names, positive=()):
    """{name: count} from the lines 'name = N' of a bench's output, each name printed exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)} = (.*?)\s*$", output)
        if len(values) != 1:
            raise MeasureError(f"the bench printed {len(values)} lines '{name} = N'")
        if not re.fullmatch(r"\d+", values[0]):
            raise MeasureError(f"'{name} = {values[0]}' is not a count")
        found[name] = int(values[0])
    for name in positive:
        if found[name] <= 0:
            raise MeasureError(f"{name} = 0, so the bench tested nothing")
    return found


def simulate(name, folder):
    """Compile clasp_sar with the bench in the folder, run it, and return its counts."""
    printed, positive = BENCHES[name]
    folder = folder.resolve()
    program = folder / f"{name}.vvp"
    sources = [str(ROOT / "rtl" / "clasp_sar.sv"), str(ROOT / "benches" / "logic" / f"{name}.sv")]
    log = folder / f"{name}.log"
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), *sources],
                                  capture_output=True, text=True, timeout=TIME_LIMIT)
        log.write_text(compiled.stdout + compiled.stderr)
        if compiled.returncode != 0:
            raise MeasureError(f"iverilog failed on {name}; see {log}")
        ran = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired as error:
        raise MeasureError(f"{error.cmd[0]} did not finish within {TIME_LIMIT} s") from error
    output = ran.stdout + ran.stderr
    log.write_text(compiled.stdout + compiled.stderr + output)
    if ran.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal|internal error)\b", output):
        raise MeasureError(f"vvp failed on {name}; see {log}")
    if "$finish called" not in output:
        raise MeasureError(f"{name} stopped before its end; see {log}")
    return counts(ran.stdout, printed, positive)


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m clasp.logic {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name = arguments[0]
    return command("logic", lambda folder: simulate(name, folder))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
