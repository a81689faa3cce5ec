"""Block simulations for the model's parameters, and the model against the whole circuit on transistors."""

import math
import sys
from dataclasses import dataclass

import numpy as np

from caduceusref import blocks, corenet, mismatch, model, noise_model, spiceio, tc
from caduceusref.blocks import BlockSimError
from caduceusref.spiceio import SpiceDataError

# a grid of 1 C, so that 27 C and every corner's temperature are points of it
TEMPERATURES_C = np.arange(-20.0, 85.0 + 1e-9, 1.0)
SWEEP = "dc temp -20 85 1"

# unit currents, ten a decade, wide enough for every corner's collector and curvature currents
UNIT_CURRENTS_A = 10.0 ** np.linspace(-7.7, -5.7, 21)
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
    "rb1": ({"VCORE": 1.14, "VBG": 0.99, "VTAP": 1.14}, "VCORE", "VBG"),
    "rb2": ({"VBG": 0.99, "VCORE": 0.99}, "VBG", "VSS"),
    "rt1": ({"VCORE": 1.14, "VTAP": 1.024, "VBG": 1.14}, "VCORE", "VTAP"),
    "rt2": ({"VTAP": 1.024, "VCORE": 1.024}, "VTAP", "VSS"),
}
NETWORK_PORTS = ("VCORE", "VBG", "VTAP", "E3", "E", "E2", "VSS")

# the 1.024 V range's target sets the tap at which the bias blocks are simulated
VTAP_TARGET_V = 1.024
TAP_STEP_V = 0.01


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
        nodes = [f"{name}_{port.lower()}" if port != "VSS" else "0" for port in NETWORK_PORTS]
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


def bias_blocks(context, core, units, strings):
    """The loads with the core amplifier, the curvature bias and the buffer, with the core replaced by sources.

    Each collector sinks the ideal PTAT current VT ln 8 / R1 of its group. VTAP is held at the 1.024 V
    target, VCORE at the tap ratio above it, and E3 one Q3 unit's VBE below the divider's VBG, so every
    block sits near its own operating point.
    """
    ptat = np.array([model.ptat_term(t) for t in TEMPERATURES_C]) / strings["r1"]
    per_unit = ptat / core.groups["q1"].units
    vcore = VTAP_TARGET_V * (strings["rt1"] + strings["rt2"]) / strings["rt2"]
    vbg = vcore * strings["rb2"] / (strings["rb1"] + strings["rb2"])
    e3 = vbg - np.array([u["q3"].vbe(i) for u, i in zip(units, per_unit)])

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
        "xstart vdd 0 vgp vcas nbias bgr_start",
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
        ".control",
        f"option temp={MISMATCH_C:g}",
        "op",
        "print " + " ".join(device_probe(path, q) for path in GM_OVER_I_DEVICES.values() for q in ("gm", "ids"))
        + " > devices.txt",
        "set wr_singlescale", "set wr_vecnames", SWEEP,
        "let iz = -i(bve3)",
        "wrdata bias.txt i(vd2) iz v(vref) v(vref_low) v(vref_2v048) v(vref_2v048_low)",
        f"alter vd2_offset dc = {D2_STEP_V}",
        SWEEP,
        "wrdata bias_d2.txt i(vd2)",
        ".endc",
    ]
    blocks.run_deck(context, "bias", "model block: loads, core amplifier, curvature bias and buffer around a forced core",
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
    )


def whole_circuit(context):
    """VREF of the whole circuit on the 1.024 V range, -20 C to 85 C, from its settled operating point."""
    root = blocks.ROOT
    sweep = "dc temp 85 -20 -1" if context.temp > 50 else SWEEP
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
        f".include {root}/benches/settle_control.inc",
        "save v(vref)",
        f".include {root}/benches/op_check.inc",
        sweep,
        "set wr_singlescale", "set wr_vecnames",
        "wrdata whole.txt v(vref)",
        ".endc",
    ]
    blocks.run_deck(context, "whole", "model bench: the whole circuit on transistors", "\n".join(lines), top_level=True)
    return sweep_table(context.folder / "whole.txt", 1)[:, 0]


def parameters(core, units, strings, bias):
    return [
        model.CoreParameters(
            temp_c=float(t), q1=units[k]["q1"], q2=units[k]["q2"], q3=units[k]["q3"],
            q1_units=core.groups["q1"].units, q2_units=core.groups["q2"].units, q3_units=core.groups["q3"].units,
            r1=strings["r1"][k], r2=strings["r2"][k], rc=strings["rc"][k], rb1=strings["rb1"][k],
            rb2=strings["rb2"][k], rt1=strings["rt1"][k], rt2=strings["rt2"][k],
            collector_ratio=bias.collector_ratio[k], iz_per_volt=bias.iz_per_volt[k],
            buffer_gain=bias.buffer_gain[k], buffer_offset_v=bias.buffer_offset_v[k],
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


def main():
    context = blocks.context_from_environment()
    core = corenet.read_core(context.netlist.read_text())

    units = unit_tables(context, core)
    strings = resistor_strings(context, core)
    bias = bias_blocks(context, core, units, strings)
    points = parameters(core, units, strings, bias)
    solutions = model.vref_curve(points)
    modelled = np.array([s.vref for s in solutions])
    transistors = whole_circuit(context)

    spiceio.write_table(context.folder / "model_vref.txt", ["temp", "vref_model", "vref_transistors"],
                        [TEMPERATURES_C, modelled, transistors])
    nominal = temperature_index(MISMATCH_C)
    with open(context.folder / "model_terms.txt", "w") as terms_file:
        for name, value in vars(solutions[nominal]).items():
            terms_file.write(f"{name} = {value:.9g}\n")

    # the noise at the corner's own temperature, where the whole circuit and the blocks run
    corner = temperature_index(context.temp)
    gains = {0: points[corner].buffer_gain, 1: bias.buffer_gain_2v048[corner]}
    spectrum = noise_model.noise_spectrum(context, points[corner], gains, bias.ratio_per_d2_volt[corner])
    spiceio.write_table(context.folder / "model_noise.txt", ["frequency", "density_model", "density_model_2v048"],
                        [spectrum.frequency] + [spectrum.ranges[r].density for r in noise_model.RANGES])
    spiceio.write_table(context.folder / "transistor_noise.txt",
                        ["frequency", "density_transistors", "density_transistors_2v048"],
                        [spectrum.frequency] + [spectrum.ranges[r].transistor_density for r in noise_model.RANGES])
    (context.folder / "model_noise_blocks.md").write_text(noise_model.block_table(spectrum) + "\n")

    budget = mismatch_budget(points[nominal], bias, nominal)
    (context.folder / "model_budget.md").write_text(mismatch.table(budget) + "\n")

    box = tc.box_tc(TEMPERATURES_C, modelled)
    error_mv = float(np.max(np.abs(modelled - transistors))) * 1e3
    print(f"vref_error_mv = {error_mv:.6g}")
    print(f"model_vref_27c_v = {box.vref_27c_v:.9g}")
    print(f"model_tc_ppm = {box.tc_ppm:.6g}")
    print(f"model_sigma_mv = {budget.sigma_v * 1e3:.6g}")
    print(f"transistor_tc_ppm = {tc.box_tc(TEMPERATURES_C, transistors).tc_ppm:.6g}")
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
