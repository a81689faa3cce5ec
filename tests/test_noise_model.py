import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from caduceusref import noise_model
from caduceusref.spiceio import SpiceDataError

ROOT = Path(__file__).resolve().parents[1]
BLOCKS_CASE = ROOT / "tests" / "cases" / "noise_blocks"
GRID = np.logspace(-1, 5, 61)

# thermal density of 10 kohm at 27 C
RESISTOR_DENSITY = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e4)


def case_copy(tmp_path):
    folder = tmp_path / "blocks"
    shutil.copytree(BLOCKS_CASE, folder)
    return folder


# integration

def test_white_density_gives_its_rms_and_peak_to_peak():
    density = np.full(GRID.size, 100e-9)
    assert noise_model.rms_uv(GRID, density) == pytest.approx(0.1 * math.sqrt(999.0), rel=1e-9)
    assert noise_model.peak_to_peak_uv(GRID, density) == pytest.approx(6.6 * 0.1 * math.sqrt(9.9), rel=1e-9)


def test_flicker_density_gives_log_of_band_ratio():
    coefficient = 4e-12
    density = np.sqrt(coefficient / GRID)
    assert noise_model.rms_uv(GRID, density) == pytest.approx(1e6 * math.sqrt(coefficient * math.log(1000.0)), rel=1e-9)
    assert noise_model.peak_to_peak_uv(GRID, density) == pytest.approx(
        6.6e6 * math.sqrt(coefficient * math.log(100.0)), rel=1e-9)


def test_peak_to_peak_is_six_point_six_times_the_rms_of_its_band():
    density = np.sqrt(1e-12 / GRID + 1e-14)
    rms_uv = 1e6 * math.sqrt(1e-12 * math.log(100.0) + 1e-14 * 9.9)
    assert noise_model.peak_to_peak_uv(GRID, density) / rms_uv == pytest.approx(6.6, rel=1e-4)


def test_grid_short_of_the_band_fails():
    frequency = np.logspace(0, 5, 51)
    with pytest.raises(SpiceDataError, match="does not cover"):
        noise_model.peak_to_peak_uv(frequency, np.full(frequency.size, 1e-7))


# composition

def test_gain_of_two_gives_four_times_the_power():
    tap = np.sqrt(4e-12 / GRID + 1e-14)
    composed = noise_model.compose(tap, np.full(GRID.size, 2.0), np.zeros(GRID.size))
    assert composed**2 == pytest.approx(4 * tap**2, rel=1e-12)
    assert noise_model.rms_uv(GRID, composed) == pytest.approx(2 * noise_model.rms_uv(GRID, tap), rel=1e-9)


def test_buffer_density_adds_in_power():
    composed = noise_model.compose(np.full(3, 30e-9), np.full(3, 2.0), np.full(3, 80e-9))
    assert composed == pytest.approx(np.full(3, 100e-9), rel=1e-12)


@pytest.mark.parametrize("which", [0, 1, 2])
def test_negative_or_nan_input_fails(which):
    vectors = [np.full(4, 1e-8), np.full(4, 2.0), np.full(4, 1e-8)]
    vectors[which][2] = -1.0 if which != 1 else np.nan
    with pytest.raises(SpiceDataError, match="negative, NaN"):
        noise_model.compose(*vectors)


def test_vectors_of_different_lengths_fail():
    with pytest.raises(SpiceDataError, match="one length"):
        noise_model.compose(np.ones(4), np.ones(4), np.ones(3))


# block outputs written by ngspice

def test_ideal_blocks_give_the_known_vref_density():
    frequency, result = noise_model.read_range(BLOCKS_CASE, 0)
    expected = 2 * math.sqrt(2) * RESISTOR_DENSITY
    assert frequency[0] == pytest.approx(0.1) and frequency[-1] == pytest.approx(1e5)
    assert result.buffer_gain == pytest.approx(np.full(frequency.size, 2.0), rel=1e-7)
    assert result.density == pytest.approx(np.full(frequency.size, expected), rel=1e-5)
    assert result.rms_uv == pytest.approx(1e6 * expected * math.sqrt(999.0), rel=1e-5)
    assert result.peak_to_peak_uv == pytest.approx(6.6e6 * expected * math.sqrt(9.9), rel=1e-5)


@pytest.mark.parametrize("name", [noise_model.TAP_NOISE, noise_model.BUFFER_NOISE, noise_model.BUFFER_GAIN])
def test_missing_block_output_fails(tmp_path, name):
    folder = case_copy(tmp_path)
    (folder / name.format(0)).unlink()
    with pytest.raises(SpiceDataError, match="no such file"):
        noise_model.read_range(folder, 0)


def test_cut_block_output_fails(tmp_path):
    folder = case_copy(tmp_path)
    path = folder / noise_model.BUFFER_NOISE.format(0)
    text = path.read_text()
    path.write_text(text[:len(text) // 2 - 7])
    with pytest.raises(SpiceDataError, match="incomplete"):
        noise_model.read_range(folder, 0)


def test_garbled_number_fails(tmp_path):
    folder = case_copy(tmp_path)
    path = folder / noise_model.TAP_NOISE.format(0)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-08", "e-O8")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpiceDataError, match="line 6: .* is not a number"):
        noise_model.read_range(folder, 0)


def test_swapped_block_outputs_fail(tmp_path):
    folder = case_copy(tmp_path)
    shutil.copy(folder / noise_model.BUFFER_NOISE.format(0), folder / noise_model.BUFFER_GAIN.format(0))
    with pytest.raises(SpiceDataError, match="not gain"):
        noise_model.read_range(folder, 0)


def test_block_on_another_grid_fails(tmp_path):
    folder = case_copy(tmp_path)
    path = folder / noise_model.BUFFER_GAIN.format(0)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:30] + lines[31:]) + "\n")
    with pytest.raises(SpiceDataError, match="frequency grid"):
        noise_model.read_range(folder, 0)


# operating points and decks

def test_operating_point_away_from_target_fails(tmp_path):
    path = tmp_path / "tap_op_range1.txt"
    path.write_text("v(vref) = 1.0219e+00\n")
    vref = noise_model.read_operating_point(path, ["v(vref)"])["v(vref)"]
    with pytest.raises(SpiceDataError, match="away from the 2.048 V target"):
        noise_model.check_target(path, vref, 1)


def test_operating_point_without_a_probe_fails(tmp_path):
    path = tmp_path / "tap_op_range0.txt"
    path.write_text("v(vref) = 1.0219e+00\n")
    with pytest.raises(SpiceDataError, match=r"no value for v\(xdut.vbp\)"):
        noise_model.read_operating_point(path, ["v(vref)", "v(xdut.vbp)"])


def test_tap_deck_sets_every_settling_guess():
    count = sum(line.startswith(".nodeset") for line in noise_model.SETTLE_TABLE.read_text().splitlines())
    deck = noise_model.tap_deck(1)
    assert count > 0 and deck.count("alterparam ns_") == count
    assert "noise v(xdut.vtap) vsupply dec 10 0.1 100000" in deck
    assert "vrange range_src 0 dc {1*vdd}" in deck


def test_buffer_deck_takes_its_bias_and_guesses_from_the_whole_circuit():
    operating_point = {"v(vref)": 2.0438, "v(xdut.vtap)": 1.022, "v(xdut.vbp)": 2.2895, "v(xdut.vgpc)": 1.929,
                       "v(xdut.xbuffer.gate_n)": 0.7335}
    deck = noise_model.buffer_deck(1, operating_point).splitlines()
    assert "vtap vtap 0 dc 1.022 ac 1" in deck
    assert "vgp vgp 0 dc 2.2895" in deck
    assert "vgpc vgpc 0 dc 1.929" in deck
    assert ".nodeset v(xbuffer.gate_n)=0.7335" in deck
    assert "xbuffer vdd 0 vtap vref vref range vgp vgpc ref_buffer" in deck
