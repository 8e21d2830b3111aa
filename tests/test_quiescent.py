from pathlib import Path

import pytest

from clasp.measure import MeasureError
from clasp.ngspice import devices, subcircuits
from clasp.quiescent import output_nmos

CASES = Path(__file__).resolve().parent / "cases"
BUFFER = """.subckt clasp_buffer vdd vss ibias thr sense line trim strobe c5 c4 c3 c2 c1 c0 cmp
Xcore vdd vss inp inn line fold_a fold_b gp vbn vcn vbp vcp irep clasp_core
.ends
"""


def buffer_devices(tmp_path, core):
    top = tmp_path / "buffer.spice"
    top.write_text(BUFFER)
    parts = subcircuits([CASES / core, top])
    ports = parts["clasp_buffer"][0]
    return list(devices(parts, "clasp_buffer", "xdut", {port: port for port in ports}))


def test_output_fingers_of_a_flat_core(tmp_path):
    found = buffer_devices(tmp_path, "core_flat.spice")
    assert output_nmos(found) == ["xdut.xcore.x0", "xdut.xcore.x2"]


def test_output_finger_with_source_and_drain_swapped(tmp_path):
    found = buffer_devices(tmp_path, "core_swapped.spice")
    assert output_nmos(found) == ["xdut.xcore.x0", "xdut.xcore.x1"]


def test_output_device_inside_a_block(tmp_path):
    found = buffer_devices(tmp_path, "core_blocks.spice")
    assert output_nmos(found) == ["xdut.xcore.xout.xmout_n"]
    nets = {path: connections for path, connections, model in found}
    assert nets["xdut.xcore.xout.xmout_n"] == ["line", "xdut.xcore/gn", "vss", "vss"]
    assert nets["xdut.xcore.xout.xccomp"] == ["xdut/fold_a", "line"]


def test_core_without_output_nmos_fails(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(".subckt clasp_core vdd vss inp inn line fold_a fold_b gp vbn vcn vbp vcp irep\n"
                    "X1 line gp vdd vdd sg13_lv_pmos w=36u l=0.25u\n.ends\n")
    top = tmp_path / "buffer.spice"
    top.write_text(BUFFER)
    parts = subcircuits([core, top])
    with pytest.raises(MeasureError):
        output_nmos(list(devices(parts, "clasp_buffer", "xdut", {port: port for port in parts["clasp_buffer"][0]})))
