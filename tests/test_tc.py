import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from caduceusref import spiceio, tc
from caduceusref.spiceio import SpiceDataError

ROOT = Path(__file__).resolve().parents[1]
SWEEP = np.arange(-20.0, 85.0 + 1, 5.0)


def line(ppm_per_c, temperature=SWEEP, nominal=1.024):
    return nominal * (1 + ppm_per_c * 1e-6 * (temperature - 27.0))


def write_sweep(folder, temperature, vref):
    path = Path(folder) / tc.FILE_NAME
    spiceio.write_table(path, [tc.SCALE, "v(vref)"], [temperature, vref])
    return path


# known answers

def test_rising_line_gives_its_slope():
    result = tc.box_tc(SWEEP, line(20.0))
    assert result.tc_ppm == pytest.approx(20.0, rel=1e-6)
    assert result.vref_27c_v == pytest.approx(1.024, rel=1e-9)
    assert (result.t_vmax_c, result.t_vmin_c) == (85.0, -20.0)


def test_falling_line_gives_its_slope_with_the_extremes_swapped():
    result = tc.box_tc(SWEEP, line(-20.0))
    assert result.tc_ppm == pytest.approx(20.0, rel=1e-6)
    assert (result.t_vmax_c, result.t_vmin_c) == (-20.0, 85.0)


def test_parabola_with_its_vertex_inside():
    curvature = 1e-6
    vref = 1.024 - curvature * (SWEEP - 30.0) ** 2
    nominal = 1.024 - curvature * 25.0 * 3.0 / 5.0
    expected = curvature * 55.0**2 / (nominal * 105.0) * 1e6

    result = tc.box_tc(SWEEP, vref)
    assert result.tc_ppm == pytest.approx(expected, rel=1e-9)
    assert result.vref_27c_v == pytest.approx(nominal, rel=1e-12)
    assert (result.t_vmax_c, result.t_vmin_c) == (30.0, 85.0)


@pytest.mark.parametrize("vertex, hot_end", [(40.0, -20.0), (10.0, 85.0)])
def test_maximum_at_either_end(vertex, hot_end):
    curvature = 2e-6
    vref = 1.024 + curvature * (SWEEP - vertex) ** 2
    spread = curvature * max(vertex + 20.0, 85.0 - vertex) ** 2
    nominal = np.interp(27.0, SWEEP, vref)

    result = tc.box_tc(SWEEP, vref)
    assert result.tc_ppm == pytest.approx(spread / (nominal * 105.0) * 1e6, rel=1e-9)
    assert (result.t_vmax_c, result.t_vmin_c) == (hot_end, vertex)


def test_sweep_written_from_hot_to_cold_is_accepted_with_the_same_answer():
    vref = 1.024 - 1e-6 * (SWEEP - 30.0) ** 2 + 3e-6 * SWEEP
    forward = tc.box_tc(SWEEP, vref)
    backward = tc.box_tc(SWEEP[::-1], vref[::-1])
    assert backward == forward


def test_wider_sweep_uses_its_own_span():
    temperature = np.arange(-40.0, 125.0 + 1, 5.0)
    result = tc.box_tc(temperature, line(20.0, temperature))
    assert result.tc_ppm == pytest.approx(20.0, rel=1e-6)


# refusals

@pytest.mark.parametrize("temperature", [
    np.arange(-15.0, 85.0 + 1, 5.0),
    np.arange(-20.0, 80.0 + 1, 5.0),
])
def test_sweep_short_of_the_range_fails(temperature):
    with pytest.raises(SpiceDataError, match="must reach"):
        tc.box_tc(temperature, line(20.0, temperature))


def test_too_few_points_fail():
    temperature = np.array([-20.0, 85.0])
    with pytest.raises(SpiceDataError, match="fewer than 3"):
        tc.box_tc(temperature, line(20.0, temperature))


@pytest.mark.parametrize("temperature", [
    np.array([-20.0, 30.0, 27.0, 85.0]),
    np.array([-20.0, 27.0, 27.0, 85.0]),
])
def test_non_monotonic_temperatures_fail(temperature):
    with pytest.raises(SpiceDataError, match="monotonic"):
        tc.box_tc(temperature, line(20.0, temperature))


def test_nan_fails():
    vref = line(20.0)
    vref[4] = np.nan
    with pytest.raises(SpiceDataError, match="NaN"):
        tc.box_tc(SWEEP, vref)


# files and the entry point

def test_file_round_trip(tmp_path):
    path = write_sweep(tmp_path, SWEEP, line(20.0))
    assert tc.box_tc(*tc.read_sweep(path)).tc_ppm == pytest.approx(20.0, rel=1e-5)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" temp-sweep      v(vref)\n-2.0e+01  1.0 \n 2.7e+01  1.024 9.9 \n 8.5e+01  1.03 \n", "fields"),
    (" temp-sweep      v(vref)\n-2.0e+01  1.0 \n 2.7e+01  1.0two4 \n 8.5e+01  1.03 \n", "not a number"),
    (" temp-sweep      v(vref)\n-2.0e+01  1.0 \n 2.7e+01  nan \n 8.5e+01  1.03 \n", "NaN"),
    ("-2.0e+01  1.0 \n 2.7e+01  1.024 \n 8.5e+01  1.03 \n", "vector names"),
    (" v-sweep      v(vref)\n-2.0e+01  1.0 \n 2.7e+01  1.024 \n 8.5e+01  1.03 \n", "scale"),
])
def test_bad_file_fails(tmp_path, text, message):
    path = tmp_path / tc.FILE_NAME
    path.write_text(text)
    with pytest.raises(SpiceDataError, match=message):
        tc.read_sweep(path)


def run_module(folder, *arguments):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "caduceusref.tc", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_entry_point_prints_only_its_figures(tmp_path):
    write_sweep(tmp_path, SWEEP, line(-20.0))
    done = run_module(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == ["tc_ppm", "vref_27c_v", "t_vmax_c", "t_vmin_c"]
    assert float(figures["tc_ppm"]) == pytest.approx(20.0, rel=1e-5)
    assert float(figures["t_vmax_c"]) == -20.0


def test_entry_point_fails_plainly_on_a_missing_file(tmp_path):
    done = run_module(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "neither tc_sweep.txt nor both legs" in done.stderr


def test_two_legs_from_inside_the_range_join_into_one_rising_sweep():
    cold = np.arange(25.0, -20.0 - 1e-9, -5.0)
    hot = np.arange(25.0, 85.0 + 1e-9, 5.0)

    def line(temperature):
        return 1.024 * (1 + 20e-6 * (temperature - 27.0))

    legs = [(cold, line(cold)), (hot, line(hot))]
    for order in (legs, legs[::-1]):
        temperature, vref = tc.join_legs(order)
        assert np.all(np.diff(temperature) > 0)
        assert temperature[0] == -20.0 and temperature[-1] == 85.0
        assert np.count_nonzero(temperature == 25.0) == 1
        assert tc.box_tc(temperature, vref).tc_ppm == pytest.approx(20.0, rel=1e-3)


def test_legs_that_disagree_at_their_shared_start_fail():
    cold = np.arange(25.0, -20.0 - 1e-9, -5.0)
    hot = np.arange(25.0, 85.0 + 1e-9, 5.0)
    with pytest.raises(SpiceDataError):
        tc.join_legs([(cold, np.full(cold.size, 1.024)), (hot, np.full(hot.size, 1.025))])


def test_a_missing_leg_fails(tmp_path):
    (tmp_path / "tc_sweep_hot.txt").write_text("temp-sweep v(vref)\n25 1.024\n85 1.024\n")
    with pytest.raises(SpiceDataError):
        tc.read_legs(tmp_path)
