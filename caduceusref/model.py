"""Model of VREF: the Brokaw core with its curvature branch, base divider, tap and buffer.

With Q1 and Q2 at equal collector currents, Q2's emitter current is the difference of the two
base-emitter voltages over R1, and R2 carries both emitter currents and the curvature current:

    VBG = VBE1 + (R2/R1) (1 + IE1/IE2) dVBE + (R2/RC) (VBE1 - VBE3) + R2 I_trim

where dVBE = VBE1 - VBE2 is VT ln 8 for ideal units at equal currents. Q3 runs at the
temperature-independent current I_Z plus what RC returns to it, so VBE1 - VBE3 carries the T ln T
bow of opposite sign. The slope trim steers I_trim = s(code) IC1 into E, a share of Q1's collector
current that the mirror copies, so its term tilts VBG as the PTAT term does. The divider lifts VBG
to VCORE, and the tap runs from VCORE through RT1, the level trim's string RS and RT2 to VSS. VTAP
sits at a fixed point f_tap of the string and feeds the curvature bias, and the buffer follows VTRIM,
the point f(code) that the level code picks:

    VCORE = VBG (1 + RB1/RB2) + RB1 (IB1 + IB2 + IB3)
    VTAP = VCORE (RT2 + f_tap RS) / (RT1 + RS + RT2)
    VTRIM = VCORE (RT2 + f(code) RS) / (RT1 + RS + RT2)
    VREF = A VTRIM + Vos

Every parameter comes from a block simulation at the corner (caduceusref.model_bench): the
base-emitter voltage and base current of a Q1, Q2 and Q3 unit against collector current, the core's
resistor strings, the collector current ratio that the loads and the core amplifier hold, I_Z per
volt of VTAP, each slope bit's current over IC1, each level tap's place on the string, and the
buffer's gain and offset. A voltage can be added at VCORE and at VTAP, where the
noise of the core and of the tap enters, so that the model's sensitivities carry them to VREF.
"""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
EMITTER_RATIO = 8

SLOPE_BITS = 7
LEVEL_BITS = 6
MID_SLOPE_CODE = 1 << (SLOPE_BITS - 1)
MID_LEVEL_CODE = 1 << (LEVEL_BITS - 1)

# the core's loop through VTAP and I_Z is weak, so a few passes settle it far below a microvolt
CURVATURE_PASSES = 8
CURVATURE_TOLERANCE_V = 1e-9

# the root search stays this far (in ln of current) inside a unit table, clear of rounding at its ends
EDGE = 1e-9


class ModelError(Exception):
    """Parameters that can't give an operating point, or a unit table unfit for the model."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def ptat_term(temp_c, ratio=EMITTER_RATIO):
    """dVBE of ideal units at equal collector currents, VT ln 8."""
    return thermal_voltage(temp_c) * math.log(ratio)


class Unit:
    """One npn13G2 unit at one temperature: VBE and base current against collector current."""

    def __init__(self, collector_a, vbe_v, base_a):
        collector_a, vbe_v, base_a = (np.asarray(values, dtype=float) for values in (collector_a, vbe_v, base_a))
        if not (collector_a.shape == vbe_v.shape == base_a.shape) or collector_a.ndim != 1 or collector_a.size < 4:
            raise ModelError("a unit table needs at least 4 points of collector current, VBE and base current")
        if not (np.all(np.isfinite(collector_a)) and np.all(np.isfinite(vbe_v)) and np.all(np.isfinite(base_a))):
            raise ModelError("a unit table holds NaN or an infinite value")
        if np.any(collector_a <= 0) or np.any(base_a <= 0):
            raise ModelError("a unit table holds a collector or base current that is not positive")
        order = np.argsort(collector_a)
        collector_a, vbe_v, base_a = collector_a[order], vbe_v[order], base_a[order]
        if np.any(np.diff(collector_a) <= 0) or np.any(np.diff(vbe_v) <= 0):
            raise ModelError("VBE does not rise with collector current in a unit table")
        self.low, self.high = collector_a[0], collector_a[-1]
        self._vbe = CubicSpline(np.log(collector_a), vbe_v)
        self._log_base = CubicSpline(np.log(collector_a), np.log(base_a))

    def _check(self, current):
        if not self.low <= current <= self.high:
            raise ModelError(f"{current:.4g} A lies outside the unit table ({self.low:.3g} A to {self.high:.3g} A)")

    def vbe(self, current):
        self._check(current)
        return float(self._vbe(math.log(current)))

    def base(self, current):
        self._check(current)
        return float(math.exp(self._log_base(math.log(current))))


@dataclass
class CoreParameters:
    """The model's parameters at one temperature, each from a block simulation at the corner."""
    temp_c: float
    q1: Unit
    q2: Unit
    q3: Unit
    q1_units: int
    q2_units: int
    q3_units: int
    r1: float
    r2: float
    rc: float
    rb1: float
    rb2: float
    rt1: float
    rt2: float
    collector_ratio: float
    iz_per_volt: float
    buffer_gain: float
    buffer_offset_v: float
    string_ohm: float = 0.0
    tap_fraction: float = 0.0
    level_fractions: tuple = (0.0,) * (1 << LEVEL_BITS)
    slope_ratios: tuple = (0.0,) * SLOPE_BITS
    slope_code: int = MID_SLOPE_CODE
    level_code: int = MID_LEVEL_CODE
    vcore_offset_v: float = 0.0
    vtap_offset_v: float = 0.0
    trim_offset_a: float = 0.0


@dataclass
class CoreSolution:
    temp_c: float
    q1_current: float
    q2_current: float
    q3_current: float
    vbe1: float
    delta_vbe: float
    ptat_v: float
    curvature_v: float
    trim_current: float
    trim_v: float
    vbg: float
    base_current: float
    vcore: float
    vtap: float
    vtrim: float
    iz: float
    vref: float


def code_bits(code, bits):
    """The bits of a trim code, least significant first."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code < 1 << bits):
        raise ModelError(f"{code} is not a {bits}-bit code")
    return [(int(code) >> k) & 1 for k in range(bits)]


def slope_share(p):
    """I_trim over IC1 at the slope code, each bit's share summed."""
    if len(p.slope_ratios) != SLOPE_BITS:
        raise ModelError(f"the slope trim has {len(p.slope_ratios)} bits, not {SLOPE_BITS}")
    return sum(bit * ratio for bit, ratio in zip(code_bits(p.slope_code, SLOPE_BITS), p.slope_ratios))


def level_fraction(p):
    """VTRIM's place on the level string at the level code, 0 at VTAP_LO and 1 at VTAP_HI."""
    if len(p.level_fractions) != 1 << LEVEL_BITS:
        raise ModelError(f"the level trim has {len(p.level_fractions)} taps, not {1 << LEVEL_BITS}")
    code_bits(p.level_code, LEVEL_BITS)
    return p.level_fractions[p.level_code]


def _solve_q1(p):
    """Q1's unit current at which Q2's emitter current through R1 equals dVBE over R1."""
    def balance(log_current):
        q1_current = math.exp(log_current)
        q2_current = q1_current * p.collector_ratio
        q2_emitter = p.q2_units * (q2_current + p.q2.base(q2_current))
        return p.q1.vbe(q1_current) - p.q2.vbe(q2_current) - p.r1 * q2_emitter

    low = math.log(max(p.q1.low, p.q2.low / p.collector_ratio)) + EDGE
    high = math.log(min(p.q1.high, p.q2.high / p.collector_ratio)) - EDGE
    if balance(low) * balance(high) > 0:
        raise ModelError(f"no Q1 current in the unit tables balances R1 at {p.temp_c:g} C")
    return math.exp(brentq(balance, low, high, xtol=1e-12, rtol=1e-12))


def _solve_q3(p, vbe1, iz):
    """Q3's unit current, I_Z plus what RC returns from E to E3."""
    def balance(log_current):
        q3_current = math.exp(log_current)
        return p.q3_units * (q3_current + p.q3.base(q3_current)) - iz - (vbe1 - p.q3.vbe(q3_current)) / p.rc

    low, high = math.log(p.q3.low) + EDGE, math.log(p.q3.high) - EDGE
    if balance(low) * balance(high) > 0:
        raise ModelError(f"no Q3 current in the unit table carries I_Z at {p.temp_c:g} C")
    return math.exp(brentq(balance, low, high, xtol=1e-12, rtol=1e-12))


def solve_core(p):
    """VREF at one temperature from the equations above."""
    q1_current = _solve_q1(p)
    q2_current = q1_current * p.collector_ratio
    vbe1 = p.q1.vbe(q1_current)
    delta_vbe = vbe1 - p.q2.vbe(q2_current)
    q1_emitter = p.q1_units * (q1_current + p.q1.base(q1_current))
    q2_emitter = p.q2_units * (q2_current + p.q2.base(q2_current))

    # brokaw relation, the ptat part and the slope trim
    ptat_v = p.r2 / p.r1 * (1 + q1_emitter / q2_emitter) * delta_vbe
    trim_current = slope_share(p) * p.q1_units * q1_current + p.trim_offset_a
    trim_v = p.r2 * trim_current

    # tap and level string
    chain = p.rt1 + p.string_ohm + p.rt2
    tap_ratio = (p.rt2 + p.tap_fraction * p.string_ohm) / chain
    trim_ratio = (p.rt2 + level_fraction(p) * p.string_ohm) / chain

    # curvature branch, through its loop via vtap and i_z
    # first pass from the tap without the curvature term and the base current
    vtap = None
    iz = p.iz_per_volt * (vbe1 + ptat_v + trim_v) * (1 + p.rb1 / p.rb2) * tap_ratio
    for _ in range(CURVATURE_PASSES):
        q3_current = _solve_q3(p, vbe1, iz)
        curvature_v = p.r2 / p.rc * (vbe1 - p.q3.vbe(q3_current))
        vbg = vbe1 + ptat_v + curvature_v + trim_v

        # divider, tap and buffer
        base_current = (p.q1_units * p.q1.base(q1_current) + p.q2_units * p.q2.base(q2_current)
                        + p.q3_units * p.q3.base(q3_current))
        vcore = vbg * (1 + p.rb1 / p.rb2) + p.rb1 * base_current + p.vcore_offset_v
        previous, vtap = vtap, vcore * tap_ratio + p.vtap_offset_v
        vtrim = vcore * trim_ratio + p.vtap_offset_v
        iz = p.iz_per_volt * vtap
        if previous is not None and abs(vtap - previous) < CURVATURE_TOLERANCE_V:
            break
    else:
        raise ModelError(f"the curvature loop through VTAP did not settle at {p.temp_c:g} C")

    return CoreSolution(
        temp_c=p.temp_c, q1_current=q1_current, q2_current=q2_current, q3_current=q3_current,
        vbe1=vbe1, delta_vbe=delta_vbe, ptat_v=ptat_v, curvature_v=curvature_v, trim_current=trim_current,
        trim_v=trim_v, vbg=vbg, base_current=base_current, vcore=vcore, vtap=vtap, vtrim=vtrim, iz=iz,
        vref=p.buffer_gain * vtrim + p.buffer_offset_v,
    )


def vref_curve(parameters):
    """VREF at each temperature of a list of CoreParameters, in their order."""
    return [solve_core(p) for p in parameters]


def at_codes(parameters, slope_code, level_code):
    """The same parameters with the trim register at the given codes."""
    code_bits(slope_code, SLOPE_BITS)
    code_bits(level_code, LEVEL_BITS)
    return [replace(p, slope_code=slope_code, level_code=level_code) for p in parameters]


def vref_at(parameters, slope_code, level_code):
    """VREF in volts at each temperature of the parameters, at one slope and one level code."""
    return np.array([solve_core(p).vref for p in at_codes(parameters, slope_code, level_code)])


def sensitivity(p, change, step, output="vref"):
    """d(output) per unit of a parameter change at one temperature: change(p, step) returns the changed parameters.

    output names a field of CoreSolution, VREF unless told."""
    return (getattr(solve_core(change(p, step)), output) - getattr(solve_core(change(p, -step)), output)) / (2 * step)


class ShiftedUnit:
    """A unit whose VBE is moved by a fixed voltage, as a change of its saturation current would move it."""

    def __init__(self, unit, shift_v):
        self.unit, self.shift_v = unit, shift_v
        self.low, self.high = unit.low, unit.high

    def vbe(self, current):
        return self.unit.vbe(current) + self.shift_v

    def base(self, current):
        return self.unit.base(current)


class ScaledUnit:
    """A unit whose saturation current is scaled, so that it reaches each VBE at scale times the current."""

    def __init__(self, unit, scale):
        if not scale > 0:
            raise ModelError(f"a saturation current can't be scaled by {scale}")
        self.unit, self.scale = unit, scale
        self.low, self.high = unit.low * scale, unit.high * scale

    def vbe(self, current):
        return self.unit.vbe(current / self.scale)

    def base(self, current):
        return self.unit.base(current)


def shift_vbe(group):
    """A change of VBE of every unit of one group (q1, q2 or q3), by step volts."""
    return lambda p, step: replace(p, **{group: ShiftedUnit(getattr(p, group), step)})


def scale_is(group):
    """A relative change of the saturation current of every unit of one group (q1, q2 or q3)."""
    return lambda p, step: replace(p, **{group: ScaledUnit(getattr(p, group), 1 + step)})


def scale_resistor(name):
    """A relative change of one resistor string (r1, r2, rc, rb1, rb2, rt1, rt2 or string_ohm)."""
    return lambda p, step: replace(p, **{name: getattr(p, name) * (1 + step)})


def scale_collector_ratio(p, step):
    return replace(p, collector_ratio=p.collector_ratio * (1 + step))


def scale_iz(p, step):
    return replace(p, iz_per_volt=p.iz_per_volt * (1 + step))


def add_buffer_offset(p, step):
    return replace(p, buffer_offset_v=p.buffer_offset_v + step)


def add_vcore_offset(p, step):
    """A voltage added to VCORE after the divider, as a noise source of the core would add it."""
    return replace(p, vcore_offset_v=p.vcore_offset_v + step)


def add_vtap_offset(p, step):
    """A voltage added to VTAP and VTRIM after the tap, as the tap's own noise would add it."""
    return replace(p, vtap_offset_v=p.vtap_offset_v + step)


def scale_trim_current(p, step):
    """A relative change of every slope bit's current, as a change of the trim's mirror ratio would make it."""
    return replace(p, slope_ratios=tuple(ratio * (1 + step) for ratio in p.slope_ratios))


def add_trim_current(p, step):
    """A current added to the slope trim's into E, as the trim's own noise would add it."""
    return replace(p, trim_offset_a=p.trim_offset_a + step)
