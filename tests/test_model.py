import math
from dataclasses import replace

import numpy as np
import pytest

from caduceusref import blocks, corenet, model, model_bench
from caduceusref.spiceio import SpiceDataError

K_OVER_Q = model.BOLTZMANN / model.CHARGE
T0 = 300.15
IS0 = 1e-18
XTI = 3.0
EG = 1.11
BETA = 1e7
UNITS = 4
R1 = 50e3
CURRENTS = 10.0 ** np.linspace(-9, -5, 41)


def saturation_current(temp_c, area=1.0):
    t = temp_c + model.KELVIN
    return area * IS0 * (t / T0) ** XTI * math.exp(EG / K_OVER_Q * (1 / T0 - 1 / t))


def ideal_unit(temp_c, area=1.0, beta=BETA):
    vt = model.thermal_voltage(temp_c)
    vbe = vt * np.log(CURRENTS / saturation_current(temp_c, area))
    return model.Unit(CURRENTS, vbe, CURRENTS / beta)


def ideal_vbg(temp_c, gain):
    """VBG of ideal units at equal currents, with no base current and no curvature branch."""
    vt = model.thermal_voltage(temp_c)
    unit_current = vt * math.log(8) / (R1 * UNITS)
    return vt * math.log(unit_current / saturation_current(temp_c)) + gain * vt * math.log(8)


def flat_gain(temp_c):
    """The PTAT gain 2 R2/R1 at which d VBG / dT is zero at temp_c, from the derivative of ideal_vbg."""
    t = temp_c + model.KELVIN
    vt = K_OVER_Q * t
    unit_current = vt * math.log(8) / (R1 * UNITS)
    log_is = math.log(IS0) + XTI * math.log(t / T0) + EG / K_OVER_Q * (1 / T0 - 1 / t)
    slope_without_ptat = K_OVER_Q * (math.log(unit_current) - log_is) + K_OVER_Q * (1 - XTI) - EG / t
    return -slope_without_ptat / (K_OVER_Q * math.log(8))


def parameters(temp_c, gain, **changes):
    values = dict(
        temp_c=temp_c, q1=ideal_unit(temp_c), q2=ideal_unit(temp_c, 8.0), q3=ideal_unit(temp_c),
        q1_units=UNITS, q2_units=UNITS, q3_units=UNITS, r1=R1, r2=gain * R1 / 2, rc=1e18,
        rb1=0.0, rb2=1e6, rt1=0.0, rt2=1e6, collector_ratio=1.0, iz_per_volt=1e-7,
        buffer_gain=1.0, buffer_offset_v=0.0,
    )
    values.update(changes)
    return model.CoreParameters(**values)


def test_ptat_term_at_300_kelvin():
    assert model.ptat_term(300 - model.KELVIN) * 1e3 == pytest.approx(53.75, abs=0.01)


def test_ideal_core_gives_the_brokaw_sum():
    gain = 10.0
    solution = model.solve_core(parameters(27.0, gain))
    assert solution.delta_vbe == pytest.approx(model.ptat_term(27.0), abs=1e-7)
    assert solution.vbg == pytest.approx(ideal_vbg(27.0, gain), abs=2e-6)
    assert solution.ptat_v == pytest.approx(gain * model.ptat_term(27.0), abs=2e-6)


def test_flat_point_of_a_synthetic_vbe_lies_where_its_derivative_says():
    flat_c = 27.0
    gain = flat_gain(flat_c)
    temperatures = np.arange(-20.0, 85.1, 5.0)
    vbg = np.array([model.solve_core(parameters(t, gain)).vbg for t in temperatures])
    vertex = np.polyfit(temperatures, vbg, 2)
    assert -vertex[1] / (2 * vertex[0]) == pytest.approx(flat_c, abs=1.0)
    assert int(np.argmax(vbg)) == int(np.argmin(np.abs(temperatures - flat_c)))

    # twice the ptat gain, or the term with its sign swapped, tilts the curve one way
    for wrong in (2 * gain, 0.0):
        tilted = np.array([model.solve_core(parameters(t, wrong)).vbg for t in temperatures])
        assert int(np.argmax(tilted)) in (0, temperatures.size - 1)


def test_divider_carries_the_base_current():
    rb1, rb2 = 150e3, 1e6
    beta = 100.0
    p = parameters(27.0, 10.0, rb1=rb1, rb2=rb2, q1=ideal_unit(27.0, beta=beta), q2=ideal_unit(27.0, 8.0, beta=beta),
                   q3=ideal_unit(27.0, beta=beta))
    solution = model.solve_core(p)
    base = UNITS * (solution.q1_current + solution.q2_current + solution.q3_current) / beta
    assert solution.base_current == pytest.approx(base, rel=1e-6)
    assert solution.vcore == pytest.approx(solution.vbg * (1 + rb1 / rb2) + rb1 * base, abs=1e-9)


def test_tap_and_buffer():
    p = parameters(27.0, 10.0, rt1=100e3, rt2=900e3, buffer_gain=2.0, buffer_offset_v=1e-3)
    solution = model.solve_core(p)
    assert solution.vtap == pytest.approx(0.9 * solution.vcore, abs=1e-12)
    assert solution.vref == pytest.approx(2 * solution.vtap + 1e-3, abs=1e-12)


def test_curvature_term_sign():
    # q3 above q1's current gives a larger vbe3, so rc pulls e down and the term is negative
    p = parameters(27.0, 10.0, rc=200e3, iz_per_volt=20e-6)
    solution = model.solve_core(p)
    assert solution.q3_current > solution.q1_current
    assert solution.curvature_v < 0
    assert solution.curvature_v == pytest.approx(p.r2 / p.rc * (solution.vbe1 - p.q3.vbe(solution.q3_current)), rel=1e-9)


def test_sensitivity_of_the_buffer_offset_is_one():
    p = parameters(27.0, 10.0)
    assert model.sensitivity(p, model.add_buffer_offset, 1e-4) == pytest.approx(1.0, abs=1e-9)


def test_vbe_shift_of_q1_and_q2_moves_vbg_in_opposite_ways():
    p = parameters(27.0, 10.0)
    up_q1 = model.sensitivity(p, model.shift_vbe("q1"), 1e-4)
    up_q2 = model.sensitivity(p, model.shift_vbe("q2"), 1e-4)
    assert up_q1 > 1 and up_q2 < -1
    assert up_q1 + up_q2 == pytest.approx(1.0, abs=0.05)


def test_unit_table_refuses_a_falling_vbe_and_a_current_outside_it():
    with pytest.raises(model.ModelError):
        model.Unit([1e-8, 2e-8, 3e-8, 4e-8], [0.6, 0.62, 0.61, 0.63], [1e-10] * 4)
    unit = ideal_unit(27.0)
    with pytest.raises(model.ModelError):
        unit.vbe(1e-3)


def test_no_balance_inside_the_tables_fails():
    with pytest.raises(model.ModelError):
        model.solve_core(parameters(27.0, 10.0, r1=1e-3))


def write(path, text):
    path.write_text(text)
    return path


def sweep_text(values):
    rows = "".join(f" {t: .8e}  {v: .8e} \n" for t, v in zip(model_bench.TEMPERATURES_C, values))
    return " temp-sweep      v(vref)\n" + rows


def test_sweep_table_reads_either_direction(tmp_path):
    values = np.linspace(1.0, 1.1, model_bench.TEMPERATURES_C.size)
    rising = model_bench.sweep_table(write(tmp_path / "rising.txt", sweep_text(values)), 1)
    text = sweep_text(values).splitlines()
    falling = model_bench.sweep_table(write(tmp_path / "falling.txt", "\n".join([text[0]] + text[:0:-1]) + "\n"), 1)
    assert np.allclose(rising[:, 0], values) and np.allclose(falling[:, 0], values)


def test_garbled_missing_or_short_block_output_fails(tmp_path):
    values = np.linspace(1.0, 1.1, model_bench.TEMPERATURES_C.size)
    good = sweep_text(values)
    with pytest.raises(SpiceDataError):
        model_bench.sweep_table(tmp_path / "absent.txt", 1)
    with pytest.raises(SpiceDataError):
        model_bench.sweep_table(write(tmp_path / "garbled.txt", good.replace("1.00", "1.0x0", 1)), 1)
    with pytest.raises(SpiceDataError):
        model_bench.sweep_table(write(tmp_path / "short.txt", "\n".join(good.splitlines()[:-3]) + "\n"), 1)
    with pytest.raises(SpiceDataError):
        model_bench.sweep_table(write(tmp_path / "cut.txt", good[:-5]), 1)


CORE = """.subckt bgr_core VCORE VBG VTAP_HI VTAP_LO C1 C2 C3 E3 E VSS
X1 C1 VBG E VSS npn13g2 nx=1
X2 C1 VBG E VSS npn13g2 nx=1
X3 C2 VBG net_b VSS npn13g2 nx=8
X4 C2 VBG net_b VSS npn13g2 nx=8
X5 C3 VBG E3 VSS npn13g2 nx=1
X6 net_b E VSS rppd l=2.14u w=2u b=0
X7 E VSS VSS rppd l=2.14u w=2u b=0
X8 E3 E VSS rppd l=2.14u w=2u b=0
X9 VCORE VTAP_HI VSS rppd l=193.2u w=2u b=0
X10 VTAP_LO VSS VSS rppd l=193.2u w=2u b=0
Rfloat0 net_c 0 1e15
Cw0 C1 C2 1e-15
.ends
"""


def test_core_groups_are_found_by_collector():
    core = corenet.read_core(CORE)
    assert {name: group.units for name, group in core.groups.items()} == {"q1": 2, "q2": 2, "q3": 1}
    assert core.groups["q1"].emitter == "e" and core.groups["q2"].emitter == "net_b"
    assert core.groups["q2"].device == "npn13g2 nx=8"
    network = corenet.resistor_network(core)
    assert network.startswith(".subckt core_resistors VCORE VBG VTAP_HI VTAP_LO E3 E E2 VSS\n")
    assert "xr0 E2 E vss rppd" in network and "xr3 vcore vtap_hi vss rppd" in network
    assert "rtie5 net_c 0 1e15" in network


def test_core_with_the_old_ports_or_q1_off_e_fails():
    with pytest.raises(corenet.NetlistError, match="ports"):
        corenet.read_core(CORE.replace("VTAP_HI VTAP_LO C1 C2 C3 E3 E VSS", "VTAP C1 C2 C3 E3 VSS"))
    away = corenet.read_core(CORE.replace("VBG E VSS npn13g2", "VBG net_a VSS npn13g2").replace(
        "VSS rppd l=2.14u w=2u b=0\nX7", "VSS rppd l=2.14u w=2u b=0\nRw net_a E 1\nX7"))
    with pytest.raises(corenet.NetlistError, match="slope trim"):
        corenet.resistor_network(away)


def test_core_without_q3_or_with_a_foreign_device_fails():
    with pytest.raises(corenet.NetlistError):
        corenet.read_core(CORE.replace("X5 C3 VBG E3 VSS npn13g2 nx=1\n", ""))
    with pytest.raises(corenet.NetlistError):
        corenet.read_core(CORE.replace("rppd l=193.2u w=2u b=0\nRfloat0", "rsil l=193.2u w=2u b=0\nRfloat0"))
    with pytest.raises(corenet.NetlistError):
        corenet.read_core(CORE.replace("bgr_core", "other_core"))


def test_bench_without_its_environment_fails():
    import subprocess
    import sys
    environment = {key: value for key, value in __import__("os").environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "caduceusref.model_bench"], env=environment, capture_output=True,
                          text=True, cwd=blocks.ROOT)
    assert done.returncode == 1 and "SIGNOFF_HEADER" in done.stderr


def test_failed_block_simulation_raises(tmp_path):
    header = write(tmp_path / "header.spice", "* no models\n")
    netlist = write(tmp_path / "cells.spice", "* no cells\n")
    context = blocks.Context(header=header, netlist=netlist, folder=tmp_path, corner="tt", temp=27.0, vdd=3.3)
    with pytest.raises(blocks.BlockSimError):
        blocks.run_deck(context, "broken", "a deck with an unknown subcircuit", "x1 a 0 nokit_device\n.op")
    log = blocks.run_deck(context, "divider", "a resistor divider", "v1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op")
    assert "error" not in log.lower()


def test_budget_and_corner_temperatures_are_points_of_the_grid():
    for temp_c in (model_bench.MISMATCH_C, -20.0, 27.0, 85.0):
        assert model_bench.TEMPERATURES_C[model_bench.temperature_index(temp_c)] == temp_c
    assert model_bench.MISMATCH_C == 27.0
    with pytest.raises(ValueError, match="27.5 C is not a point"):
        model_bench.temperature_index(27.5)
    with pytest.raises(ValueError):
        model_bench.temperature_index(90.0)


# trim

def tilted_bit(temp_c, share=0.1, per_degree=2e-3):
    """A slope table whose mid-code bit carries share of IC1 at 27 C, rising by per_degree a degree."""
    ratios = [0.0] * model.SLOPE_BITS
    ratios[model.SLOPE_BITS - 1] = share * (1 + per_degree * (temp_c - 27.0))
    return tuple(ratios)


def test_slope_trim_adds_r2_times_its_share_of_the_ptat_current():
    gain = 10.0
    temperatures = [-20.0, 27.0, 85.0]
    points = [parameters(t, gain, slope_ratios=tilted_bit(t)) for t in temperatures]
    untrimmed = model.vref_at(points, 0, model.MID_LEVEL_CODE)
    trimmed = model.vref_at(points, model.MID_SLOPE_CODE, model.MID_LEVEL_CODE)
    expected = np.array([gain / 2 * tilted_bit(t)[-1] * model.ptat_term(t) for t in temperatures])
    # ideal units at a beta of 1e7 leave IC1 short of VT ln 8 / R1 by a part in 1e7
    assert trimmed - untrimmed == pytest.approx(expected, rel=1e-6)

    # the term's tilt from -20 C to 85 C, that of VT (1 + a (T - 27))
    slope = gain / 2 * 0.1 * K_OVER_Q * math.log(8) * (1 + 2e-3 * (85.0 - 20.0 + model.KELVIN - 27.0))
    assert ((trimmed - untrimmed)[-1] - (trimmed - untrimmed)[0]) / 105.0 == pytest.approx(slope, rel=1e-6)


def test_slope_code_sums_its_bits():
    ratios = tuple(0.01 * 2**k for k in range(model.SLOPE_BITS))
    p = parameters(27.0, 10.0, slope_ratios=ratios)
    for code in (1, 37, 127):
        solution = model.solve_core(replace(p, slope_code=code))
        assert solution.trim_current == pytest.approx(0.01 * code * UNITS * solution.q1_current, rel=1e-12)
        assert solution.trim_v == pytest.approx(p.r2 * solution.trim_current, rel=1e-12)


def test_level_code_steps_vtrim_by_one_segment_and_leaves_vtap():
    segment, rt1, rt2 = 1e3, 100e3, 900e3
    fractions = tuple(code / 63 for code in range(64))
    p = parameters(27.0, 10.0, rt1=rt1, rt2=rt2, string_ohm=63 * segment, tap_fraction=32 / 63,
                   level_fractions=fractions, buffer_gain=2.0)
    mid = model.solve_core(p)
    step = 2.0 * mid.vcore * segment / (rt1 + 63 * segment + rt2)
    assert mid.vtrim == pytest.approx(mid.vtap, abs=1e-12)
    for code in (0, 31, 33, 63):
        solution = model.solve_core(replace(p, level_code=code))
        assert solution.vref - mid.vref == pytest.approx((code - 32) * step, abs=1e-12)
        assert solution.vtap == pytest.approx(mid.vtap, abs=1e-12)


def test_codes_outside_their_range_or_tables_of_the_wrong_size_fail():
    p = parameters(27.0, 10.0)
    for changes in ({"slope_code": 128}, {"slope_code": -1}, {"level_code": 64}, {"slope_code": 64.0},
                    {"slope_ratios": (0.1,) * 6}, {"level_fractions": (0.5,) * 63}):
        with pytest.raises(model.ModelError):
            model.solve_core(replace(p, **changes))


def level_text(fractions_by_tap):
    high, low = model_bench.LEVEL_ENDS_V
    names = ["temp-sweep", "string"] + [f"v(tap{k})" for k in range(len(fractions_by_tap))]
    rows = [" ".join(f"{value: .9e}" for value in [t, 1e-6] + [low + f * (high - low) for f in fractions_by_tap])
            for t in model_bench.TEMPERATURES_C]
    return " ".join(names) + "\n" + "\n".join(rows) + "\n"


def test_level_table_gives_the_string_and_its_taps(tmp_path):
    fractions = [code / 63 for code in range(64)]
    level = model_bench.read_level(write(tmp_path / "level.txt", level_text(fractions)), 32)
    high, low = model_bench.LEVEL_ENDS_V
    assert level.string_ohm == pytest.approx(np.full(model_bench.TEMPERATURES_C.size, (high - low) / 1e-6))
    assert level.fractions[0] == pytest.approx(fractions, abs=1e-7)
    assert level.tap_fraction == pytest.approx(32 / 63, abs=1e-7)


def test_garbled_or_disordered_trim_tables_fail(tmp_path):
    fractions = [code / 63 for code in range(64)]
    good = level_text(fractions)
    with pytest.raises(SpiceDataError):
        model_bench.read_level(write(tmp_path / "garbled.txt", good.replace("e-06", "e-0x6", 1)), 32)
    swapped = fractions[:10] + [fractions[11], fractions[10]] + fractions[12:]
    with pytest.raises(SpiceDataError, match="do not rise"):
        model_bench.read_level(write(tmp_path / "swapped.txt", level_text(swapped)), 32)
    with pytest.raises(SpiceDataError):
        model_bench.read_level(write(tmp_path / "short.txt", level_text(fractions[:63])), 32)

    names = " ".join(["temp-sweep"] + [f"i(bslope{bit})" for bit in range(7)])
    rows = "".join(" ".join(f"{v: .9e}" for v in [t] + [1e-9 * 2**bit for bit in range(7)]) + "\n"
                   for t in model_bench.TEMPERATURES_C)
    collector = np.full(model_bench.TEMPERATURES_C.size, 8e-6)
    ratios = model_bench.read_slope(write(tmp_path / "slope.txt", names + "\n" + rows), collector)
    assert ratios[0] == pytest.approx([1e-9 * 2**bit / 8e-6 for bit in range(7)])
    dead = "".join(" ".join(f"{v: .9e}" for v in [t] + [-1e-9 * 2**bit for bit in range(7)]) + "\n"
                   for t in model_bench.TEMPERATURES_C)
    with pytest.raises(SpiceDataError, match="no current"):
        model_bench.read_slope(write(tmp_path / "dead.txt", names + "\n" + dead), collector)
    with pytest.raises(SpiceDataError):
        model_bench.read_slope(write(tmp_path / "short.txt", names + "\n" + rows[:-40] + "\n"), collector)


LEVEL = """.subckt trim_level VDD VSS VTAP_HI VTAP_LO VTAP VTRIM L1 L0 L1B L0B
xrf_1 t1 VTAP_LO VSS rppd w=8u l=9.2u
xrf_3 VTAP_HI VTAP VSS rppd w=8u l=9.2u
xrf_2 t1 VTAP VSS rppd w=8u l=9.2u
xmn_0 sel L0B VTAP_LO VSS sg13_hv_nmos w=2u l=0.6u
.ends trim_level
"""


def test_level_string_is_read_in_order_from_vtap_lo():
    segments, vtap = corenet.read_level_string(LEVEL)
    assert [(segment.name, upward) for segment, upward in segments] == [("xrf_1", True), ("xrf_2", False),
                                                                          ("xrf_3", True)]
    assert vtap == 2


def test_level_string_with_a_branch_or_a_break_fails():
    with pytest.raises(corenet.NetlistError, match="not one"):
        corenet.read_level_string(LEVEL.replace("xrf_3 VTAP_HI VTAP", "xrf_3 VTAP_HI t9"))
    with pytest.raises(corenet.NetlistError, match="off the string"):
        corenet.read_level_string(LEVEL.replace(".ends", "xrf_4 t8 t9 VSS rppd w=8u l=9.2u\n.ends"))
    with pytest.raises(corenet.NetlistError, match="ports"):
        corenet.read_level_string(LEVEL.replace("VTAP VTRIM", "VTRIM VTAP"))


# population

GROUPS = ["q1", "q2", "q3", "r1", "r2", "rc", "rb1", "rb2", "rt1", "rt2", "loads_mirror", "amp_pair", "curv_pair",
          "curv_load", "curv_sink", "curv_copy", "rz", "buffer_pair", "buffer_load", "rf1", "rf2"]


class StubBias:
    ratio_per_d2_volt = np.full(model_bench.TEMPERATURES_C.size, 1e-3)


def grid_points():
    return [parameters(t, 10.0, slope_ratios=tilted_bit(t), level_fractions=tuple(code / 63 for code in range(64)),
                       string_ohm=63e3, rt2=1e6, tap_fraction=32 / 63)
            for t in model_bench.TEMPERATURES_C]


def test_a_draw_of_is_and_of_the_buffer_moves_vref_as_the_model_says():
    point = grid_points()[model_bench.temperature_index(27.0)]
    nominal = model.solve_core(point)
    draw = dict.fromkeys(GROUPS, 0.0)
    assert model.solve_core(model_bench.apply_draw(point, draw, 1e-3)).vref == pytest.approx(nominal.vref, abs=1e-12)
    draw["buffer_pair"] = 1e-3
    assert model.solve_core(model_bench.apply_draw(point, draw, 1e-3)).vref == pytest.approx(nominal.vref + 1e-3, abs=1e-12)
    # twice the saturation current of q2 moves delta VBE by VT ln 2, and the ptat term with it
    draw = dict.fromkeys(GROUPS, 0.0)
    draw["q2"] = 1.0
    doubled = model.solve_core(model_bench.apply_draw(point, draw, 1e-3))
    assert doubled.delta_vbe - nominal.delta_vbe == pytest.approx(model.thermal_voltage(27.0) * math.log(2), rel=1e-4)


def test_each_part_is_trimmed_at_the_codes_that_its_procedure_writes():
    points = grid_points()
    draws = [dict.fromkeys(GROUPS, 0.0), dict(dict.fromkeys(GROUPS, 0.0), r2=0.01)]
    readings = []

    def stub(read):
        readings.append(read(32, 32, 27.0))
        readings.append(read(96, 32, 85.0))
        return 100, 10

    parts = model_bench.trimmed_parts(points, StubBias, draws, stub)
    assert [(part.slope_code, part.level_code) for part in parts] == [(100, 10), (100, 10)]
    vref = model.vref_at(points, 100, 10)
    assert parts[0].vref_27c_v == pytest.approx(vref[model_bench.temperature_index(27.0)], abs=1e-12)
    assert readings[0] == pytest.approx(model.vref_at(points, 32, 32)[model_bench.temperature_index(27.0)], abs=1e-12)
    assert parts[1].vref_27c_v > parts[0].vref_27c_v

    untrimmed = model_bench.trimmed_parts(points, StubBias, draws[:1], None)
    assert (untrimmed[0].slope_code, untrimmed[0].level_code) == (64, 32)
    figures = model_bench.population_figures(parts, target_v=parts[0].vref_27c_v)
    assert figures["error_worst_mv"] == pytest.approx(1e3 * (parts[1].vref_27c_v - parts[0].vref_27c_v), rel=1e-9)
