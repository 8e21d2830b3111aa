import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pytest

from clasp import fit, model
from clasp.ngspice import DIGITAL, simulate
from clasp.trim import code_bits, code_name

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
# The hand-over is narrower than the transistors', so that at 0.275 V the nmos pair's share (0.016 %)
# leaves the pmos pair's figures within the tolerances below.
PARAMETERS = {
    "a0": 12e3, "fp1": 2.1e3, "fp2": 48e6, "vos": 1.3e-3, "trim_lsb": 0.49e-3, "trim_msb": 15.9e-3,
    "trim_half": 0.245e-3, "vos_n": -0.9e-3, "trim_lsb_n": 0.52e-3, "trim_msb_n": 16.4e-3, "trim_half_n": 0.26e-3,
    "handover_mid": 0.45, "handover_width": 0.02, "gm_ratio": 1.1, "psrr_dc_db": 88.0, "psrr_rise": 1.1e3,
    "psrr_level": 95e3, "feed_gain": 0.33, "feed_peak": 8e6, "vdd_fit": VDD, "drop_high": 0.02, "drop_low": 0.01,
    "isource": 2.4e-3, "isink": 0.11e-3,
}


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    target = tmp_path_factory.mktemp("osdi") / "clasp_buffer.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "clasp_buffer.va"), "-o", str(target)], check=True,
                   capture_output=True)
    return target


class Point(NamedTuple):
    label: str
    code: int
    trim: int = 0
    strobe: int = 1
    nmos_code: int = 0
    thr: float = 0.275


def static_deck(osdi, points, parameters=PARAMETERS):
    """Operating points of the model with plain sources on its pins."""
    lines = [
        "* model operating points",
        f".param vdd={VDD}",
        model.model_card(parameters),
        "vsupply vdd 0 {vdd}",
        "vthr thr 0 0.275",
        *(f"v{pin} {pin} 0 0" for pin in DIGITAL),
        f"ndut vdd 0 ibias thr line line {' '.join(DIGITAL)} cmp buffer_model",
        "cload line 0 10p",
        "rload line 0 10k",
        ".control",
        f"pre_osdi {osdi}",
    ]
    for point in points:
        lines += [f"alter vc{bit} dc={level * VDD}" for bit, level in zip(range(5, -1, -1), code_bits(point.code))]
        lines += [f"alter vn{bit} dc={level * VDD}" for bit, level in zip(range(5, -1, -1), code_bits(point.nmos_code))]
        lines += [f"alter vtrim dc={point.trim * VDD}", f"alter vstrobe dc={point.strobe * VDD}",
                  f"alter vthr dc={point.thr}", "op",
                  f"let {point.label}_line = v(line) - v(thr)", f"print {point.label}_line",
                  f"let {point.label}_cmp = v(cmp)", f"print {point.label}_cmp"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def share(thr):
    return float(fit.pmos_share(thr, PARAMETERS["handover_mid"], PARAMETERS["handover_width"]))


def gain(thr):
    return PARAMETERS["a0"] * (share(thr) + PARAMETERS["gm_ratio"] * (1 - share(thr)))


def correction(code, lsb, msb):
    return lsb * ((code & 0x1F) - 15.5) - msb * ((1 if code < 0 else 0) - 0.5)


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


def test_the_loop_gain_follows_the_share_of_gm(osdi, tmp_path):
    text = model.ac_deck(model.model_device, [f".param vdd={VDD}", model.model_card(PARAMETERS)], [f"pre_osdi {osdi}"],
                         threshold=0.8)
    simulate(tmp_path, "ac", text)
    a0, _, _ = fit.loop_poles(*model.responses(tmp_path)[0])
    assert a0 == pytest.approx(PARAMETERS["a0"] * PARAMETERS["gm_ratio"], rel=0.01)


def test_the_model_trims_and_clips_by_its_code_pins(osdi, tmp_path):
    codes = [-32, -1, 0, 31]
    points = [Point(f"pmos_{code_name(code)}", code) for code in codes]
    points += [Point(f"nmos_{code_name(code)}", 0, nmos_code=code, thr=0.8) for code in codes]
    points += [Point("trim_m32", -32, 1), Point("trim_p31", 31, 1), Point("trim_m32_held", -32, 1, 0)]
    printed = simulate(tmp_path, "static", static_deck(osdi, points))

    tables = [{code: printed[f"{pair}_{code_name(code)}_line"] for code in codes} for pair in ("pmos", "nmos")]
    found = fit.two_trim_tables(*tables, (0.275, 0.8), (gain(0.275), gain(0.8)), (share(0.275), share(0.8)))
    for name in ("vos", "vos_n"):
        assert found[name] == pytest.approx(PARAMETERS[name], abs=2e-6), name
    for name in ("trim_lsb", "trim_msb", "trim_lsb_n", "trim_msb_n"):
        assert found[name] == pytest.approx(PARAMETERS[name], rel=0.01), name

    # code -32 leaves +16.9 mV of offset, so trim mode runs the line to the top rail and cmp goes high
    assert printed["trim_m32_line"] + 0.275 == pytest.approx(VDD - PARAMETERS["drop_high"], abs=5e-3)
    assert printed["trim_p31_line"] + 0.275 == pytest.approx(PARAMETERS["drop_low"], abs=5e-3)
    assert printed["trim_m32_cmp"] == pytest.approx(VDD, abs=1e-3)
    assert printed["trim_p31_cmp"] == pytest.approx(0.0, abs=1e-3)


def test_the_share_blends_both_offsets_and_both_dacs(osdi, tmp_path):
    # at the midpoint the pairs count alike; a width times ln 3 above it the nmos pair counts three times
    # as much, and below it the pmos pair does
    middle, width = PARAMETERS["handover_mid"], PARAMETERS["handover_width"]
    cases = [("middle", middle, 5, -7), ("above", middle + width * np.log(3), 5, -7),
             ("below", middle - width * np.log(3), 5, -7), ("swapped", middle + width * np.log(3), -7, 5)]
    points = [Point(label, code, nmos_code=nmos_code, thr=thr) for label, thr, code, nmos_code in cases]
    printed = simulate(tmp_path, "static", static_deck(osdi, points))

    pmos_dac = {code: correction(code, PARAMETERS["trim_lsb"], PARAMETERS["trim_msb"]) for code in (5, -7)}
    nmos_dac = {code: correction(code, PARAMETERS["trim_lsb_n"], PARAMETERS["trim_msb_n"]) for code in (5, -7)}
    for (label, thr, code, nmos_code), weight in zip(cases, (0.5, 0.25, 0.75, 0.25)):
        assert share(thr) == pytest.approx(weight)
        offset = weight * (PARAMETERS["vos"] - pmos_dac[code]) + \
            (1 - weight) * (PARAMETERS["vos_n"] - nmos_dac[nmos_code])
        expected = (gain(thr) * offset - thr) / (1 + gain(thr))
        assert printed[f"{label}_line"] == pytest.approx(expected, abs=1e-7), label


def test_trim_mode_adds_half_a_step_of_each_dac_by_its_share(osdi, tmp_path):
    # Above the midpoint the half steps add 0.25 x 0.245 + 0.75 x 0.26 mV. vos is placed so that trim mode
    # at code 0 leaves 0.05 mV more than the thr / gain that the line must pass, which either half step
    # alone would not.
    thr = PARAMETERS["handover_mid"] + PARAMETERS["handover_width"] * np.log(3)
    half = share(thr) * PARAMETERS["trim_half"] + (1 - share(thr)) * PARAMETERS["trim_half_n"]
    normal = 0.05e-3 + thr / gain(thr) - half
    nmos = (1 - share(thr)) * \
        (PARAMETERS["vos_n"] - correction(0, PARAMETERS["trim_lsb_n"], PARAMETERS["trim_msb_n"]))
    vos = (normal - nmos) / share(thr) + correction(0, PARAMETERS["trim_lsb"], PARAMETERS["trim_msb"])
    assert min(share(thr) * PARAMETERS["trim_half"], (1 - share(thr)) * PARAMETERS["trim_half_n"]) < half - 0.05e-3

    points = [Point("normal", 0, thr=thr), Point("trim", 0, 1, thr=thr)]
    printed = simulate(tmp_path, "static", static_deck(osdi, points, PARAMETERS | {"vos": vos}))
    assert printed["normal_line"] == pytest.approx((gain(thr) * normal - thr) / (1 + gain(thr)), abs=1e-7)
    assert printed["trim_cmp"] == pytest.approx(VDD, abs=1e-3)


def test_trim_mode_compares_half_a_step_lower(osdi, tmp_path):
    # vos = 1.3 mV lies between the compared levels of codes 2 (1.09 mV) and 3 (1.58 mV), while
    # code 2 in normal mode would already correct 1.335 mV
    points = [Point("trim_p2", 2, 1), Point("trim_p3", 3, 1), Point("normal_p2", 2)]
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
        *(f"v{pin} {pin} 0 0" for pin in ("n5", "n4", "n3", "n2", "n1", "n0")),
        f"ndut vdd 0 ibias thr line line {' '.join(DIGITAL)} cmp buffer_model",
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
