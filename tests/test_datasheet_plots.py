import sys
from pathlib import Path

import numpy as np
import pytest

from caduceusref.spiceio import SpiceDataError, write_table

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402

TEMPERATURES = np.arange(-20.0, 86.0, 5.0)
FREQUENCIES = np.logspace(-1, 5, 61)


def model_runs(folder):
    """Synthetic tables in the model bench's layout, a parabola a corner and a flicker-and-white density."""
    for corner, tilt in (("tt", 0.0), ("slow_cold", 2e-5), ("fast_hot", -2e-5)):
        (folder / corner).mkdir(parents=True)
        transistors = 1.022 - 5e-7 * (TEMPERATURES - 30) ** 2 + tilt * (TEMPERATURES - 27)
        write_table(folder / corner / "model_vref.txt", ["temp", "vref_model", "vref_transistors"],
                    [TEMPERATURES, transistors + 2e-4, transistors])
    write_table(folder / "tt" / "model_noise.txt", ["frequency", "density_model", "density_model_2v048"],
                [FREQUENCIES, 170e-9 * np.sqrt(1 + 400 / FREQUENCIES), 340e-9 * np.sqrt(1 + 400 / FREQUENCIES)])
    return folder


def test_model_tables_draw_small_figures(tmp_path):
    folder = model_runs(tmp_path / "model")
    tables = datasheet_plots.model_vref_tables(folder)
    assert sorted(tables) == sorted(datasheet_plots.CORNERS)
    assert datasheet_plots.model_noise_table(folder).shape == (len(FREQUENCIES), 3)

    datasheet_plots.draw_vref_temperature(tables, tmp_path, "synthetic tables")
    picture = tmp_path / "vref_vs_temperature.png"
    assert 0 < picture.stat().st_size < datasheet_plots.SIZE_LIMIT_BYTES


def test_decreasing_temperatures_are_turned_round(tmp_path):
    folder = model_runs(tmp_path / "model")
    path = folder / "tt" / "model_vref.txt"
    write_table(path, ["temp", "vref_model", "vref_transistors"], [TEMPERATURES[::-1], np.full(TEMPERATURES.size, 1.02), np.full(TEMPERATURES.size, 1.021)])
    assert datasheet_plots.model_vref_tables(folder)["tt"][0, 0] == -20


def test_missing_corner_is_refused(tmp_path):
    folder = model_runs(tmp_path / "model")
    (folder / "slow_cold" / "model_vref.txt").unlink()
    with pytest.raises(SpiceDataError, match="no such file"):
        datasheet_plots.model_vref_tables(folder)


def test_wrong_header_is_refused(tmp_path):
    folder = model_runs(tmp_path / "model")
    path = folder / "fast_hot" / "model_vref.txt"
    path.write_text(path.read_text().replace("vref_transistors", "vref_schematic", 1))
    with pytest.raises(SpiceDataError, match="header"):
        datasheet_plots.model_vref_tables(folder)


def test_cut_table_is_refused(tmp_path):
    folder = model_runs(tmp_path / "model")
    path = folder / "tt" / "model_noise.txt"
    path.write_text(path.read_text()[:210])
    with pytest.raises(SpiceDataError, match="cut short"):
        datasheet_plots.model_noise_table(folder)


def test_density_in_nanovolts_is_refused(tmp_path):
    folder = model_runs(tmp_path / "model")
    write_table(folder / "tt" / "model_noise.txt", ["frequency", "density_model", "density_model_2v048"],
                [FREQUENCIES, np.full(FREQUENCIES.size, 170.0), np.full(FREQUENCIES.size, 340.0)])
    with pytest.raises(SpiceDataError, match="density outside"):
        datasheet_plots.model_noise_table(folder)


def test_vref_in_millivolts_is_refused(tmp_path):
    folder = model_runs(tmp_path / "model")
    write_table(folder / "tt" / "model_vref.txt", ["temp", "vref_model", "vref_transistors"],
                [TEMPERATURES, np.full(TEMPERATURES.size, 1022.0), np.full(TEMPERATURES.size, 1022.0)])
    with pytest.raises(SpiceDataError, match="VREF outside"):
        datasheet_plots.model_vref_tables(folder)


def test_repeated_temperature_is_refused(tmp_path):
    folder = model_runs(tmp_path / "model")
    temperatures = TEMPERATURES.copy()
    temperatures[3] = temperatures[2]
    write_table(folder / "tt" / "model_vref.txt", ["temp", "vref_model", "vref_transistors"],
                [temperatures, np.full(temperatures.size, 1.02), np.full(temperatures.size, 1.02)])
    with pytest.raises(SpiceDataError, match="monotonic"):
        datasheet_plots.model_vref_tables(folder)


def margin_tables(build):
    """Synthetic pm_curve.txt tables of every bufpm_cload run, falling 15 deg a decade from a corner's own start."""
    capacitance = np.array([datasheet_plots.si_value(name) for name in datasheet_plots.CLOADS])
    for variant in datasheet_plots.SERIES_OHM:
        for corner, start in (("tt", 75.0), ("slow_cold", 70.0), ("fast_hot", 78.0)):
            for level in (0, 1):
                folder = build / "bufpm_cload" / f"{corner}_range_{level}{'_' + variant if variant else ''}"
                folder.mkdir(parents=True)
                margin = start - 15 * np.log10(capacitance / capacitance[0])
                write_table(folder / "pm_curve.txt", ["cload", "pm_deg", "crossover_hz"], [capacitance, margin, np.full(capacitance.size, 150e3)])


def test_margin_tables_draw_a_small_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet_plots.datasheet_runs, "BUILD", tmp_path / "build")
    margin_tables(tmp_path / "build")
    curves = datasheet_plots.margin_curves()
    assert len(curves) == 2 * 3 * len(datasheet_plots.SERIES_OHM)
    assert curves["", "slow_cold", 1][-1, 1] == pytest.approx(25.0)
    datasheet_plots.draw_margin(curves, tmp_path)
    assert 0 < (tmp_path / "buffer_pm_vs_cload.png").stat().st_size < datasheet_plots.SIZE_LIMIT_BYTES


def test_margin_table_short_of_10_nf_or_in_radians_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet_plots.datasheet_runs, "BUILD", tmp_path / "build")
    margin_tables(tmp_path / "build")
    path = tmp_path / "build" / "bufpm_cload" / "fast_hot_range_0" / "pm_curve.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(SpiceDataError, match="ends at"):
        datasheet_plots.margin_curves()

    capacitance = np.array([datasheet_plots.si_value(name) for name in datasheet_plots.CLOADS])
    write_table(path, ["cload", "pm_deg", "crossover_hz"], [capacitance, np.full(capacitance.size, 1.2) * 1e3, np.full(capacitance.size, 150e3)])
    with pytest.raises(SpiceDataError, match="margin outside"):
        datasheet_plots.margin_curves()
    path.unlink()
    with pytest.raises(SpiceDataError, match="no such file"):
        datasheet_plots.margin_curves()
