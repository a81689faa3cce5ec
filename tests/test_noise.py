import math

import numpy as np
import pytest

from caduceusref import noise, spiceio
from caduceusref.spiceio import SpiceDataError

DECADE_GRID = np.logspace(0, 3, 31)


def write_devices(path, lines):
    path.write_text("".join(f"{name} = {value}\n" for name, value in lines))
    return path


# known answers

@pytest.mark.parametrize("frequency", [DECADE_GRID, np.array([0.5, 3.0, 47.0, 900.0, 2000.0])])
def test_white_density_gives_its_rms(frequency):
    density = np.full(frequency.size, 100e-9)
    assert noise.band_rms(frequency, density) == pytest.approx(100e-9 * math.sqrt(999.0), rel=1e-9)


@pytest.mark.parametrize("frequency", [DECADE_GRID, np.array([0.3, 2.0, 30.0, 700.0, 3000.0])])
def test_flicker_power_gives_root_of_k_log_1000(frequency):
    coefficient = 4e-12
    density = np.sqrt(coefficient / frequency)
    assert noise.band_rms(frequency, density) == pytest.approx(math.sqrt(coefficient * math.log(1000.0)), rel=1e-9)


@pytest.mark.parametrize("exponent, expected", [(-2.0, 0.999), (1.0, (1e6 - 1.0) / 2), (-0.5, 2 * (math.sqrt(1e3) - 1.0))])
def test_other_power_laws_are_integrated_exactly(exponent, expected):
    frequency = np.array([0.7, 4.0, 90.0, 1500.0])
    density = np.sqrt(1e-12 * frequency**exponent)
    assert noise.band_power(frequency, density) == pytest.approx(1e-12 * expected, rel=1e-9)


def test_sum_of_white_and_flicker_is_close_on_a_fine_grid():
    frequency = np.logspace(0, 3, 301)
    density = np.sqrt(4e-12 / frequency + 1e-14)
    expected = math.sqrt(4e-12 * math.log(1000.0) + 1e-14 * 999.0)
    assert noise.band_rms(frequency, density) == pytest.approx(expected, rel=1e-4)


def test_zero_density_is_integrated_linearly():
    frequency = np.array([1.0, 10.0, 1000.0])
    density = np.array([0.0, 1e-6, 1e-6])
    assert noise.band_power(frequency, density) == pytest.approx(0.5e-12 * 9.0 + 1e-12 * 990.0, rel=1e-12)


# refusals

def test_swapped_band_edges_fail():
    with pytest.raises(SpiceDataError, match="swapped"):
        noise.band_power(DECADE_GRID, np.full(31, 1e-7), low=1e3, high=1.0)


@pytest.mark.parametrize("frequency", [np.logspace(0.3, 3, 28), np.logspace(0, 2.9, 30)])
def test_band_not_covered_fails(frequency):
    with pytest.raises(SpiceDataError, match="does not cover"):
        noise.band_power(frequency, np.full(frequency.size, 1e-7))


@pytest.mark.parametrize("frequency", [DECADE_GRID[::-1], np.array([1.0, 10.0, 10.0, 1000.0])])
def test_frequencies_not_increasing_fail(frequency):
    with pytest.raises(SpiceDataError, match="strictly increasing"):
        noise.band_power(frequency, np.full(frequency.size, 1e-7))


def test_nan_density_fails():
    density = np.full(31, 1e-7)
    density[7] = np.nan
    with pytest.raises(SpiceDataError, match="NaN"):
        noise.band_power(DECADE_GRID, density)


# device contributions

DEVICES = [
    ("onoise_total", 5.0e-06),
    ("onoise_total_n.xdut.xrb1.nr1", 9.9e-06),
    ("onoise_total_n.xdut.xrb1.nr1_body 1/f noise", 3.0e-06),
    ("onoise_total_n.xdut.xrb1.nr1_body thermal noise", 0.0),
    ("onoise_total_q.xdut.xq1_1.qnpn13g2", 4.0e-06),
    ("onoise_total_q.xdut.xq1_1.qnpn13g2_ic", 4.0e-06),
    ("onoise_total_q.xdut.xq1_1.qnpn13g2_rb", 0.0),
]


def test_contributions_are_summed_from_sources_largest_first(tmp_path):
    values = spiceio.read_values(write_devices(tmp_path / "devices.txt", DEVICES))
    contributions = noise.device_contributions(values)
    assert [item.device for item in contributions] == ["q.xdut.xq1_1.qnpn13g2", "n.xdut.xrb1.nr1"]
    assert [item.power for item in contributions] == pytest.approx([16e-12, 9e-12], rel=1e-12)


def test_contributions_in_the_other_order_are_sorted_the_same(tmp_path):
    values = spiceio.read_values(write_devices(tmp_path / "devices.txt", DEVICES[::-1]))
    contributions = noise.device_contributions(values)
    assert [item.device for item in contributions] == ["q.xdut.xq1_1.qnpn13g2", "n.xdut.xrb1.nr1"]


def test_device_without_sources_counts_its_own_total(tmp_path):
    lines = [("onoise_total", math.sqrt(25e-12 + 4e-12)), *DEVICES[1:], ("onoise_total_r9", 2.0e-06)]
    contributions = noise.device_contributions(spiceio.read_values(write_devices(tmp_path / "devices.txt", lines)))
    assert [(item.device, item.power) for item in contributions][-1] == ("r9", pytest.approx(4e-12, rel=1e-12))


@pytest.mark.parametrize("value", ["-3.000000e-06", "nan", "-nan"])
def test_negative_contribution_fails_and_names_the_device(tmp_path, value):
    lines = [(name, value if name.endswith("body 1/f noise") else number) for name, number in DEVICES]
    values = spiceio.read_values(write_devices(tmp_path / "devices.txt", lines))
    with pytest.raises(SpiceDataError, match=r"device n\.xdut\.xrb1\.nr1 has a negative noise contribution"):
        noise.device_contributions(values)


def test_incomplete_device_list_fails(tmp_path):
    lines = [entry for entry in DEVICES if "xq1_1" not in entry[0]]
    values = spiceio.read_values(write_devices(tmp_path / "devices.txt", lines))
    with pytest.raises(SpiceDataError, match="incomplete"):
        noise.device_contributions(values)


def test_missing_total_fails(tmp_path):
    values = spiceio.read_values(write_devices(tmp_path / "devices.txt", DEVICES[1:]))
    with pytest.raises(SpiceDataError, match="onoise_total line"):
        noise.device_contributions(values)


def test_entry_point_output(tmp_path, capsys):
    spiceio.write_table(tmp_path / noise.SPECTRUM_FILE, ["frequency", "onoise_spectrum"], [DECADE_GRID, np.full(31, 100e-9)])
    write_devices(tmp_path / noise.DEVICES_FILE, DEVICES)
    noise.main([str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("vn_uv = ")
    assert float(lines[0].split(" = ")[1]) == pytest.approx(0.1 * math.sqrt(999.0), rel=1e-6)
    assert lines[1].startswith("contribution q.xdut.xq1_1.qnpn13g2 1.6000e-11 V^2")
    assert lines[2].startswith("contribution n.xdut.xrb1.nr1 9.0000e-12 V^2")
    assert all(" = " not in line for line in lines[1:])


def test_input_spectrum_is_refused(tmp_path):
    spiceio.write_table(tmp_path / noise.SPECTRUM_FILE, ["frequency", "inoise_spectrum"], [DECADE_GRID, np.full(31, 1e-7)])
    write_devices(tmp_path / noise.DEVICES_FILE, DEVICES)
    with pytest.raises(SpiceDataError, match="not onoise_spectrum"):
        noise.main([str(tmp_path)])
