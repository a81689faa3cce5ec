import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from caduceusref.spiceio import SpiceDataError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402
import stress  # noqa: E402

STRESS = CASES / "device_stress"
MARGIN = CASES / "mos_margin"


def cell_devices():
    return stress.flatten(stress.read_subcircuits(STRESS / "cell.spice"), "cell", "xdut", ["vdd", "0"])


def largest(stresses, device, quantity):
    return next(item for item in stresses if item.device == device and item.quantity == quantity)


# netlist

def test_cell_flattens_to_ngspice_node_names():
    devices = {device.name: device for device in cell_devices()}
    assert sorted(devices) == ["xdut.xleaf.xmn_c", "xdut.xmn_a", "xdut.xmp_b", "xdut.xq"]
    assert devices["xdut.xmn_a"].nodes == ("xdut.d", "xdut.g", "0", "0")
    assert devices["xdut.xmp_b"].nodes == ("xdut.d", "xdut.g", "vdd", "vdd")
    assert devices["xdut.xq"].nodes == ("xdut.d", "xdut.b", "xdut.e", "0")
    assert devices["xdut.xleaf.xmn_c"].nodes == ("xdut.g", "vdd", "0", "0")


def test_unknown_model_fails(tmp_path):
    text = (STRESS / "cell.spice").read_text().replace("rppd", "nokit_resistor")
    (tmp_path / "cell.spice").write_text(text)
    shutil.copy(STRESS / "leaf.spice", tmp_path)
    with pytest.raises(stress.NetlistError, match="nokit_resistor"):
        stress.flatten(stress.read_subcircuits(tmp_path / "cell.spice"), "cell", "xdut", ["vdd", "0"])


def test_missing_include_fails(tmp_path):
    shutil.copy(STRESS / "cell.spice", tmp_path)
    with pytest.raises(stress.NetlistError, match="leaf.spice"):
        stress.read_subcircuits(tmp_path / "cell.spice")


def test_reference_netlist_holds_every_kit_device():
    devices = stress.reference_devices()
    # 64 units of each of q1, q2 and q3, and the dummies of the ring, each nx=8 one as eight single emitters
    assert sum(device.kind == "npn" for device in devices) == 192 + 52 + 8 * 8
    assert any(device.name == "xdut.xloads.xmp_replica" for device in devices)


# stress measurement on a real ngspice output

def test_largest_voltages_of_known_waveforms():
    time_s, waveforms = stress.read_waveforms(STRESS / "stress_nodes.txt")
    stresses = stress.device_stresses(cell_devices(), time_s, waveforms)

    expected = {
        ("xdut.xmn_a", "vgs"): (2.5, 2e-6), ("xdut.xmn_a", "vds"): (3.0, 1e-6), ("xdut.xmn_a", "vgb"): (2.5, 2e-6),
        ("xdut.xmp_b", "vgs"): (2.3, 1e-6), ("xdut.xmp_b", "vds"): (2.8, 2e-6), ("xdut.xmp_b", "vgb"): (2.3, 1e-6),
        ("xdut.xq", "vce"): (2.8, 1e-6), ("xdut.xq", "vcb"): (2.55, 1e-6),
        ("xdut.xleaf.xmn_c", "vgs"): (3.3, 1e-6), ("xdut.xleaf.xmn_c", "vds"): (2.5, 2e-6),
    }
    for (device, quantity), (value, when) in expected.items():
        found = largest(stresses, device, quantity)
        assert found.value == pytest.approx(value, abs=1e-6), (device, quantity)
        assert found.time_s == pytest.approx(when, abs=1e-8), (device, quantity)

    assert stress.worst(stresses, "vgs").device == "xdut.xleaf.xmn_c"
    assert stress.worst(stresses, "vds").device == "xdut.xmn_a"


def test_worst_picks_the_larger_in_both_orders():
    small = stress.Stress("vds", "xdut.small", 1.0, 0.0)
    large = stress.Stress("vds", "xdut.large", 2.0, 0.0)
    assert stress.worst([small, large], "vds") is large
    assert stress.worst([large, small], "vds") is large
    with pytest.raises(SpiceDataError, match="vce"):
        stress.worst([small, large], "vce")


def test_missing_node_fails():
    time_s, waveforms = stress.read_waveforms(STRESS / "stress_nodes.txt")
    del waveforms["xdut.b"]
    with pytest.raises(SpiceDataError, match="xdut.b"):
        stress.device_stresses(cell_devices(), time_s, waveforms)


def test_garbled_waveforms_fail(tmp_path):
    text = (STRESS / "stress_nodes.txt").read_text()
    lines = text.split("\n")
    lines[100] = lines[100].replace("e-", "xe-", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines))
    (tmp_path / "cut.txt").write_text(text[: len(text) // 2])
    with pytest.raises(SpiceDataError, match="not a number"):
        stress.read_waveforms(tmp_path / "garbled.txt")
    with pytest.raises(SpiceDataError, match="cut short"):
        stress.read_waveforms(tmp_path / "cut.txt")
    with pytest.raises(SpiceDataError, match="no such file"):
        stress.read_waveforms(tmp_path / "missing.txt")


def test_device_list_garbled_or_missing_fails(tmp_path):
    (tmp_path / "stress_devices.txt").write_text("vgs xdut.xmn_a 2.5 1e-6\nvgs xdut.xmp_b\n")
    with pytest.raises(SpiceDataError, match="line 2"):
        stress.read_device_stresses(tmp_path / "stress_devices.txt")
    with pytest.raises(SpiceDataError, match="no such file"):
        stress.read_device_stresses(tmp_path / "none.txt")


# settled vref

def test_settled_value_of_a_known_start():
    time_s = np.linspace(0, 450e-6, 4501)
    vref = 1.024 * (1 - np.exp(-time_s / 20e-6))
    assert stress.settled_value(time_s, vref) == pytest.approx(1.024, rel=1e-6)


def test_late_or_short_start_fails():
    time_s = np.linspace(0, 450e-6, 4501)
    with pytest.raises(SpiceDataError, match="still moves"):
        stress.settled_value(time_s, 1.024 * time_s / 450e-6)
    with pytest.raises(SpiceDataError, match="ends at 200.0 us"):
        stress.settled_value(time_s[time_s <= 200e-6], np.full(2001, 1.024))


# saturation margin on a real ngspice output

def margin_devices():
    return [stress.Device("xmn_triode", "sg13_hv_nmos", ("dt", "g", "0", "0")),
            stress.Device("xmn_saturated", "sg13_hv_nmos", ("ds", "g", "0", "0"))]


def test_margin_of_a_triode_and_a_saturated_device():
    values = crossings.spiceio.read_values(MARGIN / "margin_op.txt")
    for devices in (margin_devices(), margin_devices()[::-1]):
        rows = crossings.margins(devices, values)
        assert [row[0] for row in rows] == ["xmn_triode", "xmn_saturated"]
        assert rows[0][1] == pytest.approx(0.05, abs=1e-9)
        assert rows[1][1] == pytest.approx(1.0, abs=1e-9)
        assert rows[0][3] == pytest.approx(0.05 - rows[0][2], abs=1e-12)
        assert rows[0][3] < 0 < rows[1][3]


def test_margin_missing_probe_fails():
    values = crossings.spiceio.read_values(MARGIN / "margin_op.txt")
    devices = margin_devices() + [stress.Device("xmn_absent", "sg13_hv_nmos", ("d", "g", "0", "0"))]
    with pytest.raises(SpiceDataError, match="xmn_absent"):
        crossings.margins(devices, values)


def test_margin_list_garbled_fails(tmp_path):
    (tmp_path / "margin_devices.txt").write_text("xdut.xmn_a 0.1 0.2 -0.1\nxdut.xmn_b 0.1 zero 0.1\n")
    with pytest.raises(SpiceDataError, match="not a number"):
        crossings.read_margins(tmp_path / "margin_devices.txt")


def test_stale_exclusion_fails():
    devices = [device for device in stress.reference_devices() if "_sel_" not in device.name]
    with pytest.raises(stress.NetlistError, match="out of date"):
        crossings.analog_devices(devices)


def test_exclusions_leave_the_clamp_replica_in():
    names = {device.name for device in crossings.analog_devices(stress.reference_devices())}
    assert "xdut.xloads.xmp_replica" in names
    assert "xdut.xstart.xmp_sense" not in names and "xdut.xbuffer.xmn_sel_mid" not in names


# crossing judgement

def test_rows_judge_both_limits_and_their_conditions():
    row = crossings.Row("psrr", "psrr", "psrr_db", low=45, at={"range": [0, 1]})
    assert row.judge(44.9) and not row.judge(45.1)
    stretch = crossings.Row("noise_2v048", "noise", "vn_uv", high=30, stretch=True, at={"range": 1})
    assert stretch.applies({"range": "1.0"}) and not stretch.applies({"range": "0.0"})
    loads = crossings.Row("buffer_pm", "bufpm", "pm_deg", low=45, at={"cload": ["10p", "100p"]})
    assert loads.applies({"cload": "1e-10"}) and not loads.applies({"cload": "1n"})


def test_locked_rows_leave_the_typical_ones_out():
    names = {row.name for row in crossings.read_rows()}
    assert {"tc", "noise", "psrr", "startup", "core_pm"} <= names
    assert not names & {"vref_typical", "tc_typical", "supply_current"}


def test_own_rows_join_unless_they_name_corners():
    names = {row.name for row in crossings.read_rows()}
    assert "buffer_z_peaking" in names
    assert not names & {"startup_ss_85c_2v7", "core_pm_ss_85c_2v7"}


def test_run_folder_names():
    assert crossings.parameters_of("ss_2v7_hot_cload_100p_iload_0.0_range_0.0", "ss_2v7_hot") == {
        "cload": "100p", "iload": "0.0", "range": "0.0"}
    assert crossings.parameters_of("ss_2v7_hot", "ss_2v7_hot") == {}
    with pytest.raises(SpiceDataError):
        crossings.parameters_of("ss_2v7_hot_range", "ss_2v7_hot")


def result(bench, vref, range_level="0.0", **figures):
    values = {name: [value] for name, value in figures.items()}
    if vref is not None:
        values["vref_op_v"] = [vref]
    return crossings.Result("x", bench, {"range": range_level}, values, [])


def test_operating_point_is_held_to_the_settled_start():
    start = result("startup", None, first_final_v=1.0265, second_final_v=1.0265)
    near, away = result("psrr", 1.0266), result("tc", 1.0400)
    crossings.prove_states([start, near, away])
    assert not near.failures
    assert away.failures and "not the settled" in away.failures[0]
    assert start.failures and "not the operating point" in start.failures[0]


def test_unsettled_or_failed_start_proves_nothing():
    late = result("startup", None, first_final_v=1.0100, second_final_v=1.0265)
    operating = result("vref", 1.0265)
    crossings.prove_states([late, operating])
    assert "had not settled" in late.failures[0]
    assert "not shown" in operating.failures[0]


def test_run_log_figures_and_messages(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vref_op_v = 1.03019\nsettle_us = 87.0\nfirst start ended away from the target at 0.54 V\n"
                   "first_final_v       =  5.4e-01\nsettle_us = 18.9\n")
    figures, messages = crossings.read_figures(log)
    assert figures["settle_us"] == [87.0, 18.9] and figures["first_final_v"] == [0.54]
    assert messages == ["first start ended away from the target at 0.54 V"]
    with pytest.raises(SpiceDataError, match="no such file"):
        crossings.read_figures(tmp_path / "none.log")


def crossing_run(tmp_path, log_text, bench="psrr", corner="ss_2v7_hot"):
    folder = tmp_path / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log_text)
    row = crossings.Row("psrr", bench, "psrr_db", low=45)
    return crossings.collect(bench, corner, tmp_path, ["psrr_db"], [row], None)[0]


def test_crossing_figure_that_is_met_passes(tmp_path):
    assert not crossing_run(tmp_path, "psrr_db = 52.1\n").failures


def test_garbled_crossing_figure_fails(tmp_path):
    run = crossing_run(tmp_path, "psrr_db = 5x2.1\n")
    assert any("not a number" in failure for failure in run.failures)


def test_nan_crossing_figure_fails(tmp_path):
    run = crossing_run(tmp_path, "psrr_db = nan\n")
    assert any("not a number" in failure for failure in run.failures)
    assert crossings.Row("psrr", "psrr", "psrr_db", low=45).judge(float("nan"))
    assert crossings.Row("noise", "noise", "vn_uv", high=20).judge(float("nan"))


def test_missing_crossing_figure_fails(tmp_path):
    run = crossing_run(tmp_path, "vref_op_v = 1.03\n")
    assert any("no psrr_db printed" in failure for failure in run.failures)


def test_dummy_with_base_on_emitter_is_held_to_bvcbo():
    time_s = np.array([0.0, 1e-6, 2e-6])
    waveforms = {"vcore": np.array([0.0, 2.2, 1.1]), "q1e": np.array([0.0, 0.4, 0.4]), "vbg": np.array([0.0, 1.0, 1.0])}
    dummy = stress.Device("xdut.xcore.xqd_1", "npn13g2", ("vcore", "0", "0", "0"))
    active = stress.Device("xdut.xcore.xq1_1", "npn13g2", ("vcore", "vbg", "q1e", "0"))
    found = {(item.device, item.quantity): item.value for item in stress.device_stresses([dummy, active], time_s, waveforms)}
    assert ("xdut.xcore.xqd_1", "vce") not in found
    assert found[("xdut.xcore.xqd_1", "vcb")] == pytest.approx(2.2)
    assert found[("xdut.xcore.xq1_1", "vce")] == pytest.approx(1.8)
    assert found[("xdut.xcore.xq1_1", "vcb")] == pytest.approx(1.2)


def test_continued_port_lines_are_read_in_lower_case_like_the_first(tmp_path):
    netlist = tmp_path / "leaf.spice"
    netlist.write_text(".subckt leaf A B\n+ C D\nxm1 A C D D sg13_hv_nmos w=1u l=1u\n.ends leaf\n"
                       ".subckt top P Q\n+ R S\nxleaf P Q\n+ R S leaf\n.ends top\n")
    subcircuits = stress.read_subcircuits(netlist)
    assert subcircuits["leaf"][0] == ["a", "b", "c", "d"]
    devices = stress.flatten(subcircuits, "top", "xdut", ["p", "q", "r", "s"])
    assert [device.nodes for device in devices] == [("p", "r", "s", "s")]
