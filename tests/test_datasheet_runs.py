import math
import sys
from pathlib import Path

import numpy as np
import pytest

from caduceusref.spiceio import SpiceDataError, write_table

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_runs  # noqa: E402

TAU_S = 2e-6


def step(time_s, start_s, before, after):
    """A first-order step from before to after at start_s."""
    return np.where(time_s < start_s, before, after + (before - after) * np.exp(-(time_s - start_s) / TAU_S))


def test_first_order_step_settles_at_its_known_time():
    time_s = np.linspace(0, 100e-6, 20001)
    vref = step(time_s, 20e-6, 1.024, 2.048)
    before, final, peak, settle = datasheet_runs.edge_response(time_s, vref, 20e-6, 100e-6)
    assert before == pytest.approx(1.024)
    assert final == pytest.approx(2.048, rel=1e-9)
    assert peak == pytest.approx(1.024, rel=1e-6)
    # exp(-t/tau) * 1.024 V falls to 0.1 % of 2.048 V
    assert settle == pytest.approx(TAU_S * math.log(1.024 / (1e-3 * 2.048)), rel=1e-3)


def test_signal_inside_the_band_settles_at_once():
    time_s = np.linspace(0, 10e-6, 101)
    vref = np.full(time_s.size, 1.024) + 1e-4 * np.sin(time_s * 1e6)
    assert datasheet_runs.settle_time(time_s, vref, 0, 10e-6, 1.024) == 0.0


def test_signal_still_moving_is_refused():
    time_s = np.linspace(0, 100e-6, 2001)
    vref = 1.024 + 0.1 * time_s / 100e-6
    with pytest.raises(SpiceDataError, match="still moves"):
        datasheet_runs.settled_value(time_s, vref, 100e-6)


def test_signal_outside_the_band_at_the_end_is_refused():
    time_s = np.linspace(0, 10e-6, 101)
    vref = np.full(time_s.size, 1.1)
    with pytest.raises(SpiceDataError, match="outside the band"):
        datasheet_runs.settle_time(time_s, vref, 0, 10e-6, 1.024)


def test_run_names_are_unique_and_name_their_folders():
    runs = datasheet_runs.plan()
    assert len({item.name for item in runs}) == len(runs)
    assert all(item.name == f"{item.deck}_{item.folder.name}" for item in runs)
    assert all(item.deck_path.is_file() for item in runs)


def test_deck_gets_the_corner_and_absolute_includes():
    item = next(item for item in datasheet_runs.plan() if item.name == "load_step_slow_cold_range_1")
    text = datasheet_runs.deck_text(item)
    lines = text.splitlines()
    assert lines[0].startswith("caduceusref datasheet:")
    assert ".temp -20" in lines and ".param vdd=2.7" in lines and ".param range=1" in lines
    assert f".include {ROOT}/circuits/caduceusref.spice" in lines


# buffer phase margin against the load capacitor

def two_pole_loop(frequency, gain, first_hz, second_hz):
    s = 2j * np.pi * frequency
    loop = gain / ((1 + s / (2 * np.pi * first_hz)) * (1 + s / (2 * np.pi * second_hz)))
    return 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def test_two_pole_loop_gives_its_known_margin():
    # 1e5 with poles at 1 Hz and 100 kHz crosses near 78.6 kHz, where the second pole takes 38.2 deg
    frequency = np.logspace(0, 8, 321)
    gain_db, phase_deg = two_pole_loop(frequency, 1e5, 1.0, 100e3)
    margin, crossover = datasheet_runs.phase_margin(frequency, gain_db, phase_deg)
    second = np.degrees(np.arctan(crossover / 100e3))
    assert crossover == pytest.approx(78.6e3, rel=0.01)
    assert margin == pytest.approx(90 - second, abs=0.2)
    assert margin == pytest.approx(51.8, abs=0.3)


def test_margin_falls_as_the_second_pole_comes_down():
    frequency = np.logspace(0, 8, 321)
    wide = datasheet_runs.phase_margin(frequency, *two_pole_loop(frequency, 1e5, 1.0, 400e3))[0]
    narrow = datasheet_runs.phase_margin(frequency, *two_pole_loop(frequency, 1e5, 1.0, 25e3))[0]
    assert wide == pytest.approx(76.3, abs=0.3) and narrow == pytest.approx(28.0, abs=0.3)


def test_loop_without_a_crossover_is_refused():
    frequency = np.logspace(0, 3, 31)
    gain_db, phase_deg = two_pole_loop(frequency, 1e5, 1.0, 100e3)
    with pytest.raises(SpiceDataError, match="stays above 0 dB"):
        datasheet_runs.phase_margin(frequency, gain_db, phase_deg)
    with pytest.raises(SpiceDataError, match="not above 0 dB"):
        datasheet_runs.phase_margin(frequency, gain_db - 200, phase_deg)


def test_capacitance_at_the_floor_in_either_order():
    # 75 deg at 10 pF, falling 15 deg a decade, reaches 45 deg at 1 nF
    capacitance = np.array([10e-12, 100e-12, 330e-12, 3.3e-9, 10e-9])
    margin = 75 - 15 * np.log10(capacitance / 10e-12)
    assert datasheet_runs.capacitance_at_margin(capacitance, margin) == pytest.approx(1e-9, rel=1e-6)
    assert datasheet_runs.capacitance_at_margin(capacitance[::-1], margin[::-1]) == pytest.approx(1e-9, rel=1e-6)


def test_margin_above_the_floor_everywhere_gives_none_and_below_at_the_start_is_refused():
    capacitance = np.array([10e-12, 100e-12, 1e-9])
    assert datasheet_runs.capacitance_at_margin(capacitance, np.array([80.0, 70.0, 60.0])) is None
    with pytest.raises(SpiceDataError, match="already"):
        datasheet_runs.capacitance_at_margin(capacitance, np.array([40.0, 30.0, 20.0]))


def test_capacitor_names():
    assert datasheet_runs.si_value("2.2n") == pytest.approx(2.2e-9)
    assert datasheet_runs.si_value("10p") == pytest.approx(10e-12)
    with pytest.raises(SpiceDataError):
        datasheet_runs.si_value("10 pF")


def test_deck_sweeps_the_capacitors_that_the_script_reads():
    deck = (ROOT / "benches" / "datasheet" / "bufpm_cload.sp").read_text()
    sweep = next(line for line in deck.splitlines() if line.startswith("foreach capacitance"))
    assert sweep.split()[2:] == datasheet_runs.CLOADS


def loop_tables(folder, second_hz):
    frequency = np.logspace(0, 8, 321)
    for name in datasheet_runs.CLOADS:
        shifted = second_hz / (datasheet_runs.si_value(name) / 10e-12)
        write_table(folder / f"loop_gain_{name}.txt", ["frequency", "loop_db", "loop_phase"], [frequency, *two_pole_loop(frequency, 1e5, 1.0, shifted)])


def test_measured_curve_and_garbled_table(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet_runs, "BUILD", tmp_path)
    item = datasheet_runs.Run("bufpm_cload", "tt", 0, (("riso", 1e-3),))
    item.folder.mkdir(parents=True)
    loop_tables(item.folder, 4e6)
    figures = datasheet_runs.measure_bufpm_cload(item, "vref_op_v = 1.02188\n")
    assert figures["pm"][0] > 85 and figures["pm"] == sorted(figures["pm"], reverse=True)
    # 45 deg where the second pole sits at the crossover, 1e5 / sqrt(2) Hz, which 4 MHz at 10 pF reaches at 566 pF
    assert figures["floor_at"] == pytest.approx(10e-12 * 4e6 * math.sqrt(2) / 1e5, rel=0.03)
    assert (item.folder / "pm_curve.txt").is_file()

    path = item.folder / "loop_gain_1n.txt"
    path.write_text(path.read_text().replace("e+00", "e+0x", 1))
    with pytest.raises(SpiceDataError, match="not a number"):
        datasheet_runs.measure_bufpm_cload(item, "vref_op_v = 1.02188\n")
    path.unlink()
    with pytest.raises(SpiceDataError, match="no such file"):
        datasheet_runs.measure_bufpm_cload(item, "vref_op_v = 1.02188\n")


# range input

def test_switching_time_and_added_current_of_a_ramp():
    # RANGE rises at 3.3 V/ms from 0, the decoder switches at 1.765 V, that is at 534.8 us
    time_s = np.linspace(0, 1.2e-3, 6001)
    decoded = np.where(time_s > 534.8e-6, 3.3, 0.0)
    switch_s = datasheet_runs.switching_time(time_s, decoded, 1.65)
    assert switch_s == pytest.approx(534.8e-6, abs=0.3e-6)

    # a bump of 0.8 uA before the switch counts against the low rail, and one of 0.5 uA after it against the high rail
    low, high = 112e-6, 114e-6
    current = np.where(time_s > switch_s, high, low) + 0.8e-6 * np.exp(-((time_s - 500e-6) / 10e-6) ** 2)
    assert datasheet_runs.added_current(time_s, current, 0, switch_s, 1.2e-3, low, high) == pytest.approx(0.8e-6, rel=0.01)
    current = np.where(time_s > switch_s, high, low) + 0.5e-6 * np.exp(-((time_s - 700e-6) / 10e-6) ** 2)
    assert datasheet_runs.added_current(time_s, current, 0, switch_s, 1.2e-3, low, high) == pytest.approx(0.5e-6, rel=0.01)
    # taken against the wrong rails, the step itself would read as 2 uA
    assert datasheet_runs.added_current(time_s, current, 0, switch_s, 1.2e-3, low, low) == pytest.approx(2.5e-6, rel=0.01)


def test_switching_transient_is_left_out():
    time_s = np.linspace(0, 1.2e-3, 6001)
    switch_s = 534.8e-6
    current = np.where(time_s > switch_s, 114e-6, 112e-6) + np.where((time_s > switch_s - 2e-6) & (time_s < switch_s + 20e-6), 160e-6, 0.0)
    assert datasheet_runs.added_current(time_s, current, 0, switch_s, 1.2e-3, 112e-6, 114e-6) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(SpiceDataError, match="fewer than 3 points"):
        datasheet_runs.added_current(time_s, current, 0, switch_s, switch_s + 30e-6, 112e-6, 114e-6)


def test_decoder_that_switches_more_than_once_is_refused():
    time_s = np.linspace(0, 1e-3, 1001)
    decoded = np.where((time_s > 400e-6) & (time_s < 410e-6) | (time_s > 600e-6), 3.3, 0.0)
    with pytest.raises(SpiceDataError, match="3 times"):
        datasheet_runs.switching_time(time_s, decoded, 1.65)
    with pytest.raises(SpiceDataError, match="0 times"):
        datasheet_runs.switching_time(time_s, np.zeros_like(time_s), 1.65)


def range_input_table(folder, rise_v=1.765, fall_v=1.315, bump=0.9e-6):
    """A synthetic run of the range input deck at tt: RANGE ramps, range_on switches with hysteresis, VREF follows."""
    times = dict(datasheet_runs.RANGE_RAMP)
    time_s = np.arange(0, times["t_stop"] + 1e-7, 1e-6)
    up = np.clip((time_s - times["t_up"]) / times["t_ramp"], 0, 1)
    down = np.clip((time_s - times["t_down"]) / times["t_ramp"], 0, 1)
    level = 3.3 * (up - down)
    high = ((time_s < times["t_down"]) & (level > rise_v)) | ((time_s >= times["t_down"]) & (level > fall_v))
    decoded = np.where(high, 3.3, 0.0)
    vref = np.where(high, 2.048, 1.024)
    current = np.where(high, 114e-6, 112e-6) + bump * np.exp(-((level - 1.6) / 0.05) ** 2)
    write_table(folder / "range_input.txt", ["time", "i(vsupply)", "v(vref)", "v(range)", "v(xdut.xbuffer.range_on)"],
                [time_s, -current, vref, level, decoded])


def test_range_input_run_and_garbled_table(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet_runs, "BUILD", tmp_path)
    item = next(item for item in datasheet_runs.plan() if item.name == "range_input_tt")
    item.folder.mkdir(parents=True)
    range_input_table(item.folder)
    figures = datasheet_runs.measure_range_input(item, "")
    assert figures["rise"] == pytest.approx(1.765, abs=0.005) and figures["fall"] == pytest.approx(1.315, abs=0.005)
    assert max(figures["rise_added"], figures["fall_added"]) == pytest.approx(0.9e-6, rel=0.02)
    assert figures["rails"] == pytest.approx((112e-6, 114e-6))

    range_input_table(item.folder, rise_v=1.315, fall_v=1.765)
    with pytest.raises(SpiceDataError, match="not above"):
        datasheet_runs.measure_range_input(item, "")

    path = item.folder / "range_input.txt"
    path.write_text(path.read_text()[:-40])
    with pytest.raises(SpiceDataError, match="cut short"):
        datasheet_runs.measure_range_input(item, "")
