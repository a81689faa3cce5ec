import math
import sys
from pathlib import Path

import numpy as np
import pytest

from caduceusref.spiceio import SpiceDataError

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
