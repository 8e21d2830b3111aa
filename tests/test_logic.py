import re

import pytest

from clasp import logic
from clasp.measure import MeasureError

NAMES = ["searches", "random_decisions", "checks", "failures"]
POSITIVE = ["searches", "random_decisions", "checks"]
PRINTED = """fail at 102.500 us: trial code in the second half clock (code_p x00010 code_n 000000 trim 0 strobe 0 done 0)
searches = 4000
random_decisions = 1974
checks = 494545
failures = 3
benches/logic/sar_bench.sv:311: $finish called at 560007500000 (1ps)
"""

def test_counts_read_the_summary():
    assert logic.counts(PRINTED, NAMES, POSITIVE) == {
        "searches": 4000, "random_decisions": 1974, "checks": 494545, "failures": 3}


def test_missing_line_fails():
    with pytest.raises(MeasureError):
        logic.counts(PRINTED.replace("failures = 3\n", ""), NAMES, POSITIVE)


@pytest.mark.parametrize("garbled", ["failures = x", "failures = -1", "failures = 1.5", "failures =", "failures = 3 4"])
def test_garbled_count_fails(garbled):
    with pytest.raises(MeasureError):
        logic.counts(PRINTED.replace("failures = 3", garbled), NAMES, POSITIVE)


def test_repeated_line_fails():
    with pytest.raises(MeasureError):
        logic.counts(PRINTED + "failures = 0\n", NAMES, POSITIVE)


def test_empty_run_fails():
    with pytest.raises(MeasureError):
        logic.counts(PRINTED.replace("searches = 4000", "searches = 0"), NAMES, POSITIVE)


def test_unknown_bench_is_refused(capsys):
    assert logic.main(["nobench"]) == 2


def project(tmp_path, bench):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "benches" / "logic").mkdir(parents=True)
    (tmp_path / "rtl" / "clasp_sar.sv").write_text("module clasp_sar; endmodule\n")
    (tmp_path / "benches" / "logic" / "sar_reset.sv").write_text(bench)
    run = tmp_path / "run"
    run.mkdir()
    return run


def bench(body):
    return "`timescale 1ns / 1ps\nmodule sar_reset;\n  clasp_sar dut ();\n  initial begin\n" + body + "  end\nendmodule\n"


def test_simulate_reads_a_bench(tmp_path, monkeypatch):
    run = project(tmp_path, bench('    #10 $display("resets = 2");\n    $display("finished = 2");\n'
                                  '    $display("samples = 90");\n    $display("unknown_outputs = 1");\n    $finish;\n'))
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    assert logic.simulate("sar_reset", run) == {"resets": 2, "finished": 2, "samples": 90, "unknown_outputs": 1}


def test_compile_error_fails(tmp_path, monkeypatch):
    run = project(tmp_path, bench("    this is not verilog;\n"))
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    with pytest.raises(MeasureError):
        logic.simulate("sar_reset", run)


def test_fatal_stop_fails(tmp_path, monkeypatch):
    run = project(tmp_path, bench('    $display("resets = 2");\n    $display("finished = 2");\n    $display("samples = 90");\n'
                                  '    $display("unknown_outputs = 0");\n    $fatal(1, "the search never finished");\n'))
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    with pytest.raises(MeasureError):
        logic.simulate("sar_reset", run)


def test_bench_without_summary_fails(tmp_path, monkeypatch):
    run = project(tmp_path, bench("    #10 $finish;\n"))
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    with pytest.raises(MeasureError):
        logic.simulate("sar_reset", run)


# d_cosim maps its input and output vectors onto the ports in declaration order
def test_port_order_of_the_cosim_vectors():
    header = (logic.ROOT / "rtl" / "clasp_sar.sv").read_text().split(");", 1)[0]
    ports = re.findall(r"^\s*(input|output)\s+logic\s+(\[5:0\]\s+)?(\w+),?\s*$", header, re.M)
    assert [(direction, bool(vector), name) for direction, vector, name in ports] == [
        ("input", False, "clk"), ("input", False, "rst_n"), ("input", False, "start"), ("input", False, "pair"),
        ("input", False, "cmp"), ("input", True, "fuse_code_p"), ("input", True, "fuse_code_n"),
        ("input", False, "fuse_valid"), ("output", True, "code_p"), ("output", True, "code_n"),
        ("output", False, "trim"), ("output", False, "strobe"), ("output", False, "done")]
