import numpy as np
import pytest

from clasp.measure import MeasureError
from clasp.noise import corner_figures, integrated_uv


def white(density, points=141):
    frequency = np.logspace(1, 8, points)
    return frequency, np.full(points, density)


def test_white_noise_integrates_to_density_times_root_bandwidth():
    frequency, density = white(50e-9)
    assert integrated_uv(frequency, density) == pytest.approx(50e-9 * np.sqrt(1e8 - 10) * 1e6, rel=1e-3)


def test_flicker_noise_integrates_to_log_ratio():
    frequency = np.logspace(1, 5, 4001)
    corner = 1e-12
    density = np.sqrt(corner / frequency)
    assert integrated_uv(frequency, density) == pytest.approx(1e6 * np.sqrt(corner * np.log(1e4)), rel=1e-3)


def test_integral_scales_with_density():
    frequency, density = white(20e-9)
    assert integrated_uv(frequency, 2 * density) == pytest.approx(2 * integrated_uv(frequency, density))


@pytest.mark.parametrize("garble", ["reversed", "nan", "short", "negative"])
def test_garbled_spectrum_fails(garble):
    frequency, density = white(50e-9)
    if garble == "reversed":
        frequency = frequency[::-1]
    elif garble == "nan":
        density[7] = np.nan
    elif garble == "short":
        frequency, density = frequency[:5], density[:5]
    else:
        density[3] = -density[3]
    with pytest.raises(MeasureError):
        integrated_uv(frequency, density)


def write_run(folder, log):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    frequency, density = white(50e-9)
    np.savetxt(folder / "line_noise.txt", np.column_stack([frequency, density]))


def test_corner_figures_read_the_log(tmp_path):
    write_run(tmp_path / "tt", "density_1khz_nv = 507.2\ndensity_1mhz_nv = 45.58\nline_noise_uv = 500.0\n")
    values = corner_figures(tmp_path / "tt")
    assert values["density_1mhz_nv"] == pytest.approx(45.58)
    assert values["integrated_uv"] == pytest.approx(500.0, rel=1e-3)


def test_log_without_total_fails(tmp_path):
    write_run(tmp_path / "tt", "density_1khz_nv = 507.2\ndensity_1mhz_nv = 45.58\nline_noise_uv = garbled\n")
    with pytest.raises(MeasureError):
        corner_figures(tmp_path / "tt")
