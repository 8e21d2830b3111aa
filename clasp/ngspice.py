import math
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

from clasp.measure import MeasureError
from clasp.waves import print_figures

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["clasp_buffer"]
DIGITAL = ["trim", "strobe", "c5", "c4", "c3", "c2", "c1", "c0", "n5", "n4", "n3", "n2", "n1", "n0"]
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def includes(netlist=True):
    """The kit, the listed cells with the levels above them, and the kit's standard cells."""
    lines = [f".include {os.environ['SIGNOFF_HEADER']}"]
    if netlist:
        lines.append(f".include {os.environ['SIGNOFF_NETLIST']}")
        lines += [f".include {ROOT / 'spice' / (name + '.spice')}" for name in LEVELS]
    lines.append(f".include {Path(os.environ['PDK_ROOT']) / STDCELL}")
    return lines


class Model(NamedTuple):
    """A compiled Verilog-A model of clasp_buffer and its .model card."""
    name: str
    card: str
    osdi: Path


def preload(model):
    """Lines at the head of .control that load a model's OSDI before the circuit is parsed."""
    return [f"pre_osdi {model.osdi}"] if model else []


def circuit(thr_source, model=None):
    """clasp_buffer under the bench load, for the command benches that write their own decks.

    The logic drives net <pin> and reads cmp_logic, each through a kit buffer on the supply. With a
    Model the buffer is its Verilog-A card in place of the transistors, and the deck's .control must
    start with preload(model).
    """
    device = f"ndut {{}} {model.name}" if model else "xdut {} clasp_buffer"
    return "\n".join(includes(netlist=model is None) + [
        model.card if model else "",
        "",
        "vsupply vdd 0 {vdd}",
        "ibias vdd ibias 10u",
        "rbias ibias 0 10meg",
        thr_source,
        "rthr thr_src thr 1k",
        device.format(f"vdd 0 ibias thr line line {' '.join(pin + '_pin' for pin in DIGITAL)} cmp"),
        "cload line 0 10p",
        "rload line 0 10k",
        "",
        *(f"xdrive_{pin} {pin}_pin {pin} vdd 0 sg13g2_buf_1" for pin in DIGITAL),
        "xreceive_cmp cmp_logic cmp vdd 0 sg13g2_buf_1",
        "",
    ])


def held_pins():
    """Plain sources at 0 V on the logic side of the code, trim and strobe pins, named v<pin>."""
    return [f"v{pin} {pin} 0 0" for pin in DIGITAL]


def simulate(folder, name, text):
    """Run a deck in the folder and return {name: value} of the lines 'name = number' that it printed."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    # stderr goes to a file of its own, or its notes split printed numbers
    with open(log, "w") as out, open(folder / f"{name}.stderr", "w") as err:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    printed = log.read_text(errors="replace")
    output = printed + (folder / f"{name}.stderr").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted", output):
        raise MeasureError(f"ngspice failed on {deck}; see {log}")
    return {key.lower(): float(number) for key, number in re.findall(r"(?m)^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", printed)}


def subcircuits(paths):
    """{name: (ports, [(instance, nets, model)])} of every .subckt in the files, lower case."""
    found = {}
    parts = None
    for path in paths:
        text = Path(path).read_text(errors="replace").replace("\n+", " ")
        for line in text.split("\n"):
            words = re.sub(r";.*|\$ .*", "", line).lower().split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                parts = found.setdefault(words[1], (ports, []))[1]
            elif words[0] == ".ends":
                parts = None
            elif parts is not None and words[0][0] in "xm":
                plain = [word for word in words[1:] if "=" not in word]
                parts.append((words[0], plain[:-1], plain[-1]))
    return found


def devices(parts, cell, path, nets):
    """Kit devices under cell as (path, nets, model), with nets named from the top, such as xcore/gn."""
    ports, inside = parts[cell]
    for name, connections, model in inside:
        local = [nets.get(net, f"{path}/{net}") for net in connections]
        if model in parts:
            yield from devices(parts, model, f"{path}.{name}", dict(zip(parts[model][0], local)))
        else:
            yield f"{path}.{name if name.startswith('x') else 'x' + name}", local, model


def buffer_devices():
    """Kit devices of clasp_buffer, as instance xdut of the command benches."""
    parts = subcircuits([os.environ["SIGNOFF_NETLIST"], *(ROOT / "spice" / f"{name}.spice" for name in LEVELS)])
    ports = parts["clasp_buffer"][0]
    return list(devices(parts, "clasp_buffer", "xdut", {port: port for port in ports}))


def need(values, *names):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise MeasureError(f"ngspice printed no value for {', '.join(missing)}")
    return [values[name] for name in names]


def command(name, run):
    """Entry of a command bench: run(folder) in $SIGNOFF_DIR, print its figures, exit 1 on any failure."""
    try:
        figures = run(Path(os.environ["SIGNOFF_DIR"]))
    except (KeyError, MeasureError, ValueError, OSError, StopIteration) as error:
        print(f"clasp.{name}: {error!r}", file=sys.stderr)
        return 1
    print_figures(figures or {})
    return 0
