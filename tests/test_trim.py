import math
from dataclasses import dataclass, replace

import numpy as np
import pytest

from caduceusref import tc, trim
from caduceusref.trim import TrimError

SWEEP = np.arange(-20.0, 85.0 + 1e-9, 1.0)
KELVIN = 273.15


@dataclass(frozen=True)
class Reference:
    """VREF = (V0 + g (s - s0) T/300.15 K + tilt0 (T - 27 C) + bow(T)) (1 + r (l - 32)), bow a parabola."""

    v0: float = 1.0215
    step_v: float = 0.48e-3
    zero_code: int = 64
    tilt_v_per_c: float = -17.0 * 0.48e-3 / (27.0 + KELVIN)
    bow_v_per_c2: float = -3.9e-8
    bow_vertex_c: float = 32.5
    ratio_step: float = 2.475e-4

    def bow(self, temp_c):
        return self.bow_v_per_c2 * ((temp_c - self.bow_vertex_c) ** 2 - (27.0 - self.bow_vertex_c) ** 2)

    def vref(self, slope_code, level_code, temp_c):
        core = (self.v0 + self.step_v * (slope_code - self.zero_code) * (temp_c + KELVIN) / (27.0 + KELVIN)
                + self.tilt_v_per_c * (temp_c - 27.0) + self.bow(temp_c))
        return core * (1 + self.ratio_step * (level_code - trim.LEVEL_MID))

    __call__ = vref

    # known answers

    def one_temperature_code(self):
        return self.zero_code + (trim.TARGET_V - self.v0) / self.step_v

    def zero_slope_code(self):
        return self.zero_code - self.tilt_v_per_c * (27.0 + KELVIN) / self.step_v

    def centred_bow_v(self):
        return self.bow(85.0) - self.bow(27.0)

    def bow_tc_ppm(self):
        return tc.box_tc(SWEEP, self.v0 + self.bow(SWEEP)).tc_ppm


class Log:
    """A tester that records every code it is given."""

    def __init__(self, reference):
        self.reference = reference
        self.calls = []

    def __call__(self, slope_code, level_code, temp_c):
        self.calls.append((slope_code, level_code, temp_c))
        return self.reference(slope_code, level_code, temp_c)


NOMINAL = Reference()
ORDERS = [trim.READ_SLOPE_CODES, trim.READ_SLOPE_CODES[::-1]]


def trimmed_tc(reference, result):
    return tc.box_tc(SWEEP, reference(result.slope_code, result.level_code, SWEEP)).tc_ppm


def two_temperature_level(reference, slope_code):
    at_mid = reference(slope_code, trim.LEVEL_MID, 27.0)
    return trim.LEVEL_MID + (trim.TARGET_V / at_mid - 1) / reference.ratio_step


# one temperature

@pytest.mark.parametrize("codes", ORDERS)
def test_one_temperature_puts_vref_on_target(codes):
    result = trim.one_temperature(NOMINAL, codes)

    assert result.slope_code == 69
    assert result.slope_code == round(NOMINAL.one_temperature_code())
    assert result.level_code == trim.LEVEL_MID
    assert abs(result.read_back.vref_v - trim.TARGET_V) <= NOMINAL.step_v / 2
    assert result.read_back == trim.Reading(69, 32, 27.0, NOMINAL(69, 32, 27.0))
    assert [r.slope_code for r in result.readings] == list(codes)
    assert all((r.level_code, r.temp_c) == (32, 27.0) for r in result.readings)


def test_one_temperature_is_alike_in_either_order():
    low_first, high_first = (trim.one_temperature(NOMINAL, codes) for codes in ORDERS)
    assert (low_first.slope_code, low_first.read_back) == (high_first.slope_code, high_first.read_back)


def test_one_temperature_reads_twice_then_writes_the_code():
    tester = Log(NOMINAL)
    trim.one_temperature(tester)
    assert tester.calls == [(32, 32, 27.0), (96, 32, 27.0), (69, 32, 27.0)]


def test_one_temperature_leaves_the_tilt():
    result = trim.one_temperature(NOMINAL)
    tilt_ppm = abs(NOMINAL.tilt_v_per_c + NOMINAL.step_v * 5 / (27.0 + KELVIN)) / trim.TARGET_V * 1e6
    assert trimmed_tc(NOMINAL, result) == pytest.approx(tilt_ppm, rel=0.1)


def test_one_temperature_refuses_a_target_below_the_range():
    reference = replace(NOMINAL, v0=1.0615)
    assert reference.one_temperature_code() < -0.5
    with pytest.raises(TrimError, match="slope code -14 is outside"):
        trim.one_temperature(reference)


def test_one_temperature_refuses_a_target_above_the_range():
    reference = replace(NOMINAL, v0=0.990)
    assert reference.one_temperature_code() > 127.5
    with pytest.raises(TrimError, match="outside 0..127"):
        trim.one_temperature(reference)


# two temperatures

@pytest.mark.parametrize("codes", ORDERS)
def test_two_temperatures_centre_the_box_and_put_vref_on_target(codes):
    result = trim.two_temperatures(NOMINAL, codes, bow_v=NOMINAL.centred_bow_v(), level_ratio_step=NOMINAL.ratio_step)

    assert NOMINAL.zero_slope_code() == pytest.approx(81.0, abs=1e-9)
    assert result.slope_code == 81
    assert result.level_code == round(two_temperature_level(NOMINAL, 81))
    assert result.level_code == 10
    assert trimmed_tc(NOMINAL, result) <= NOMINAL.bow_tc_ppm() * (1 + 1e-6)
    assert abs(result.read_back.vref_v - trim.TARGET_V) <= trim.TARGET_V * NOMINAL.ratio_step / 2
    assert result.read_back == trim.Reading(81, 10, 27.0, NOMINAL(81, 10, 27.0))
    assert result.zero_slope_margin_codes == pytest.approx(127 - 81, abs=1e-9)


def test_two_temperatures_are_alike_in_either_order():
    low_first, high_first = (trim.two_temperatures(NOMINAL, codes) for codes in ORDERS)
    assert (low_first.slope_code, low_first.level_code, low_first.read_back) == (
        high_first.slope_code, high_first.level_code, high_first.read_back)
    assert low_first.zero_slope_margin_codes == pytest.approx(high_first.zero_slope_margin_codes, abs=1e-9)


def test_two_temperatures_take_five_readings_then_write_both_codes():
    tester = Log(NOMINAL)
    result = trim.two_temperatures(tester)
    assert tester.calls == [(32, 32, 27.0), (96, 32, 27.0), (32, 32, 85.0), (96, 32, 85.0),
                            (result.slope_code, 32, 27.0), (result.slope_code, result.level_code, 27.0)]
    assert len(result.readings) == 5


def test_a_code_between_two_steps_rounds_to_the_nearer():
    reference = replace(NOMINAL, tilt_v_per_c=-17.3 * NOMINAL.step_v / (27.0 + KELVIN))
    result = trim.two_temperatures(reference, bow_v=reference.centred_bow_v(), level_ratio_step=reference.ratio_step)

    # half a code of tilt is left over at most
    residual_ppm = 0.3 * reference.step_v / (27.0 + KELVIN) / trim.TARGET_V * 1e6
    assert result.slope_code == 81
    assert result.zero_slope_margin_codes == pytest.approx(127 - 81.3, abs=1e-9)
    assert trimmed_tc(reference, result) <= reference.bow_tc_ppm() + residual_ppm * 1.001


def test_without_the_bow_term_the_ends_at_27_c_and_85_c_meet():
    result = trim.two_temperatures(NOMINAL, level_ratio_step=NOMINAL.ratio_step)
    unrounded = NOMINAL.zero_slope_code() - NOMINAL.centred_bow_v() * (27.0 + KELVIN) / (NOMINAL.step_v * 58.0)
    assert result.slope_code == round(unrounded)
    assert result.slope_code == 82
    assert result.zero_slope_margin_codes == pytest.approx(127 - unrounded, abs=1e-6)


def test_the_trimmed_tc_beats_the_one_temperature_trim():
    one = trim.one_temperature(NOMINAL)
    two = trim.two_temperatures(NOMINAL, bow_v=NOMINAL.centred_bow_v(), level_ratio_step=NOMINAL.ratio_step)
    assert trimmed_tc(NOMINAL, two) < 2.5 < trimmed_tc(NOMINAL, one)


def test_the_zero_slope_margin_is_given_outside_the_range():
    reference = replace(NOMINAL, tilt_v_per_c=-70.0 * NOMINAL.step_v / (27.0 + KELVIN))
    found = trim.zero_slope(reference, bow_v=reference.centred_bow_v())
    assert found.code == pytest.approx(134.0, abs=1e-6)
    assert found.margin_codes == pytest.approx(-7.0, abs=1e-6)
    with pytest.raises(TrimError, match="slope code 134 is outside"):
        trim.two_temperatures(reference, bow_v=reference.centred_bow_v())


def test_the_zero_slope_margin_below_the_range():
    reference = replace(NOMINAL, tilt_v_per_c=66.2 * NOMINAL.step_v / (27.0 + KELVIN))
    assert trim.zero_slope(reference, bow_v=reference.centred_bow_v()).margin_codes == pytest.approx(-2.2, abs=1e-6)
    with pytest.raises(TrimError, match="slope code -2 is outside"):
        trim.two_temperatures(reference, bow_v=reference.centred_bow_v())


@pytest.mark.parametrize("v0, expected", [(1.024 * 1.0095 - 17 * 0.48e-3, "level code -6 is outside"),
                                          (1.024 * 0.9910 - 17 * 0.48e-3, "level code 69 is outside")])
def test_two_temperatures_refuse_a_level_code_outside_the_range(v0, expected):
    reference = replace(NOMINAL, v0=v0)
    with pytest.raises(TrimError, match=expected):
        trim.two_temperatures(reference, bow_v=reference.centred_bow_v(), level_ratio_step=reference.ratio_step)


# the tests catch a procedure with a wrong gain, sign or edge

def doubled(line_through):
    def wrong(first, second):
        _, slope = line_through(first, second)
        return first.vref_v - 2 * slope * first.slope_code, 2 * slope
    return wrong


def negated(line_through):
    def wrong(first, second):
        _, slope = line_through(first, second)
        return first.vref_v + slope * first.slope_code, -slope
    return wrong


@pytest.mark.parametrize("mutant", [doubled, negated])
@pytest.mark.parametrize("codes", ORDERS)
def test_a_wrong_gain_or_sign_moves_the_codes(monkeypatch, mutant, codes):
    monkeypatch.setattr(trim, "line_through", mutant(trim.line_through))
    bow = NOMINAL.centred_bow_v()

    try:
        one = trim.one_temperature(NOMINAL, codes).slope_code
    except TrimError:
        one = None
    try:
        two = trim.two_temperatures(NOMINAL, codes, bow_v=bow, level_ratio_step=NOMINAL.ratio_step)
        two = (two.slope_code, two.level_code)
    except TrimError:
        two = None
    assert one != 69
    assert two != (81, 10)


def test_a_swapped_edge_moves_the_margin(monkeypatch):
    monkeypatch.setattr(trim, "slope_margin", lambda code: min(code, trim.SLOPE_CODES - 1 + code))
    result = trim.two_temperatures(NOMINAL, bow_v=NOMINAL.centred_bow_v(), level_ratio_step=NOMINAL.ratio_step)
    assert result.zero_slope_margin_codes != pytest.approx(127 - 81, abs=1e-9)


def test_a_reference_with_twice_the_step_gives_its_own_code():
    reference = replace(NOMINAL, step_v=2 * NOMINAL.step_v)
    assert trim.one_temperature(reference).slope_code == round(reference.one_temperature_code()) == 67


# refused readings and codes

@pytest.mark.parametrize("garbled", [math.nan, None, "1.024", math.inf, -math.inf, True, 0.0, 1.2, [1.024]])
@pytest.mark.parametrize("procedure", [trim.one_temperature, trim.two_temperatures])
def test_a_garbled_reading_is_refused(procedure, garbled):
    def tester(slope_code, level_code, temp_c):
        if slope_code == trim.READ_SLOPE_CODES[1]:
            return garbled
        return NOMINAL(slope_code, level_code, temp_c)

    with pytest.raises(TrimError, match="reading at slope 96"):
        procedure(tester)


@pytest.mark.parametrize("procedure", [trim.one_temperature, trim.two_temperatures])
def test_a_missing_reading_is_refused(procedure):
    def tester(slope_code, level_code, temp_c):
        if temp_c == 27.0 and slope_code not in trim.READ_SLOPE_CODES:
            raise OSError("no answer from the tester")
        return NOMINAL(slope_code, level_code, temp_c)

    with pytest.raises(TrimError, match="no reading at slope .* no answer"):
        procedure(tester)


def test_a_reading_just_inside_the_window_is_taken():
    assert trim.check_reading(1.024 * 1.0999, "here") == pytest.approx(1.1263, abs=1e-4)
    with pytest.raises(TrimError):
        trim.check_reading(1.024 * 1.1001, "here")
    with pytest.raises(TrimError):
        trim.check_reading(1.024 * 0.8999, "here")


@pytest.mark.parametrize("codes", [(-1, 96), (32, 128), (32.0, 96), (32, 32)])
def test_reading_codes_are_checked(codes):
    tester = Log(NOMINAL)
    with pytest.raises(TrimError):
        trim.one_temperature(tester, codes)
    assert all(0 <= call[0] <= 127 for call in tester.calls)


@pytest.mark.parametrize("slope_code, level_code", [(128, 32), (-1, 32), (64, 64), (64, -1), (64, True), (64.5, 32)])
def test_a_code_outside_its_range_is_never_written(slope_code, level_code):
    tester = Log(NOMINAL)
    with pytest.raises(TrimError):
        trim.take_reading(tester, slope_code, level_code, 27.0)
    assert tester.calls == []


def test_the_edges_of_the_ranges_are_taken():
    for slope_code, level_code in [(0, 0), (127, 63), (np.int64(127), np.int64(0))]:
        reading = trim.take_reading(NOMINAL, slope_code, level_code, 27.0)
        assert (reading.slope_code, reading.level_code) == (slope_code, level_code)


def test_a_flat_slope_dac_is_refused():
    with pytest.raises(TrimError, match="does not move"):
        trim.one_temperature(replace(NOMINAL, step_v=0.0))


def test_a_slope_dac_that_does_not_tilt_is_refused():
    def level_shift(slope_code, level_code, temp_c):
        return NOMINAL(64, level_code, temp_c) + 0.48e-3 * (slope_code - 64)

    with pytest.raises(TrimError, match="do not tilt"):
        trim.zero_slope(level_shift)


def test_the_margin_is_the_distance_to_the_nearer_end():
    assert trim.slope_margin(63.5) == 63.5
    assert trim.slope_margin(120.0) == 7.0
    assert trim.slope_margin(2.25) == 2.25
    assert trim.slope_margin(-3.0) == -3.0
    assert trim.slope_margin(130.0) == -3.0


def test_half_a_code_rounds_up():
    assert trim.nearest_code(68.5) == 69
    assert trim.nearest_code(67.5) == 68
    assert trim.nearest_code(-0.5) == 0
    with pytest.raises(TrimError):
        trim.nearest_code(math.nan)
