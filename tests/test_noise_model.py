import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from caduceusref import model, noise_model
from caduceusref.spiceio import SpiceDataError

ROOT = Path(__file__).resolve().parents[1]
BLOCKS_CASE = ROOT / "tests" / "cases" / "noise_model_blocks"
GRID = np.logspace(-1, 5, 61)

# thermal density of 1 ohm at 27 C, in V/sqrt(Hz)
UNIT_DENSITY = math.sqrt(4 * 1.380649e-23 * 300.15)

# the case's transfers, and the ohms of each block's resistor times its transfer squared
CASE_TRANSFERS = {"core": 1.0, "tap": 0.5, "slope": 0.5, "loads": -3.0, "amp": 2.0, "amp_current": 0.5, "curv": 1 / 3,
                  "buffer": 1.0}
CASE_POWER_OHMS = {"core": 10e3, "tap": 10e3, "slope": 10e3, "loads": 9e3, "amp": 10e3, "amp_current": 1e3, "curv": 10e3,
                   "buffer": 40e3}
CASE_FILES = sorted(noise_model.block_files(0).values()) + [noise_model.WHOLE_NOISE.format(0)]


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


def test_grid_short_of_the_band_fails():
    frequency = np.logspace(0, 5, 51)
    with pytest.raises(SpiceDataError, match="does not cover"):
        noise_model.peak_to_peak_uv(frequency, np.full(frequency.size, 1e-7))


# composition

def test_blocks_add_in_power_with_their_transfers():
    densities = {"a": np.full(3, 30e-9), "b": np.full(3, 20e-9)}
    density, parts = noise_model.compose(densities, {"a": 2.0, "b": -4.0})
    assert density == pytest.approx(np.full(3, 100e-9), rel=1e-12)
    assert parts["a"] == pytest.approx(np.full(3, 60e-9)) and parts["b"] == pytest.approx(np.full(3, 80e-9))


def test_shares_of_known_parts():
    parts = {"a": np.full(GRID.size, 60e-9), "b": np.full(GRID.size, 80e-9)}
    assert noise_model.shares(GRID, parts) == pytest.approx({"a": 0.36, "b": 0.64}, rel=1e-9)


@pytest.mark.parametrize("which", ["a", "b"])
def test_negative_or_nan_density_fails(which):
    densities = {"a": np.full(4, 1e-8), "b": np.full(4, 1e-8)}
    densities[which][2] = -1.0 if which == "a" else np.nan
    with pytest.raises(SpiceDataError, match=f"block {which} holds a negative, NaN"):
        noise_model.compose(densities, {"a": 1.0, "b": 1.0})


def test_densities_of_different_lengths_fail():
    with pytest.raises(SpiceDataError, match="one length"):
        noise_model.compose({"a": np.ones(4), "b": np.ones(3)}, {"a": 1.0, "b": 1.0})


def test_a_block_without_its_transfer_fails():
    with pytest.raises(SpiceDataError, match="against transfers"):
        noise_model.compose({"a": np.ones(4), "b": np.ones(4)}, {"a": 1.0})


# block outputs written by ngspice

def test_known_blocks_give_the_hand_composed_density():
    frequency, result = noise_model.read_range(BLOCKS_CASE, 0, CASE_TRANSFERS)
    expected = UNIT_DENSITY * math.sqrt(100e3)
    assert frequency[0] == pytest.approx(0.1) and frequency[-1] == pytest.approx(1e5)
    assert result.density == pytest.approx(np.full(frequency.size, expected), rel=1e-6)
    assert result.rms_uv == pytest.approx(1e6 * expected * math.sqrt(999.0), rel=1e-5)
    assert result.peak_to_peak_uv == pytest.approx(6.6e6 * expected * math.sqrt(9.9), rel=1e-5)
    assert result.transistor_rms_uv == pytest.approx(1.1 * result.rms_uv, rel=1e-5)
    assert result.shares == pytest.approx({block: ohms / 100e3 for block, ohms in CASE_POWER_OHMS.items()}, rel=1e-6)


@pytest.mark.parametrize("block", ["tap", "loads", "buffer"])
def test_a_transfer_twice_too_large_is_caught(block):
    transfer = dict(CASE_TRANSFERS, **{block: 2 * CASE_TRANSFERS[block]})
    _, result = noise_model.read_range(BLOCKS_CASE, 0, transfer)
    expected = UNIT_DENSITY * math.sqrt(100e3 + 3 * CASE_POWER_OHMS[block])
    assert result.density[0] == pytest.approx(expected, rel=1e-6)
    assert result.density[0] > 1.04 * UNIT_DENSITY * math.sqrt(100e3)


@pytest.mark.parametrize("name", CASE_FILES)
def test_missing_block_output_fails(tmp_path, name):
    folder = case_copy(tmp_path)
    (folder / name).unlink()
    with pytest.raises(SpiceDataError, match="no such file"):
        noise_model.read_range(folder, 0, CASE_TRANSFERS)


@pytest.mark.parametrize("name", CASE_FILES)
def test_garbled_block_output_fails(tmp_path, name):
    folder = case_copy(tmp_path)
    path = folder / name
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-0", "e-O")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpiceDataError, match="line 6: .* is not a number"):
        noise_model.read_range(folder, 0, CASE_TRANSFERS)


def test_cut_block_output_fails(tmp_path):
    folder = case_copy(tmp_path)
    path = folder / noise_model.BLOCK_NOISE.format("loads")
    text = path.read_text()
    path.write_text(text[:len(text) // 2 - 7])
    with pytest.raises(SpiceDataError, match="incomplete"):
        noise_model.read_range(folder, 0, CASE_TRANSFERS)


def test_block_output_of_another_vector_fails(tmp_path):
    folder = case_copy(tmp_path)
    path = folder / noise_model.BLOCK_NOISE.format("core")
    path.write_text(path.read_text().replace("onoise_spectrum", "inoise_spectrum", 1))
    with pytest.raises(SpiceDataError, match="not onoise_spectrum"):
        noise_model.read_range(folder, 0, CASE_TRANSFERS)


def test_block_on_another_grid_fails(tmp_path):
    folder = case_copy(tmp_path)
    path = folder / noise_model.BLOCK_NOISE.format("curv")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:30] + lines[31:]) + "\n")
    with pytest.raises(SpiceDataError, match="frequency grid"):
        noise_model.read_range(folder, 0, CASE_TRANSFERS)


# transfers from the model

IS0 = 1e-18
UNITS = 4
R1 = 50e3
R2 = 5 * R1
CURRENTS = 10.0 ** np.linspace(-9, -5, 41)


def ideal_unit(area=1.0):
    vt = model.thermal_voltage(27.0)
    return model.Unit(CURRENTS, vt * np.log(CURRENTS / (area * IS0)), CURRENTS / 1e9)


def ideal_point(**changes):
    """Ideal units, no divider, a tap of 0.9 and a curvature branch too weak to matter."""
    values = dict(
        temp_c=27.0, q1=ideal_unit(), q2=ideal_unit(8.0), q3=ideal_unit(), q1_units=UNITS, q2_units=UNITS,
        q3_units=UNITS, r1=R1, r2=R2, rc=1e18, rb1=0.0, rb2=1e6, rt1=100e3, rt2=900e3, collector_ratio=1.0,
        iz_per_volt=1e-7, buffer_gain=2.0, buffer_offset_v=0.0,
    )
    values.update(changes)
    return model.CoreParameters(**values)


def test_transfers_of_an_ideal_core_by_hand():
    # VBG = VT ln(IC1 / IS) + (R2/R1) (1 + 1/r) VT ln(8/r), with IC1 = VT ln(8/r) / (R1 n r), so at r = 1
    # dVBG/dr = -VT (1 + 1/ln 8) - (R2/R1) VT (2 + ln 8), which the tap of 0.9 and the gain of 2 carry to VREF
    vt = model.thermal_voltage(27.0)
    per_ratio = -vt * (1 + 1 / math.log(8)) - R2 / R1 * vt * (2 + math.log(8))
    found = noise_model.transfers(ideal_point(), 2.0, 1e-3)
    assert found["core"] == pytest.approx(1.8, rel=1e-6)
    assert found["tap"] == pytest.approx(2.0, rel=1e-6)
    assert found["loads"] == pytest.approx(1.8 * per_ratio, rel=1e-4)
    assert found["loads"] < -0.9
    assert found["amp"] == pytest.approx(1.8 * per_ratio * 1e-3, rel=1e-4)
    assert found["amp_current"] == found["loads"]
    assert abs(found["curv"]) < 1e-9
    assert found["buffer"] == pytest.approx(1.0, rel=1e-9)
    # a current into E rises VBG by R2 an ampere
    assert found["slope"] == pytest.approx(1.8 * R2, rel=1e-6)


def test_the_range_gain_carries_every_block_but_the_buffer():
    one, two = (noise_model.transfers(ideal_point(), gain, 1e-3) for gain in (1.0, 2.0))
    for block in ("core", "tap", "slope", "loads", "amp", "amp_current"):
        assert two[block] == pytest.approx(2 * one[block], rel=1e-9)
    assert two["buffer"] == one["buffer"]


def test_curvature_loop_lowers_the_tap_transfer():
    # a rise of VTAP lifts I_Z and VBE3, so the curvature term and VBG fall, and the loop takes back part of the rise
    found = noise_model.transfers(ideal_point(rc=200e3, iz_per_volt=20e-6), 1.0, 1e-3)
    assert found["curv"] < 0
    assert 0.5 < found["tap"] < 1.0
    assert found["core"] == pytest.approx(0.9 * found["tap"], rel=1e-6)


@pytest.mark.parametrize("gain, per_volt", [(0.0, 1e-3), (math.nan, 1e-3), (1.0, math.inf)])
def test_transfers_refuse_a_gain_that_carries_nothing(gain, per_volt):
    with pytest.raises(model.ModelError):
        noise_model.transfers(ideal_point(), gain, per_volt)


# operating points and decks

WHOLE = {"vref": 1.0219, "xdut.vtap": 1.022, "xdut.vtrim": 1.0221, "xdut.vtap_hi": 1.030, "xdut.vtap_lo": 1.014,
         "xdut.vcore": 1.1356, "xdut.vbg": 0.9908, "xdut.e": 0.37, "xdut.c1": 1.86, "xdut.c2": 1.87, "xdut.c3": 1.85,
         "xdut.e3": 0.38, "xdut.d2": 1.90, "xdut.vgp": 2.35, "xdut.vbp": 2.29, "xdut.vgpc": 1.93,
         "xdut.xbuffer.gate_n": 0.7335, "xdut.xloads.pa": 2.9, "xdut.xslope.d6": 0.371, "xdut.xlevel.tap_5": 1.0153,
         "vdd": 3.3}
WHOLE.update({f"xdut.{pin}": 3.3 * (pin in ("s6", "l5")) for pin in ("s6", "s5", "s4", "s3", "s2", "s1", "s0")})
WHOLE.update({f"xdut.{pin}b": 3.3 * (pin not in ("s6", "l5")) for pin in ("s6", "s5", "s4", "s3", "s2", "s1", "s0")})
WHOLE.update({f"xdut.{pin}": 3.3 * (pin == "l5") for pin in ("l5", "l4", "l3", "l2", "l1", "l0")})
WHOLE.update({f"xdut.{pin}b": 3.3 * (pin != "l5") for pin in ("l5", "l4", "l3", "l2", "l1", "l0")})
CURRENTS_OP = {"c1": 8e-6, "c2": 8.1e-6, "c3": 7.9e-6, "iz": 8e-6, "trim": 1.37e-6}


def test_operating_point_away_from_target_fails(tmp_path):
    path = tmp_path / "op_whole_range1.txt"
    path.write_text("vref = 1.0219e+00\n")
    vref = noise_model.read_operating_point(path, ["vref"])["vref"]
    with pytest.raises(SpiceDataError, match="away from the 2.048 V target"):
        noise_model.check_target(path, vref, 1)


def test_block_away_from_the_whole_circuit_fails(tmp_path):
    path = tmp_path / "op_loads.txt"
    path.write_text("vcore = 1.1356\nxloads.pa = 2.9025\nvd2#branch = 1e-12\n")
    with pytest.raises(SpiceDataError, match=r"xloads.pa of block loads sits 2.5 mV"):
        noise_model.check_operating_point(path, WHOLE, "loads")
    path.write_text("vcore = 1.1356\nxloads.pa = 2.9015\n")
    assert noise_model.check_operating_point(path, WHOLE, "loads")["xloads.pa"] == 2.9015


def test_block_sharing_no_node_with_the_whole_circuit_fails(tmp_path):
    path = tmp_path / "op_amp.txt"
    path.write_text("xother.node = 1.0\n")
    with pytest.raises(SpiceDataError, match="no node of block amp"):
        noise_model.check_operating_point(path, WHOLE, "amp")


def test_current_probes_come_from_the_netlists():
    probes = noise_model.current_probes()
    assert probes["c1"] == ["@n.xdut.xloads.xmn_clamp_1.nsg13_hv_nmos[ids]"]
    assert probes["c3"] == ["@n.xdut.xloads.xmn_clamp_3.nsg13_hv_nmos[ids]"]
    assert len(probes["iz"]) == 4 and all(".xcurv.xmn_sink_" in probe for probe in probes["iz"])
    assert len(probes["trim"]) == 7 and "@n.xdut.xslope.xmp_on6.nsg13_hv_pmos[ids]" in probes["trim"]


def test_missing_current_fails(tmp_path):
    path = tmp_path / "currents_whole_range0.txt"
    path.write_text("@n.xdut.xloads.xmn_clamp_1.nsg13_hv_nmos[ids] = 8e-6\n")
    with pytest.raises(SpiceDataError, match="no value for"):
        noise_model.read_currents(path, noise_model.current_probes())


def test_core_deck_holds_the_ratio_and_i_z_of_the_whole_circuit():
    deck = noise_model.core_deck(WHOLE, CURRENTS_OP).splitlines()
    assert "bloop vcore 0 v = 1.1356 + 1e+07 * (1.0125 * i(vc1) - i(vc2))" in deck
    assert "iz e3 0 dc 8e-06" in deck
    assert "itrim 0 e dc 1.37e-06" in deck
    assert "xcore vcore vbg vtap_hi vtap_lo c1 c2 c3 e3 e 0 bgr_core" in deck
    assert ".nodeset v(e)=0.37" in deck
    assert "noise v(vcore) vc1 dec 10 0.1 100000" in deck


def test_tap_deck_holds_the_level_code_and_reads_vtrim():
    deck = noise_model.tap_deck(WHOLE, CURRENTS_OP).splitlines()
    assert "vl5 l5 0 dc 3.3" in deck and "vl5b l5b 0 dc 0" in deck and "vl0b l0b 0 dc 3.3" in deck
    assert "xlevel vdd 0 vtap_hi vtap_lo vtap vtrim l5 l4 l3 l2 l1 l0 l5b l4b l3b l2b l1b l0b trim_level" in deck
    assert ".nodeset v(xlevel.tap_5)=1.0153" in deck
    assert "itrim 0 e dc 1.37e-06" in deck
    assert "noise v(vtrim) vcore dec 10 0.1 100000" in deck


def test_slope_deck_reads_the_current_into_e():
    deck = noise_model.slope_deck(WHOLE, CURRENTS_OP).splitlines()
    assert "ve e 0 dc 0.37" in deck and "vgp vgp 0 dc 2.35" in deck
    assert "vs6 s6 0 dc 3.3" in deck and "vs6b s6b 0 dc 0" in deck and "vs0 s0 0 dc 0" in deck
    assert "htrim trim 0 ve 1" in deck
    assert ".nodeset v(xslope.d6)=0.371" in deck
    assert "noise v(trim) vsupply dec 10 0.1 100000" in deck


def test_loads_and_curvature_decks_scale_their_currents():
    loads = noise_model.loads_deck(WHOLE, CURRENTS_OP).splitlines()
    assert "hratio ratio 0 vd2 123456.7901" in loads
    assert ".nodeset v(xloads.pa)=2.9" in loads
    curv = noise_model.curv_deck(WHOLE, CURRENTS_OP).splitlines()
    assert "hiz iz 0 ve3 125000" in curv
    assert "noise v(iz) vsupply dec 10 0.1 100000" in curv


def test_amplifier_follows_vcore_at_its_offset():
    deck = noise_model.amp_deck(WHOLE, CURRENTS_OP, 3e-7).splitlines()
    assert "efollow d2_follow 0 vcore 0 1" in deck
    assert "vshift d2 d2_follow dc 0.7644" in deck
    assert "iothers 0 vcore dc 3e-07" in deck
    assert "hcurrent d2_current 0 vshift 123456.7901" in deck
    assert deck.index("noise v(vcore) vsupply dec 10 0.1 100000") + 1 == deck.index("setplot noise1")
    assert deck.index("noise v(d2_current) vsupply dec 10 0.1 100000") + 1 == deck.index("setplot noise3")
    assert "wrdata noise_amp_current.txt onoise_spectrum" in deck


def test_whole_and_buffer_decks():
    whole = noise_model.whole_deck(1, {"c1": ["@n.x[ids]"]})
    count = sum(line.startswith(".nodeset") for line in noise_model.SETTLE_TABLE.read_text().splitlines())
    assert count > 0 and whole.count("alterparam ns_") == count
    assert "noise v(vref) vsupply dec 10 0.1 100000" in whole
    assert "print @n.x[ids] > currents_whole_range1.txt" in whole
    buffer = noise_model.buffer_deck(1, WHOLE).splitlines()
    assert "vtrim vtrim 0 dc 1.0221 ac 1" in buffer
    assert "vgp vbp 0 dc 2.29" in buffer
    assert ".nodeset v(xbuffer.gate_n)=0.7335" in buffer
    assert "xbuffer vdd 0 vtrim vref vref range vbp vgpc ref_buffer" in buffer


def test_deck_without_a_node_of_the_whole_circuit_fails():
    whole = dict(WHOLE)
    del whole["xdut.e3"]
    with pytest.raises(SpiceDataError, match="holds no e3"):
        noise_model.tap_deck(whole, CURRENTS_OP)
