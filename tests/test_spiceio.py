import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from caduceusref import noise, spiceio, tc
from caduceusref.spiceio import SpiceDataError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23
KELVIN_27C = 300.15


def divider_vref(temperature):
    top = 2e3 * (1 + 1e-5 * (temperature - 27.0) ** 2)
    return 1.2 * 10e3 / (10e3 + top)


# real ngspice outputs

def test_divider_sweep_matches_its_equation():
    temperature, vref = tc.read_sweep(CASES / "divider_tc" / tc.FILE_NAME)
    assert temperature == pytest.approx(np.arange(-20.0, 85.0 + 1, 5.0), abs=1e-9)
    assert vref == pytest.approx(divider_vref(temperature), rel=1e-8)

    result = tc.box_tc(temperature, vref)
    expected = tc.box_tc(temperature, divider_vref(temperature))
    assert result.tc_ppm == pytest.approx(expected.tc_ppm, rel=1e-6)
    assert (result.t_vmax_c, result.t_vmin_c) == (25.0, 85.0)


def test_lone_resistor_noise_is_4ktr():
    thermal = 4 * BOLTZMANN * KELVIN_27C * 10e3
    folder = CASES / "resistor_noise"

    names, data = spiceio.read_table(folder / noise.SPECTRUM_FILE, scale="frequency", columns=1)
    assert names == ["frequency", "onoise_spectrum"]
    assert data[:, 1] == pytest.approx(np.full(31, math.sqrt(thermal)), rel=1e-6)
    assert noise.band_power(data[:, 0], data[:, 1]) == pytest.approx(thermal * 999.0, rel=1e-6)

    contributions = noise.device_contributions(spiceio.read_values(folder / noise.DEVICES_FILE))
    assert [item.device for item in contributions] == ["r1"]
    assert contributions[0].power == pytest.approx(thermal * 999.0, rel=1e-5)


def test_reversed_kit_resistor_reads_as_positive():
    folder = CASES / "rppd_reversed"
    values = dict(spiceio.read_values(folder / noise.DEVICES_FILE))
    forward = values["onoise_total_n.xr_forward.nr1_body 1/f noise"]
    reversed_ = values["onoise_total_n.xr_reversed.nr1_body 1/f noise"]
    assert forward > 0
    assert reversed_ == pytest.approx(forward, rel=1e-3)


def test_reversed_kit_resistor_counts_like_a_forward_one():
    folder = CASES / "rppd_reversed"
    contributions = noise.device_contributions(spiceio.read_values(folder / noise.DEVICES_FILE))
    power = {item.device: item.power for item in contributions}
    assert set(power) == {"n.xr_forward.nr1", "n.xr_reversed.nr1"}
    assert power["n.xr_reversed.nr1"] == pytest.approx(power["n.xr_forward.nr1"], rel=1e-5)


# garbled copies

def cut_mid_line(path):
    text = path.read_text()
    last = text.rstrip("\n").rfind("\n")
    path.write_text(text[: last + (len(text) - last) // 2])


def word_in_number(path):
    text = path.read_text()
    lines = text.split("\n")
    middle = len(lines) // 2
    lines[middle] = lines[middle].replace("e-", "word e-", 1)
    path.write_text("\n".join(lines))


def letters_in_number(path):
    text = path.read_text()
    lines = text.split("\n")
    middle = len(lines) // 2
    lines[middle] = lines[middle].replace("e-", "xe-", 1)
    path.write_text("\n".join(lines))


def drop_line(path, name):
    lines = path.read_text().split("\n")
    path.write_text("\n".join(line for line in lines if not line.startswith(name + " = ")))


@pytest.fixture
def tc_copy(tmp_path):
    shutil.copy(CASES / "divider_tc" / tc.FILE_NAME, tmp_path)
    return tmp_path / tc.FILE_NAME


@pytest.fixture
def noise_copy(tmp_path):
    for name in (noise.SPECTRUM_FILE, noise.DEVICES_FILE):
        shutil.copy(CASES / "rppd_reversed" / name, tmp_path)
    return tmp_path


@pytest.mark.parametrize("garble, message", [
    (cut_mid_line, "cut short"),
    (word_in_number, "not a number|fields"),
    (letters_in_number, "not a number"),
])
def test_garbled_sweep_fails(tc_copy, garble, message):
    garble(tc_copy)
    with pytest.raises(SpiceDataError, match=message):
        tc.read_sweep(tc_copy)


@pytest.mark.parametrize("name", [noise.SPECTRUM_FILE, noise.DEVICES_FILE])
@pytest.mark.parametrize("garble", [cut_mid_line, word_in_number, letters_in_number])
def test_garbled_noise_output_fails(noise_copy, name, garble):
    noise.main([str(noise_copy)])
    garble(noise_copy / name)
    with pytest.raises(SpiceDataError):
        noise.main([str(noise_copy)])


def test_device_list_missing_a_line_fails(noise_copy):
    drop_line(noise_copy / noise.DEVICES_FILE, "onoise_total_n.xr_forward.nr1_body 1/f noise")
    with pytest.raises(SpiceDataError, match="incomplete"):
        noise.main([str(noise_copy)])


@pytest.mark.parametrize("name", [noise.SPECTRUM_FILE, noise.DEVICES_FILE])
def test_missing_noise_file_fails(noise_copy, name):
    (noise_copy / name).unlink()
    with pytest.raises(SpiceDataError, match="no such file"):
        noise.main([str(noise_copy)])


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SpiceDataError, match="no such file"):
        tc.read_sweep(tmp_path / tc.FILE_NAME)


# entry points as the sign-off tool runs them

def run_module(module, folder):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def test_noise_entry_point_on_a_run_folder():
    done = run_module("caduceusref.noise", CASES / "resistor_noise")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    thermal = 4 * BOLTZMANN * KELVIN_27C * 10e3
    assert lines[0].startswith("vn_uv = ")
    assert float(lines[0].split(" = ")[1]) == pytest.approx(math.sqrt(thermal * 999.0) * 1e6, rel=1e-6)
    assert lines[1].startswith("contribution r1 ")


def test_noise_entry_point_fails_plainly(noise_copy):
    cut_mid_line(noise_copy / noise.DEVICES_FILE)
    done = run_module("caduceusref.noise", noise_copy)
    assert done.returncode != 0
    assert "vn_uv" not in done.stdout
    assert done.stderr.startswith("error: ") and "cut short" in done.stderr
