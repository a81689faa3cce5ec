import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from caduceusref import mismatch
from caduceusref.mismatch import KitError, NetlistError, Term

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = CASES / "mismatch_kit"
GARBLED = CASES / "mismatch_garbled"
NETLISTS = CASES / "mismatch_netlist"
KIT_FILES = sorted(path.name for path in KIT.iterdir())


@pytest.fixture(scope="module")
def kit():
    return mismatch.read_kit(KIT)


def installed_kit():
    """The kit under $PDK_ROOT; a machine without it fails here, as the design machines all have it."""
    return mismatch.read_kit()


def garbled_kit(tmp_path, case):
    folder = tmp_path / "models"
    shutil.copytree(KIT, folder)
    for path in (GARBLED / case).iterdir():
        shutil.copy(path, folder / path.name)
    return folder


# kit reader

def test_case_figures_are_read_from_the_named_blocks(kit):
    assert kit.npn.area_sigma == 0.2
    assert kit.rppd.sheet_ohm == 200.0
    assert kit.rppd.head_ohm_um == pytest.approx(40.0)
    assert kit.rppd.heads == 2
    assert (kit.rppd.width_bias_um, kit.rppd.model_xw_um) == pytest.approx((0.01, 0.02))


def test_draws_are_scaled_by_their_sigma_and_centre(kit):
    # nsmm_rsh draws gauss(1, 2), nsmm_l draws gauss(0.5, 2): a relative sigma of the nominal
    assert kit.rppd.sheet_sigma_um == pytest.approx(0.02 * 2)
    assert kit.rppd.width_sigma_um15 == pytest.approx(0.02 * 1)
    assert kit.rppd.length_sigma_um15 == pytest.approx(0.01 * 1)


def test_nmos_and_pmos_figures_are_not_swapped(kit):
    assert (kit.nmos.vt_area_v_um, kit.nmos.beta_area_um) == (0.01, 0.008)
    assert (kit.pmos.vt_area_v_um, kit.pmos.beta_area_um) == (0.005, 0.006)
    assert (kit.nmos.width_sigma_um, kit.nmos.length_sigma_um) == pytest.approx((0.004, 0.002))
    assert (kit.pmos.width_sigma_um, kit.pmos.length_sigma_um) == pytest.approx((0.001, 0.005))


def test_process_sigmas_use_the_stat_divisor(kit):
    assert kit.npn.process_is_sigma == pytest.approx(0.1 / 2)
    assert kit.rppd.process_sheet_sigma == pytest.approx(0.04)
    assert (kit.nmos.process_vfb_sigma, kit.pmos.process_mobility_sigma) == (0.006, 0.03)


@pytest.mark.parametrize("case, message", [
    ("area_not_a_number", "'0.2x', not a number"),
    ("area_scaled_by_nx", "'0.2/sqrt(Nx)', not a number"),
    ("no_area", "has no area"),
    ("no_ends", ".subckt npn13G2 has no .ends"),
    ("stat_absolute", "not a relative gauss draw"),
    ("no_smm_l", "parameter smm_l not found"),
    ("sheet_missing", "parameter rsh_rppd not found"),
    ("delvto_by_width", "sg13_hv_nmos threshold draw"),
    ("pmos_figure_missing", "sg13g2_hv_pmos_delvto_mm not found"),
    ("figure_cut", "not name=value"),
])
def test_garbled_kit_file_fails(tmp_path, case, message):
    with pytest.raises(KitError, match=re.escape(message)):
        mismatch.read_kit(garbled_kit(tmp_path, case))


@pytest.mark.parametrize("name", KIT_FILES)
def test_missing_kit_file_fails(tmp_path, name):
    folder = tmp_path / "models"
    shutil.copytree(KIT, folder)
    (folder / name).unlink()
    with pytest.raises(KitError, match=f"{name}: no such file"):
        mismatch.read_kit(folder)


def test_wrong_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KitError, match="no such file"):
        mismatch.read_kit()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        mismatch.read_kit()


def test_installed_kit_figures():
    kit = installed_kit()
    assert kit.npn.area_sigma == 0.1
    assert kit.rppd.sheet_sigma_um == pytest.approx(0.015)
    assert (kit.nmos.vt_area_v_um, kit.pmos.vt_area_v_um) == (0.007, 0.0045)


# device sigmas

def test_npn_sigma_is_per_instance_whatever_the_emitters(kit):
    assert mismatch.npn_is_sigma(kit, 1) == pytest.approx(0.2)
    assert mismatch.npn_is_sigma(kit, 4) == pytest.approx(0.1)


def rppd_by_hand(drawn_width, length):
    """The case kit's rppd sigma for a drawn width and length, worked out by hand."""
    width = drawn_width + 0.01
    sheet = 0.04 / math.sqrt(width * length)
    across = 0.02 / math.sqrt(length) / (width + 0.02)
    along = 0.01 / math.sqrt(width) / length
    body = 200.0 * length / (width + 0.02)
    return math.sqrt(sheet**2 + across**2 + along**2) * body / (body + 2 * 40.0 / drawn_width)


def test_rppd_unit_by_hand(kit):
    assert mismatch.rppd_unit_sigma(kit, 2.0, 8.0) == pytest.approx(rppd_by_hand(2.0, 8.0), rel=1e-12)


def test_rppd_width_and_length_are_not_swapped(kit):
    assert mismatch.rppd_unit_sigma(kit, 8.0, 2.0) == pytest.approx(rppd_by_hand(8.0, 2.0), rel=1e-12)
    assert mismatch.rppd_unit_sigma(kit, 8.0, 2.0) != pytest.approx(mismatch.rppd_unit_sigma(kit, 2.0, 8.0), rel=0.05)


@pytest.mark.parametrize("units, factor", [(4, 2.0), (9, 3.0), (100, 10.0)])
def test_series_units_scale_by_root_n(kit, units, factor):
    one = mismatch.rppd_unit_sigma(kit, 2.0, 5.0)
    assert mismatch.rppd_string_sigma(kit, 2.0, 5.0, units) == pytest.approx(one / factor, rel=1e-12)


@pytest.mark.parametrize("kind, area_constant", [("nmos", 0.01), ("pmos", 0.005)])
def test_pelgrom_four_times_the_area_halves_sigma(kit, kind, area_constant):
    assert mismatch.mos_vt_sigma(kit, kind, 2.0, 2.0) == pytest.approx(area_constant / 2.0)
    assert mismatch.mos_vt_sigma(kit, kind, 4.0, 4.0) == pytest.approx(area_constant / 4.0)
    assert mismatch.mos_vt_sigma(kit, kind, 8.0, 2.0) == pytest.approx(area_constant / 4.0)


def test_fingers_do_not_change_mos_sigma_and_m_does(kit):
    one = mismatch.mos_vt_sigma(kit, "pmos", 80.0, 10.0)
    assert mismatch.mos_vt_sigma(kit, "pmos", 80.0, 10.0, ng=8) == one
    assert mismatch.mos_vt_sigma(kit, "pmos", 80.0, 10.0, m=4) == pytest.approx(one / 2)


def test_current_factor_adds_width_and_length_draws(kit):
    # w 0.5 l 2: mobility 0.008, width 0.004/0.5, length 0.002/2
    assert mismatch.mos_beta_sigma(kit, "nmos", 0.5, 2.0) == pytest.approx(math.sqrt(0.008**2 + 0.008**2 + 0.001**2))
    # pmos swaps the two draws' sizes
    assert mismatch.mos_beta_sigma(kit, "pmos", 0.5, 2.0) == pytest.approx(math.sqrt(0.006**2 + 0.002**2 + 0.0025**2))


def test_mirror_pair_and_load_by_hand(kit):
    w, l, gm_over_i = 100.0, 25.0, 10.0
    vt = 0.01 / 50.0
    beta = math.sqrt((0.008 / 50.0) ** 2 + (0.004 / w) ** 2 + (0.002 / l) ** 2)
    device = math.hypot(beta, gm_over_i * vt)
    assert mismatch.mos_current_sigma(kit, "nmos", w, l, gm_over_i) == pytest.approx(device)
    assert mismatch.mirror_ratio_sigma(kit, "nmos", w, l, gm_over_i) == pytest.approx(device * math.sqrt(2))
    assert mismatch.mirror_ratio_sigma(kit, "nmos", w, l, gm_over_i, output_devices=4) == pytest.approx(device * math.sqrt(1.25))
    assert mismatch.pair_offset_sigma(kit, "nmos", w, l, gm_over_i) == pytest.approx(math.sqrt(2) * math.hypot(vt, beta / 10.0))
    assert mismatch.load_offset_sigma(kit, "nmos", w, l, gm_over_i, 20.0) == pytest.approx(math.sqrt(2) * device / 20.0)


@pytest.mark.parametrize("call", [
    lambda kit: mismatch.mos_vt_sigma(kit, "nokit", 1.0, 1.0),
    lambda kit: mismatch.mos_vt_sigma(kit, "nmos", 0.0, 1.0),
    lambda kit: mismatch.rppd_string_sigma(kit, 2.0, 2.0, 0),
    lambda kit: mismatch.npn_is_sigma(kit, 2.5),
    lambda kit: mismatch.pair_offset_sigma(kit, "pmos", 1.0, 1.0, -5.0),
])
def test_bad_arguments_fail(kit, call):
    with pytest.raises(ValueError):
        call(kit)


# netlists

def test_small_core_units_by_collector_and_name():
    units = mismatch.core_units(NETLISTS / "core_small.spice")
    assert {name: unit.count for name, unit in units.items()} == {
        "q1": 3, "q2": 2, "q3": 5, "r1": 2, "r2": 7, "rc": 3, "rb1": 1, "rb2": 6, "rt1": 2, "rt2": 9}
    assert (units["q1"].nx, units["q2"].nx, units["q3"].nx) == (1, 4, 1)
    assert (units["r2"].w_um, units["r2"].l_um) == pytest.approx((2.0, 3.0))
    assert units["rt2"].l_um == pytest.approx(10.0)


def test_dummy_units_are_left_out():
    small = mismatch.core_units(NETLISTS / "core_small.spice")
    assert mismatch.core_units(NETLISTS / "core_dummies.spice") == small


def test_design_core_units():
    # the counts follow the generated netlist, so they are taken from its instance names here
    text = (ROOT / "circuits" / "bgr_core.spice").read_text()
    units = mismatch.core_units()
    assert {name: unit.count for name, unit in units.items()} == {
        name: len(re.findall(rf"^x{name}_\d+ ", text, re.MULTILINE)) for name in units}
    assert units["q1"].count == units["q2"].count == units["q3"].count
    assert (units["q1"].nx, units["q2"].nx, units["q3"].nx) == (1, 8, 1)


@pytest.mark.parametrize("case, message", [
    ("core_swapped", "xq1_2 sits on the collector of q3"),
    ("core_mixed", "devices of r2 differ"),
    ("core_no_rc", "no device of rc"),
    ("core_unread", "is not read"),
])
def test_garbled_core_fails(case, message):
    with pytest.raises(NetlistError, match=message):
        mismatch.core_units(NETLISTS / f"{case}.spice")


def test_design_sigmas_need_every_gm_over_i(kit):
    given = dict.fromkeys(mismatch.GM_OVER_I_GROUPS, 10.0)
    del given["buffer_load"]
    with pytest.raises(ValueError, match="buffer_load"):
        mismatch.design_sigmas(kit, given)


def test_design_sigmas_read_the_leaves(kit):
    gm_over_i = dict.fromkeys(mismatch.GM_OVER_I_GROUPS, 10.0)
    sigmas = {item.group: item for item in mismatch.design_sigmas(kit, gm_over_i)}
    units = mismatch.core_units()
    assert sigmas["q2"].sigma == pytest.approx(0.2 / math.sqrt(units["q2"].count))
    for name in ("r1", "rt2"):
        unit = units[name]
        assert sigmas[name].sigma == pytest.approx(mismatch.rppd_unit_sigma(kit, unit.w_um, unit.l_um) / math.sqrt(unit.count))
    assert sigmas["rz"].sigma == pytest.approx(mismatch.rppd_unit_sigma(kit, 2.0, 496.0) / math.sqrt(8))
    assert sigmas["loads_mirror"].sigma == pytest.approx(mismatch.mirror_ratio_sigma(kit, "pmos", 100.0, 20.0, 10.0))
    assert sigmas["curv_sink"].sigma == pytest.approx(
        mismatch.mirror_ratio_sigma(kit, "nmos", 80.0, 40.0, 10.0, output_devices=4))
    assert sigmas["buffer_pair"].sigma == pytest.approx(mismatch.pair_offset_sigma(kit, "pmos", 80.0, 10.0, 10.0))
    assert sigmas["buffer_load"].sigma == pytest.approx(mismatch.load_offset_sigma(kit, "nmos", 20.0, 20.0, 10.0, 10.0))


# budget

def test_root_sum_of_squares_of_known_parts():
    budget = mismatch.combine([Term("a", "core", 0.01, 0.3), Term("b", "core", 0.002, -2.0), ("c", "buffer", 1e-3, 12.0)])
    assert budget.sigma_v == pytest.approx(math.sqrt(0.003**2 + 0.004**2 + 0.012**2))
    blocks = {item.block: item for item in budget.blocks}
    assert blocks["core"].sigma_v == pytest.approx(0.005)
    assert blocks["core"].share == pytest.approx(25 / 169)
    assert blocks["buffer"].share == pytest.approx(144 / 169)


@pytest.mark.parametrize("order", [1, -1])
def test_contributions_sorted_largest_first_in_either_order(order):
    terms = [Term("small", "x", 1e-3, 1.0), Term("large", "y", 3e-3, 1.0), Term("middle", "z", 2e-3, -1.0)][::order]
    budget = mismatch.combine(terms)
    assert [item.group for item in budget.groups] == ["large", "middle", "small"]
    assert [item.block for item in budget.blocks] == ["y", "z", "x"]
    assert [item.sigma_v for item in budget.groups] == pytest.approx([3e-3, 2e-3, 1e-3])


@pytest.mark.parametrize("terms", [
    [],
    [Term("a", "x", 1e-3, 1.0), Term("a", "y", 1e-3, 1.0)],
    [Term("a", "x", -1e-3, 1.0)],
    [Term("a", "x", 1e-3, math.nan)],
])
def test_bad_terms_fail(terms):
    with pytest.raises(ValueError):
        mismatch.combine(terms)


def test_join_needs_the_same_groups():
    sigmas = [mismatch.GroupSigma("q1", "core bipolars", "relative IS", 0.0125)]
    assert mismatch.join(sigmas, {"q1": -0.25}) == [Term("q1", "core bipolars", 0.0125, -0.25)]
    with pytest.raises(ValueError, match="q1"):
        mismatch.join(sigmas, {"q2": 0.1})


def test_draws_come_from_a_fixed_seed_at_each_sigma():
    sigmas = [mismatch.GroupSigma("a", "block", "relative R", 0.01), mismatch.GroupSigma("b", "block", "offset V", 2e-3)]
    first, again = mismatch.draws(sigmas, 4000, 7), mismatch.draws(sigmas, 4000, 7)
    assert first == again and first != mismatch.draws(sigmas, 4000, 8)
    assert set(first[0]) == {"a", "b"}
    assert np.std([draw["a"] for draw in first]) == pytest.approx(0.01, rel=0.05)
    assert np.std([draw["b"] for draw in first]) == pytest.approx(2e-3, rel=0.05)
    # a group added after the others leaves their draws as they were
    longer = mismatch.draws(sigmas + [mismatch.GroupSigma("c", "block", "offset V", 1.0)], 4000, 7)
    assert [draw["a"] for draw in longer] == [draw["a"] for draw in first]


def test_draws_refuse_a_bad_count_or_sigma():
    sigmas = [mismatch.GroupSigma("a", "block", "relative R", 0.01)]
    with pytest.raises(ValueError):
        mismatch.draws(sigmas, 0, 1)
    with pytest.raises(ValueError):
        mismatch.draws(sigmas + sigmas, 10, 1)
    with pytest.raises(ValueError):
        mismatch.draws([mismatch.GroupSigma("a", "block", "relative R", float("nan"))], 10, 1)
