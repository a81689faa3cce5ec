"""Block simulations for the model's parameters, and the model against the whole circuit on transistors."""

import argparse
import math
import sys
from dataclasses import dataclass, replace

import numpy as np

from caduceusref import blocks, corenet, mismatch, model, noise_model, spiceio, tc
from caduceusref.blocks import BlockSimError
from caduceusref.spiceio import SpiceDataError

# a grid of 1 C, so that 27 C and every corner's temperature are points of it
TEMPERATURES_C = np.arange(-20.0, 85.0 + 1e-9, 1.0)
SWEEP = "dc temp -20 85 1"

# unit currents, ten a decade, wide enough for every corner's collector and curvature currents and the population's draws
UNIT_CURRENTS_A = 10.0 ** np.linspace(-7.7, -5.5, 23)
BASE_V = 1.0
PRECISE = ".option reltol=1e-7 vntol=1e-10"
PRECISE_UNITS = ".option reltol=1e-7 abstol=1e-15 vntol=1e-10"

# forcing levels of the resistor strings near their voltages in the circuit: the forced ports, the port whose
# source current is the string's, and the string's far end; the other ends are held so that no other string
# draws from that port
STRINGS = {
    "r1": ({"E2": 0.43, "E": 0.38}, "E2", "E"),
    "r2": ({"E": 0.38}, "E", "VSS"),
    "rc": ({"E3": 0.40, "E": 0.38}, "E3", "E"),
    "rb1": ({"VCORE": 1.12, "VBG": 0.99, "VTAP_HI": 1.12}, "VCORE", "VBG"),
    "rb2": ({"VBG": 0.99, "VCORE": 0.99}, "VBG", "VSS"),
    "rt1": ({"VCORE": 1.12, "VTAP_HI": 1.032, "VBG": 1.12}, "VCORE", "VTAP_HI"),
    "rt2": ({"VTAP_LO": 1.016}, "VTAP_LO", "VSS"),
}

# the 1.024 V range's target sets the tap at which the bias blocks are simulated
VTAP_TARGET_V = 1.024
TAP_STEP_V = 0.01

# codes at which the bench gives the model's trim ranges
SLOPE_CODES = (0, model.MID_SLOPE_CODE, (1 << model.SLOPE_BITS) - 1)
LEVEL_CODES = (0, model.MID_LEVEL_CODE, (1 << model.LEVEL_BITS) - 1)

# the level string between the tap's ends near their voltages at the mid code
LEVEL_ENDS_V = (1.032, 1.016)

# devices whose gm/I sets each matched group's mismatch, in the bias block's instance names
GM_OVER_I_DEVICES = {
    "loads_mirror": "xloads.xmp_mirror_a",
    "amp_pair": "xamp.xmn_in_d2",
    "curv_pair": "xcurv.xmp_in_tap",
    "curv_load": "xcurv.xmn_load_d",
    "curv_sink": "xcurv.xmn_ref",
    "curv_copy": "xcurv.xmp_ref",
    "buffer_pair": "xbuffer.xmp_in_tap",
    "buffer_load": "xbuffer.xmn_load_d",
}
MOS_MODELS = {"xmp": "sg13_hv_pmos", "xmn": "sg13_hv_nmos"}
MISMATCH_C = 27.0
D2_STEP_V = 0.01


@dataclass
class Bias:
    collector_ratio: np.ndarray
    iz_per_volt: np.ndarray
    buffer_gain: np.ndarray
    buffer_offset_v: np.ndarray
    buffer_gain_2v048: np.ndarray
    gm_over_i: dict
    ratio_per_d2_volt: np.ndarray
    slope_ratios: np.ndarray


@dataclass
class Level:
    string_ohm: np.ndarray
    tap_fraction: np.ndarray
    fractions: np.ndarray


def temperature_index(temp_c):
    """The index of a temperature on the model's grid, which must hold it exactly."""
    matches = np.flatnonzero(np.abs(TEMPERATURES_C - temp_c) < 1e-9)
    if matches.size != 1:
        raise ValueError(f"{temp_c:g} C is not a point of the model's temperature grid")
    return int(matches[0])


def device_probe(path, quantity):
    """The ngspice name of a kit MOS's operating-point quantity, for example its gm."""
    leaf, name = path.rsplit(".", 1)
    return f"@n.{leaf}.{name}.n{MOS_MODELS[name[:3]]}[{quantity}]"


def sweep_table(path, columns):
    """A table of the temperature sweep, on the rising temperature axis and on the model's grid."""
    _, data = spiceio.read_table(path, scale="temp-sweep", columns=columns)
    if data[0, 0] > data[-1, 0]:
        data = data[::-1]
    if data.shape[0] != TEMPERATURES_C.size or np.max(np.abs(data[:, 0] - TEMPERATURES_C)) > 1e-6:
        raise SpiceDataError(f"{path}: the sweep is not -20 C to 85 C in steps of 1 C")
    return data[:, 1:]


def _pwl_of_temperature(values):
    """A behavioural source's value against the circuit temperature.

    ngspice takes only literal points in pwl(), and reads -20 as an expression, so the axis is offset."""
    points = ", ".join(f"{t + 100:g}, {v:.9g}" for t, v in zip(TEMPERATURES_C, values))
    return f"pwl(temper + 100, {points})"


def unit_tables(context, core):
    """VBE and base current of one unit of each group against collector current, at every temperature."""
    lines = []
    for group, description in core.groups.items():
        lines += [
            f"vb_{group} b_{group} 0 {BASE_V}",
            f"vc_{group} c_{group} 0 {BASE_V}",
            f"ie_{group} e_{group} 0 dc 1u",
            f"x{group} c_{group} b_{group} e_{group} 0 {description.device}",
        ]
    # sign-off's reltol of 1e-4 would leave tens of microvolts of VBE unsettled, far too coarse for dVBE
    lines += [PRECISE_UNITS, ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, current in enumerate(UNIT_CURRENTS_A):
        lines += [f"alter ie_{group} dc = {current:.6e}" for group in core.groups]
        lines += [SWEEP, f"wrdata units_{index:02d}.txt "
                  + " ".join(f"v(e_{g}) i(vc_{g}) i(vb_{g})" for g in core.groups)]
    lines += [".endc"]
    blocks.run_deck(context, "units", "model block: one unit of q1, q2 and q3 at forced emitter currents", "\n".join(lines))

    collector = {group: [] for group in core.groups}
    vbe = {group: [] for group in core.groups}
    base = {group: [] for group in core.groups}
    for index in range(UNIT_CURRENTS_A.size):
        data = sweep_table(context.folder / f"units_{index:02d}.txt", 3 * len(core.groups))
        for k, group in enumerate(core.groups):
            vbe[group].append(BASE_V - data[:, 3 * k])
            collector[group].append(-data[:, 3 * k + 1])
            base[group].append(-data[:, 3 * k + 2])
    units = []
    for t in range(TEMPERATURES_C.size):
        units.append({group: model.Unit([row[t] for row in collector[group]], [row[t] for row in vbe[group]],
                                        [row[t] for row in base[group]]) for group in core.groups})
    return units


def resistor_strings(context, core):
    """Each string of the core's resistor network against temperature, the others left floating."""
    lines = [corenet.resistor_network(core), PRECISE]
    for name, (forced, measured, _) in STRINGS.items():
        nodes = [f"{name}_{port.lower()}" if port != "VSS" else "0" for port in corenet.NETWORK_PORTS]
        lines.append(f"xnet_{name} {' '.join(nodes)} core_resistors")
        lines += [f"v_{name}_{port.lower()} {name}_{port.lower()} 0 {value}" for port, value in forced.items()]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", SWEEP,
              "wrdata strings.txt " + " ".join(f"i(v_{name}_{measured.lower()})" for name, (_, measured, _) in STRINGS.items()),
              ".endc"]
    blocks.run_deck(context, "strings", "model block: the core's resistor strings", "\n".join(lines))

    data = sweep_table(context.folder / "strings.txt", len(STRINGS))
    values = {}
    for k, (name, (forced, measured, far)) in enumerate(STRINGS.items()):
        across = forced[measured] - forced.get(far, 0.0)
        current = -data[:, k]
        if np.any(current <= 0):
            raise SpiceDataError(f"strings.txt: string {name} carries no current from {measured}")
        values[name] = across / current
    return values


def code_pins(code, bits):
    """The true and complement pins of a trim code at VDD or VSS, most significant bit first."""
    levels = ["vdd" if bit else "0" for bit in reversed(model.code_bits(code, bits))]
    return levels + ["0" if level == "vdd" else "vdd" for level in levels]


def level_string(context, segments, vtap_index):
    """The level trim's string with its ends held, and the voltage of each tap, against temperature.

    The tree of transmission gates carries no current, so the string alone gives every code's VTRIM."""
    high, low = LEVEL_ENDS_V
    taps = len(segments) + 1
    lines = [f"vhigh tap{taps - 1} 0 {high}", f"vlow tap0 0 {low}"]
    for index, (segment, upward) in enumerate(segments):
        nodes = f"tap{index + 1} tap{index}" if upward else f"tap{index} tap{index + 1}"
        parameters = " ".join(f"{key}={value}" for key, value in segment.parameters.items())
        lines.append(f"xsegment{index + 1} {nodes} 0 {segment.model} {parameters}")
    lines += [PRECISE, ".control", "set wr_singlescale", "set wr_vecnames", SWEEP, "let string = -i(vhigh)",
              "wrdata level.txt string " + " ".join(f"v(tap{k})" for k in range(taps)), ".endc"]
    blocks.run_deck(context, "level", "model block: the level trim's string", "\n".join(lines))
    return read_level(context.folder / "level.txt", vtap_index)


def read_level(path, vtap_index):
    """The string's resistance, VTAP's place and each code's place on it, from the level block's table."""
    high, low = LEVEL_ENDS_V
    codes = 1 << model.LEVEL_BITS
    data = sweep_table(path, codes + 1)
    if np.any(data[:, 0] <= 0):
        raise SpiceDataError(f"{path}: the level string carries no current from VTAP_HI")
    fractions = (data[:, 1:] - low) / (high - low)
    if np.any(np.diff(fractions, axis=1) <= 0) or np.any(np.abs(fractions[:, [0, -1]] - [0, 1]) > 1e-9):
        raise SpiceDataError(f"{path}: the taps do not rise from VTAP_LO to VTAP_HI")
    return Level(string_ohm=(high - low) / data[:, 0], tap_fraction=fractions[:, vtap_index], fractions=fractions)


def read_slope(path, collector):
    """Each slope bit's current into E over the collector current of Q1, from the bias block's table."""
    bits = sweep_table(path, model.SLOPE_BITS)
    if np.any(bits <= 0):
        raise SpiceDataError(f"{path}: a bit of the slope trim carries no current into E")
    return bits / np.asarray(collector)[:, None]


def bias_blocks(context, core, units, strings, level):
    """The loads with the core amplifier, the curvature bias, the slope trim and the buffer, with the core replaced
    by sources.

    Each collector sinks the ideal PTAT current VT ln 8 / R1 of its group. VTAP is held at the 1.024 V
    target, VCORE at the tap ratio above it, E3 one Q3 unit's VBE below the divider's VBG, and E one Q1
    unit's VBE below it, so every block sits near its own operating point. Each bit of the slope trim
    runs alone in a copy of its own, into E held.
    """
    ptat = np.array([model.ptat_term(t) for t in TEMPERATURES_C]) / strings["r1"]
    per_unit = ptat / core.groups["q1"].units
    chain = strings["rt1"] + level.string_ohm + strings["rt2"]
    vcore = VTAP_TARGET_V * chain / (strings["rt2"] + level.tap_fraction * level.string_ohm)
    vbg = vcore * strings["rb2"] / (strings["rb1"] + strings["rb2"])
    e3 = vbg - np.array([u["q3"].vbe(i) for u, i in zip(units, per_unit)])
    e = vbg - np.array([u["q1"].vbe(i) for u, i in zip(units, per_unit)])
    slope = []
    for bit in range(model.SLOPE_BITS):
        slope += [f"bslope{bit} e_slope{bit} 0 v = {_pwl_of_temperature(e)}",
                  f"xslope{bit} vdd 0 vgp vgpc e_slope{bit} "
                  + " ".join(code_pins(1 << bit, model.SLOPE_BITS)) + " trim_slope"]

    lines = [
        "vsupply vdd 0 {vdd}",
        "vrange range 0 0",
        "vrange_on range_on 0 {vdd}",
        f"bc1 c1 0 i = {_pwl_of_temperature(ptat)}",
        f"bc2 c2 0 i = {_pwl_of_temperature(ptat)}",
        f"bc3 c3 0 i = {_pwl_of_temperature(ptat)}",
        f"bvcore vcore 0 v = {_pwl_of_temperature(vcore)}",
        f"bve3 e3 0 v = {_pwl_of_temperature(e3)}",
        f"vtap vtap 0 {VTAP_TARGET_V}",
        f"vtap_low vtap_low 0 {VTAP_TARGET_V - TAP_STEP_V}",
        "* d2 held at the amplifier's reference, as the closed loop holds it, so the mirror's excess shows in vd2",
        "ed2 d2_offset 0 dref 0 1",
        "vd2_offset d2_offset d2_held 0",
        "vd2 d2_held d2 0",
        "xloads vdd 0 vcore c1 c2 c3 vgp d2 vgpc vcas vbp bgr_loads",
        "xamp vdd 0 d2 vcore nbias dref bgr_amp",
        "xstart vdd 0 vgp vcas nbias d2 bgr_start",
        "xcurv vdd 0 vtap e3 vbp vgpc vsense vsense curv_bias",
        "xrz vsense 0 curv_rz",
        "xbuffer vdd 0 vtap vref vref range vbp vgpc ref_buffer",
        "xbuffer_low vdd 0 vtap_low vref_low vref_low range vbp vgpc ref_buffer",
        "xbuffer_2v048 vdd 0 vtap vref_2v048 vref_2v048 range_on vbp vgpc ref_buffer",
        "xbuffer_2v048_low vdd 0 vtap_low vref_2v048_low vref_2v048_low range_on vbp vgpc ref_buffer",
        "cload vref 0 100p",
        "cload_low vref_low 0 100p",
        "cload_2v048 vref_2v048 0 100p",
        "cload_2v048_low vref_2v048_low 0 100p",
        *slope,
        ".control",
        f"option temp={MISMATCH_C:g}",
        "op",
        "print " + " ".join(device_probe(path, q) for path in GM_OVER_I_DEVICES.values() for q in ("gm", "ids"))
        + " > devices.txt",
        "set wr_singlescale", "set wr_vecnames", SWEEP,
        "let iz = -i(bve3)",
        "wrdata bias.txt i(vd2) iz v(vref) v(vref_low) v(vref_2v048) v(vref_2v048_low)",
        "wrdata slope.txt " + " ".join(f"i(bslope{bit})" for bit in range(model.SLOPE_BITS)),
        f"alter vd2_offset dc = {D2_STEP_V}",
        SWEEP,
        "wrdata bias_d2.txt i(vd2)",
        ".endc",
    ]
    blocks.run_deck(context, "bias", "model block: loads, core amplifier, curvature bias, slope trim and buffer "
                    "around a forced core",
                    "\n".join(lines))

    data = sweep_table(context.folder / "bias.txt", 6)
    gain = (data[:, 2] - data[:, 3]) / TAP_STEP_V
    gain_2v048 = (data[:, 4] - data[:, 5]) / TAP_STEP_V
    stepped = sweep_table(context.folder / "bias_d2.txt", 1)[:, 0]

    # gm/I of the matched groups, and the collector ratio's change per volt of offset at D2
    values = dict(spiceio.read_values(context.folder / "devices.txt"))
    gm_over_i = {}
    for group, path in GM_OVER_I_DEVICES.items():
        try:
            gm, ids = values[device_probe(path, "gm")], values[device_probe(path, "ids")]
        except KeyError as error:
            raise SpiceDataError(f"devices.txt: {error.args[0]} is missing") from None
        if not (math.isfinite(gm) and math.isfinite(ids)) or gm <= 0 or ids == 0:
            raise SpiceDataError(f"devices.txt: {path} has no operating point (gm {gm}, ids {ids})")
        gm_over_i[group] = gm / abs(ids)
    ratio_per_d2_volt = -(stepped - data[:, 0]) / ptat / D2_STEP_V

    return Bias(
        collector_ratio=1 - data[:, 0] / ptat,
        iz_per_volt=data[:, 1] / VTAP_TARGET_V,
        buffer_gain=gain,
        buffer_offset_v=data[:, 2] - gain * VTAP_TARGET_V,
        buffer_gain_2v048=gain_2v048,
        gm_over_i=gm_over_i,
        ratio_per_d2_volt=ratio_per_d2_volt,
        slope_ratios=read_slope(context.folder / "slope.txt", ptat),
    )


def rooted(path):
    """The lines of a bench include, its own includes named in full, since the deck runs in the run folder.

    A relative include names a file beside the including one, or one from the repository's root."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            beside = path.parent / words[1]
            line = f".include {beside if beside.is_file() else blocks.ROOT / words[1]}"
        lines.append(line)
    return lines


def whole_circuit(context):
    """VREF of the whole circuit on the 1.024 V range, -20 C to 85 C, from its settled operating point.

    The sweep leaves the corner's own temperature, in two legs from a corner inside the range, because an operating
    point solved afresh far from the settling transient's guesses can fail to converge."""
    root = blocks.ROOT
    if context.temp > 50:
        legs = [("whole.txt", "dc temp 85 -20 -1")]
    elif context.temp < 0:
        legs = [("whole.txt", SWEEP)]
    else:
        legs = [("whole_cold.txt", "dc temp 27 -20 -1"), ("whole_hot.txt", "dc temp 27 85 1")]
    sweeps = []
    for name, sweep in legs:
        sweeps += [sweep, f"wrdata {name} v(vref)"]
    lines = [
        "vsupply vdd_src 0 dc {vdd} pwl(0 0 10u {vdd})",
        "rsupply vdd_src vdd 1",
        "vrange range 0 0",
        "xdut vdd 0 range vref vddd slope6 slope5 slope4 slope3 slope2 slope1 slope0 level5 level4 level3 level2 level1 level0 caduceusref",
        f".include {root}/benches/trim_code.inc",
        "cload vref 0 100p",
        f".include {root}/benches/settle.inc",
        f".csparam target_v={VTAP_TARGET_V}",
        ".control",
        *rooted(root / "benches" / "settle_control.inc"),
        "save v(vref)",
        f".include {root}/benches/op_check.inc",
        "set wr_singlescale", "set wr_vecnames",
        *sweeps,
        ".endc",
    ]
    blocks.run_deck(context, "whole", "model bench: the whole circuit on transistors", "\n".join(lines), top_level=True)
    if len(legs) == 1:
        return sweep_table(context.folder / "whole.txt", 1)[:, 0]
    temperature, vref = tc.join_legs([tc.read_sweep(context.folder / name) for name, _ in legs])
    if temperature.size != TEMPERATURES_C.size or np.max(np.abs(temperature - TEMPERATURES_C)) > 1e-6:
        raise SpiceDataError("the whole circuit's sweep is not -20 C to 85 C in steps of 1 C")
    return vref


def parameters(core, units, strings, bias, level):
    return [
        model.CoreParameters(
            temp_c=float(t), q1=units[k]["q1"], q2=units[k]["q2"], q3=units[k]["q3"],
            q1_units=core.groups["q1"].units, q2_units=core.groups["q2"].units, q3_units=core.groups["q3"].units,
            r1=strings["r1"][k], r2=strings["r2"][k], rc=strings["rc"][k], rb1=strings["rb1"][k],
            rb2=strings["rb2"][k], rt1=strings["rt1"][k], rt2=strings["rt2"][k],
            collector_ratio=bias.collector_ratio[k], iz_per_volt=bias.iz_per_volt[k],
            buffer_gain=bias.buffer_gain[k], buffer_offset_v=bias.buffer_offset_v[k],
            string_ohm=level.string_ohm[k], tap_fraction=level.tap_fraction[k],
            level_fractions=tuple(level.fractions[k]), slope_ratios=tuple(bias.slope_ratios[k]),
        )
        for k, t in enumerate(TEMPERATURES_C)
    ]


def mismatch_budget(point, bias, index):
    """The standard deviation of VREF at 27 C from the kit's mismatch draws and the model's own sensitivities."""
    solution = model.solve_core(point)
    sensitivities = {}

    # a relative change of IS moves VBE by the unit's n VT, read off its table at its own current
    for group, current in (("q1", solution.q1_current), ("q2", solution.q2_current), ("q3", solution.q3_current)):
        unit = getattr(point, group)
        slope = (unit.vbe(current * 1.01) - unit.vbe(current / 1.01)) / (2 * math.log(1.01))
        sensitivities[group] = -slope * model.sensitivity(point, model.shift_vbe(group), 1e-4)
    for name in mismatch.CORE_STRINGS:
        sensitivities[name] = model.sensitivity(point, model.scale_resistor(name), 1e-3)
    ratio = model.sensitivity(point, model.scale_collector_ratio, 1e-4)
    sensitivities["loads_mirror"] = ratio
    sensitivities["amp_pair"] = ratio * bias.ratio_per_d2_volt[index]
    iz = model.sensitivity(point, model.scale_iz, 1e-3)
    sensitivities.update(curv_sink=iz, curv_copy=iz, rz=-iz, curv_pair=iz / solution.vtap, curv_load=iz / solution.vtap)

    # on the 1.024 V range the buffer follows VTAP, so its offsets add directly and its divider is out of the loop
    offset = model.sensitivity(point, model.add_buffer_offset, 1e-4)
    sensitivities.update(buffer_pair=offset, buffer_load=offset, rf1=0.0, rf2=0.0)

    kit = mismatch.read_kit()
    terms = mismatch.join(mismatch.design_sigmas(kit, bias.gm_over_i), sensitivities)
    return mismatch.combine(terms)


def apply_draw(point, draw, ratio_per_d2_volt):
    """The parameters at one temperature with one draw of every group of the mismatch budget applied.

    Relative draws scale their quantity, offsets move what they offset: the core amplifier's the collector
    ratio through the loads' output conductance, the curvature bias's I_Z as VTAP over RZ, and the buffer's
    VREF directly. On the 1.024 V range the buffer's divider is out of the loop."""
    changed = point
    for group in ("q1", "q2", "q3"):
        changed = model.scale_is(group)(changed, draw[group])
    for name in mismatch.CORE_STRINGS:
        changed = model.scale_resistor(name)(changed, draw[name])
    ratio = (1 + draw["loads_mirror"]) * (1 + draw["amp_pair"] * ratio_per_d2_volt)
    iz = ((1 + draw["curv_sink"]) * (1 + draw["curv_copy"]) / (1 + draw["rz"])
          * (1 + (draw["curv_pair"] + draw["curv_load"]) / VTAP_TARGET_V))
    return replace(changed, collector_ratio=changed.collector_ratio * ratio, iz_per_volt=changed.iz_per_volt * iz,
                   buffer_offset_v=changed.buffer_offset_v + draw["buffer_pair"] + draw["buffer_load"])


@dataclass
class TrimmedPart:
    slope_code: int
    level_code: int
    vref_27c_v: float
    tc_ppm: float


def trimmed_parts(points, bias, draws, procedure):
    """Each drawn part trimmed by procedure, a callable of read(slope_code, level_code, temp_c) that returns the
    codes it writes, with its VREF at 27 C and its box TC at those codes.

    procedure None leaves every part at the mid code."""
    nominal = temperature_index(MISMATCH_C)
    parts = []
    for draw in draws:
        drawn = [apply_draw(point, draw, bias.ratio_per_d2_volt[k]) for k, point in enumerate(points)]

        def read(slope_code, level_code, temp_c):
            point = replace(drawn[temperature_index(temp_c)], slope_code=slope_code, level_code=level_code)
            return model.solve_core(point).vref

        if procedure is None:
            slope_code, level_code = model.MID_SLOPE_CODE, model.MID_LEVEL_CODE
        else:
            slope_code, level_code = procedure(read)
        vref = model.vref_at(drawn, slope_code, level_code)
        parts.append(TrimmedPart(slope_code, level_code, float(vref[nominal]), tc.box_tc(TEMPERATURES_C, vref).tc_ppm))
    return parts


def tilt_ppm(vref):
    """The least-squares slope of VREF against temperature over the grid, in ppm of VREF at 27 C a degree."""
    return float(np.polyfit(TEMPERATURES_C, vref, 1)[0] / vref[temperature_index(MISMATCH_C)] * 1e6)


def trim_figures(points):
    """The model's slope trim range and step, as the tilt and VREF at 27 C at slope codes 0, mid and full scale,
    and its level trim range and step at 27 C."""
    nominal = temperature_index(MISMATCH_C)
    figures = {}
    for code in SLOPE_CODES:
        vref = model.vref_at(points, code, model.MID_LEVEL_CODE)
        figures[f"model_tilt_ppm_slope{code}"] = tilt_ppm(vref)
        figures[f"model_tc_ppm_slope{code}"] = tc.box_tc(TEMPERATURES_C, vref).tc_ppm
        figures[f"model_vref_27c_v_slope{code}"] = vref[nominal]
    low, high = SLOPE_CODES[0], SLOPE_CODES[-1]
    figures["model_tilt_step_ppm"] = (figures[f"model_tilt_ppm_slope{high}"]
                                      - figures[f"model_tilt_ppm_slope{low}"]) / (high - low)
    figures["model_slope_step_27c_uv"] = (figures[f"model_vref_27c_v_slope{high}"]
                                          - figures[f"model_vref_27c_v_slope{low}"]) / (high - low) * 1e6
    for code in LEVEL_CODES:
        figures[f"model_vref_27c_v_level{code}"] = model.solve_core(
            replace(points[nominal], slope_code=model.MID_SLOPE_CODE, level_code=code)).vref
    low, high = LEVEL_CODES[0], LEVEL_CODES[-1]
    figures["model_level_step_uv"] = (figures[f"model_vref_27c_v_level{high}"]
                                      - figures[f"model_vref_27c_v_level{low}"]) / (high - low) * 1e6
    return figures


PROCEDURES = ("mid_code", "one_temperature", "two_temperatures")


def trim_procedures():
    """The production trim by one and by two temperatures, each returning the codes that it writes."""
    from caduceusref import trim

    def one(read):
        found = trim.one_temperature(read)
        return found.slope_code, found.level_code

    def two(read):
        found = trim.two_temperatures(read)
        return found.slope_code, found.level_code

    return {"mid_code": None, "one_temperature": one, "two_temperatures": two}


def population_figures(parts, target_v=VTAP_TARGET_V):
    """Mean, sigma and the 3 sigma bound of VREF's error at 27 C and of the box TC over a population of parts."""
    error_mv = np.array([part.vref_27c_v - target_v for part in parts]) * 1e3
    tc_ppm = np.array([part.tc_ppm for part in parts])
    return {
        "error_mean_mv": float(error_mv.mean()),
        "error_sigma_mv": float(error_mv.std(ddof=1)),
        "error_3sigma_mv": float(max(abs(error_mv.mean() + 3 * error_mv.std(ddof=1)),
                                     abs(error_mv.mean() - 3 * error_mv.std(ddof=1)))),
        "error_worst_mv": float(np.max(np.abs(error_mv))),
        "tc_mean_ppm": float(tc_ppm.mean()),
        "tc_sigma_ppm": float(tc_ppm.std(ddof=1)),
        "tc_3sigma_ppm": float(tc_ppm.mean() + 3 * tc_ppm.std(ddof=1)),
        "tc_worst_ppm": float(tc_ppm.max()),
    }


def population(context, count, seed):
    """The model's own population at the corner: the kit's mismatch drawn count times, each part trimmed."""
    core = corenet.read_core(context.netlist.read_text())
    units = unit_tables(context, core)
    strings = resistor_strings(context, core)
    segments, vtap_index = corenet.read_level_string(context.netlist.read_text())
    level = level_string(context, segments, vtap_index)
    bias = bias_blocks(context, core, units, strings, level)
    points = parameters(core, units, strings, bias, level)

    sigmas = mismatch.design_sigmas(mismatch.read_kit(), bias.gm_over_i)
    drawn = mismatch.draws(sigmas, count, seed)
    procedures = trim_procedures()
    rows = ["| procedure | slope codes | level codes | " + " | ".join(POPULATION_COLUMNS) + " |",
            "|---|---|---|" + "---|" * len(POPULATION_COLUMNS)]
    for name in PROCEDURES:
        parts = trimmed_parts(points, bias, drawn, procedures[name])
        figures = population_figures(parts)
        for figure, value in figures.items():
            print(f"population_{name}_{figure} = {value:.6g}")
        slopes = [part.slope_code for part in parts]
        levels = [part.level_code for part in parts]
        rows.append(f"| {name.replace('_', ' ')} | {min(slopes)} to {max(slopes)} | {min(levels)} to {max(levels)} | "
                    + " | ".join(f"{figures[column]:.3f}" for column in POPULATION_COLUMNS) + " |")
    (context.folder / "model_population.md").write_text("\n".join(rows) + "\n")


POPULATION_COLUMNS = ("error_mean_mv", "error_sigma_mv", "error_3sigma_mv", "tc_mean_ppm", "tc_sigma_ppm",
                      "tc_3sigma_ppm")


def noise_record(context, points, bias):
    """The noise composed from block .noise runs at the corner's own temperature, where the whole circuit and the
    blocks run, with its tables written beside the run."""
    corner = temperature_index(context.temp)
    gains = {0: points[corner].buffer_gain, 1: bias.buffer_gain_2v048[corner]}
    spectrum = noise_model.noise_spectrum(context, points[corner], gains, bias.ratio_per_d2_volt[corner])
    spiceio.write_table(context.folder / "model_noise.txt", ["frequency", "density_model", "density_model_2v048"],
                        [spectrum.frequency] + [spectrum.ranges[r].density for r in noise_model.RANGES])
    spiceio.write_table(context.folder / "transistor_noise.txt",
                        ["frequency", "density_transistors", "density_transistors_2v048"],
                        [spectrum.frequency] + [spectrum.ranges[r].transistor_density for r in noise_model.RANGES])
    (context.folder / "model_noise_blocks.md").write_text(noise_model.block_table(spectrum) + "\n")
    return spectrum


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--population", type=int, metavar="COUNT", help="draw and trim COUNT parts instead")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--noise", action="store_true",
                        help="also compose the noise spectrum from block .noise runs, for the record of make model-runs")
    arguments = parser.parse_args(arguments)
    context = blocks.context_from_environment()
    if arguments.population:
        population(context, arguments.population, arguments.seed)
        return
    core = corenet.read_core(context.netlist.read_text())

    units = unit_tables(context, core)
    strings = resistor_strings(context, core)
    segments, vtap_index = corenet.read_level_string(context.netlist.read_text())
    if len(segments) != (1 << model.LEVEL_BITS) - 1:
        raise corenet.NetlistError(f"the level string has {len(segments)} segments, not one a code step")
    level = level_string(context, segments, vtap_index)
    bias = bias_blocks(context, core, units, strings, level)
    points = parameters(core, units, strings, bias, level)
    solutions = model.vref_curve(points)
    modelled = np.array([s.vref for s in solutions])
    transistors = whole_circuit(context)

    spiceio.write_table(context.folder / "model_vref.txt", ["temp", "vref_model", "vref_transistors"],
                        [TEMPERATURES_C, modelled, transistors])
    nominal = temperature_index(MISMATCH_C)
    with open(context.folder / "model_terms.txt", "w") as terms_file:
        for name, value in vars(solutions[nominal]).items():
            terms_file.write(f"{name} = {value:.9g}\n")

    spectrum = noise_record(context, points, bias) if arguments.noise else None

    budget = mismatch_budget(points[nominal], bias, nominal)
    (context.folder / "model_budget.md").write_text(mismatch.table(budget) + "\n")

    box = tc.box_tc(TEMPERATURES_C, modelled)
    error_mv = float(np.max(np.abs(modelled - transistors))) * 1e3
    print(f"vref_error_mv = {error_mv:.6g}")
    print(f"model_vref_27c_v = {box.vref_27c_v:.9g}")
    print(f"model_tc_ppm = {box.tc_ppm:.6g}")
    for name, value in trim_figures(points).items():
        print(f"{name} = {value:.9g}")
    print(f"model_sigma_mv = {budget.sigma_v * 1e3:.6g}")
    print(f"transistor_tc_ppm = {tc.box_tc(TEMPERATURES_C, transistors).tc_ppm:.6g}")
    if spectrum is None:
        return
    for range_pin, result in spectrum.ranges.items():
        suffix = "" if range_pin == 0 else "_2v048"
        print(f"model_noise_uv{suffix} = {result.rms_uv:.6g}")
        print(f"model_noise_pp_uv{suffix} = {result.peak_to_peak_uv:.6g}")
        print(f"transistor_noise_uv{suffix} = {result.transistor_rms_uv:.6g}")
        print(f"transistor_noise_pp_uv{suffix} = {result.transistor_peak_to_peak_uv:.6g}")

if __name__ == "__main__":
    try:
        main()
    except (BlockSimError, SpiceDataError, corenet.NetlistError, model.ModelError, mismatch.KitError,
            mismatch.NetlistError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
