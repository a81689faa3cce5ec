from pathlib import Path

import pytest

from caduceusref import wiring

CASES = Path(__file__).resolve().parent / "cases" / "wiring"
UNIT = wiring.rppd_ohm(4.54, 2.0)
R1, R2, RC = 2 * UNIT, 6 * UNIT, 3 * UNIT


def case(name):
    return (CASES / name).read_text()


def compare(name):
    return wiring.compare(case("schematic.spice"), case(name))


# known answers

def test_unit_of_the_kit_rppd():
    assert UNIT == pytest.approx((70.0 + 258.4 * 4.54) / 2.0)


def test_schematic_gives_its_own_units():
    found = wiring.ratios(wiring.responses(wiring.read_network(case("schematic.spice"))))
    assert (found.r1, found.r2, found.rc, found.r2e) == pytest.approx((R1, R2, RC, R2), rel=1e-9)


def test_schematic_against_itself_has_no_error():
    comparison = wiring.compare(case("schematic.spice"), case("schematic.spice"))
    assert all(error == pytest.approx(0.0, abs=1e-9) for error in comparison.errors_pct.values())
    assert comparison.met


def test_wiring_at_the_end_of_r1_lowers_the_gain_by_its_share():
    comparison = compare("r1_end.spice")
    assert comparison.series["r1"] == pytest.approx(R1 / 1000, rel=1e-6)
    assert comparison.series["r2"] == pytest.approx(0.0, abs=1e-6)
    assert comparison.errors_pct["R2/R1"] == pytest.approx(100 * (1 / 1.001 - 1), rel=1e-4)
    assert comparison.errors_pct["R2/RC"] == pytest.approx(0.0, abs=1e-6)
    assert not comparison.met


def test_emitter_wiring_of_q1_shortens_r1_and_lengthens_r2():
    # q1's own emitter resistance lifts VBE1's emitter, so delta VBE sees it with the other sign
    comparison = compare("q1_emitter.spice")
    emitter = R1 / 1000
    assert comparison.series["r1"] == pytest.approx(-emitter, rel=1e-3)
    assert comparison.series["r2"] == pytest.approx(emitter / 2, rel=1e-3)
    expected = ((R2 + emitter / 2) / (R1 - emitter)) / (R2 / R1) - 1
    assert comparison.errors_pct["R2/R1"] == pytest.approx(100 * expected, rel=1e-3)


def test_trim_into_e_sees_r2_alone_when_q1_has_its_own_wiring():
    # the trim current leaves q1's emitter wiring out, so it raises q1's emitter by r2 alone
    comparison = compare("q1_emitter.spice")
    assert comparison.series["r2e"] == pytest.approx(0.0, abs=1e-6)
    expected = (R2 / (R1 - R1 / 1000)) / (R2 / R1) - 1
    assert comparison.errors_pct["R2E/R1"] == pytest.approx(100 * expected, rel=1e-3)


# inputs that must fail

def test_resistor_without_a_value_is_refused():
    with pytest.raises(wiring.WiringError, match="no value"):
        compare("garbled_value.spice")


def test_core_without_q3_is_refused():
    with pytest.raises(wiring.WiringError, match="q3"):
        compare("no_q3.spice")


def test_core_with_the_old_ports_is_refused():
    old = case("schematic.spice").replace("VTAP_HI VTAP_LO C1 C2 C3 E3 E VSS", "VTAP C1 C2 C3 E3 VSS")
    with pytest.raises(wiring.WiringError, match="ports"):
        wiring.compare(case("schematic.spice"), old)


def test_string_with_no_path_to_vss_is_refused():
    with pytest.raises(wiring.WiringError, match="no resistive path"):
        compare("r2_open.spice")


def test_missing_file_fails_the_command(tmp_path, capsys):
    assert wiring.main([str(CASES / "schematic.spice"), str(tmp_path / "absent.spice")]) == 2
    assert "absent.spice" in capsys.readouterr().err


# coupling of the sensitive nets

COUPLED = """.subckt bgr_core VCORE VBG VTAP_HI VTAP_LO C1 C2 C3 E3 E VSS
C0 C1 E 1e-15
C1 E__label0xt1 C1 2e-15
C2 C2 e2 2.5e-15
C3 C1 VSS 4e-15
.ends bgr_core
"""


def test_coupling_sums_the_pieces_of_a_net():
    totals = wiring.couplings(COUPLED)
    assert totals[("C1", "E")] == pytest.approx(3e-15)
    assert totals[("C2", "e2")] == pytest.approx(2.5e-15)
    table = "\n".join(wiring.coupling_table(totals))
    assert "| C1 |  | 0.0 | 0.0 | 0.0 | 3.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 4.0 |" in table


def test_capacitor_without_a_value_is_refused():
    with pytest.raises(wiring.WiringError, match="no value"):
        wiring.couplings(COUPLED.replace("2.5e-15", "2.5x"))


def test_extraction_without_capacitors_is_refused():
    with pytest.raises(wiring.WiringError, match="no capacitors"):
        wiring.couplings(case("schematic.spice"))
