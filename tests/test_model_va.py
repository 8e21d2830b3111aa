import subprocess
from pathlib import Path

import pytest

from clasp import fit, model
from clasp.ngspice import simulate
from clasp.trim import code_bits, code_name

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
PARAMETERS = {
    "a0": 12e3, "fp1": 2.1e3, "fp2": 48e6, "vos": 1.3e-3, "trim_lsb": 0.49e-3, "trim_msb": 15.9e-3,
    "trim_half": 0.245e-3, "psrr_dc_db": 88.0, "psrr_rise": 1.1e3, "psrr_level": 95e3, "feed_gain": 0.33,
    "feed_peak": 8e6, "vdd_fit": VDD, "drop_high": 0.02, "drop_low": 0.01, "isource": 2.4e-3, "isink": 0.11e-3,
}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    target = tmp_path_factory.mktemp("osdi") / "clasp_buffer.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "clasp_buffer.va"), "-o", str(target)], check=True,
                   capture_output=True)
    return target


def static_deck(osdi, points):
    """Operating points of the model with plain sources on its pins; points are (label, code, trim, strobe)."""
    lines = [
        "* model operating points",
        f".param vdd={VDD}",
        model.model_card(PARAMETERS),
        "vsupply vdd 0 {vdd}",
        "vthr thr 0 0.275",
        *(f"v{pin} {pin} 0 0" for pin in ("trim", "strobe", "c5", "c4", "c3", "c2", "c1", "c0")),
        "ndut vdd 0 ibias thr line line trim strobe c5 c4 c3 c2 c1 c0 cmp buffer_model",
        "cload line 0 10p",
        "rload line 0 10k",
        ".control",
        f"pre_osdi {osdi}",
    ]
    for label, code, trim, strobe in points:
        lines += [f"alter vc{bit} dc={level * VDD}" for bit, level in zip(range(5, -1, -1), code_bits(code))]
        lines += [f"alter vtrim dc={trim * VDD}", f"alter vstrobe dc={strobe * VDD}", "op",
                  f"let {label}_line = v(line) - v(thr)", f"print {label}_line",
                  f"let {label}_cmp = v(cmp)", f"print {label}_cmp"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def test_the_model_gives_back_its_loop_and_rejection(osdi, tmp_path):
    text = model.ac_deck(model.model_device, [f".param vdd={VDD}", model.model_card(PARAMETERS)], [f"pre_osdi {osdi}"])
    simulate(tmp_path, "ac", text)
    loop, rejection = model.responses(tmp_path)
    a0, fp1, fp2 = fit.loop_poles(*loop)
    assert (a0, fp1, fp2) == pytest.approx((PARAMETERS["a0"], PARAMETERS["fp1"], PARAMETERS["fp2"]), rel=0.01)
    supply = fit.rejection(*rejection, a0, fp1, fp2)
    assert supply["psrr_dc_db"] == pytest.approx(PARAMETERS["psrr_dc_db"], abs=0.1)
    for name in ("psrr_rise", "psrr_level", "feed_gain", "feed_peak"):
        assert supply[name] == pytest.approx(PARAMETERS[name], rel=0.02), name


def test_the_model_trims_and_clips_by_its_code_pins(osdi, tmp_path):
    codes = [-32, -1, 0, 31]
    points = [(f"normal_{code_name(code)}", code, 0, 1) for code in codes]
    points += [("trim_m32", -32, 1, 1), ("trim_p31", 31, 1, 1), ("trim_m32_held", -32, 1, 0)]
    printed = simulate(tmp_path, "static", static_deck(osdi, points))

    errors = {code: printed[f"normal_{code_name(code)}_line"] for code in codes}
    found = fit.trim_table(errors, PARAMETERS["a0"], 0.275)
    assert found["vos"] == pytest.approx(PARAMETERS["vos"], abs=2e-6)
    assert found["trim_lsb"] == pytest.approx(PARAMETERS["trim_lsb"], rel=0.01)
    assert found["trim_msb"] == pytest.approx(PARAMETERS["trim_msb"], rel=0.01)

    # code -32 leaves +16.9 mV of offset, so trim mode runs the line to the top rail and cmp goes high
    assert printed["trim_m32_line"] + 0.275 == pytest.approx(VDD - PARAMETERS["drop_high"], abs=5e-3)
    assert printed["trim_p31_line"] + 0.275 == pytest.approx(PARAMETERS["drop_low"], abs=5e-3)
    assert printed["trim_m32_cmp"] == pytest.approx(VDD, abs=1e-3)
    assert printed["trim_p31_cmp"] == pytest.approx(0.0, abs=1e-3)


def test_trim_mode_compares_half_a_step_lower(osdi, tmp_path):
    # vos = 1.3 mV lies between the compared levels of codes 2 (1.09 mV) and 3 (1.58 mV), while
    # code 2 in normal mode would already correct 1.335 mV
    points = [("trim_p2", 2, 1, 1), ("trim_p3", 3, 1, 1), ("normal_p2", 2, 0, 1)]
    printed = simulate(tmp_path, "static", static_deck(osdi, points))
    assert printed["trim_p2_cmp"] == pytest.approx(VDD, abs=1e-3)
    assert printed["trim_p3_cmp"] == pytest.approx(0.0, abs=1e-3)
    assert printed["normal_p2_line"] == pytest.approx((12e3 * (1.3e-3 - 1.335e-3) - 0.275) / 12001, abs=2e-6)


def test_the_latch_holds_while_strobe_is_low(osdi, tmp_path):
    def pwl(points):
        return "pwl(" + " ".join(f"{time}u {level}" for time, level in points) + ")"

    # code -32 runs the line high in trim mode and +31 low; strobe is high over 1 to 2 us and 6 to 7 us
    low_bits = pwl([(0, VDD), (3, VDD), (3.001, 0)])
    high_bits = pwl([(0, 0), (3, 0), (3.001, VDD)])
    strobe = pwl([(0, 0), (1, 0), (1.001, VDD), (2, VDD), (2.001, 0), (6, 0), (6.001, VDD), (7, VDD), (7.001, 0)])
    lines = [
        "* model latch",
        f".param vdd={VDD}",
        model.model_card(PARAMETERS),
        "vsupply vdd 0 {vdd}",
        "vthr thr 0 0.275",
        f"vtrim trim 0 {VDD}",
        f"vstrobe strobe 0 {strobe}",
        f"vc5 c5 0 {low_bits}",
        *(f"v{pin} {pin} 0 {high_bits}" for pin in ("c4", "c3", "c2", "c1", "c0")),
        "ndut vdd 0 ibias thr line line trim strobe c5 c4 c3 c2 c1 c0 cmp buffer_model",
        "cload line 0 10p",
        "rload line 0 10k",
        ".control",
        f"pre_osdi {osdi}",
        "tran 10n 8u",
        *(f"meas tran {name} find v({node}) at={time}u" for name, node, time in [
            ("tracked", "cmp", 1.9), ("line_moved", "line", 5.9), ("held", "cmp", 5.9), ("retracked", "cmp", 6.9),
            ("held_again", "cmp", 7.9)]),
        ".endc",
        ".end",
    ]
    printed = simulate(tmp_path, "latch", "\n".join(lines) + "\n")
    assert printed["tracked"] == pytest.approx(VDD, abs=1e-3)
    assert printed["line_moved"] < 0.1
    assert printed["held"] == pytest.approx(VDD, abs=1e-3)
    assert printed["retracked"] == pytest.approx(0.0, abs=1e-3)
    assert printed["held_again"] == pytest.approx(0.0, abs=1e-3)
