import math
import tempfile
from pathlib import Path

from scipy.optimize import brentq

from walp import kit, resistor_tc
from walp.blocks import reference_netlist
from walp.devices import NFET, PFET, SizingError, finger_line, finger_vgs, printed_values, run_ngspice

# The corners where the core's share of the sum is least and greatest: slow, cold and on the high sheet,
# and fast, hot and on the low sheet.
BALANCE = ("ss_cold", "ff_hot")


def beta_current(design, resistance, p_ref, corner="tt"):
    """Resistor current of the beta multiplier: pfet pair p_ref and K p_ref in one n-well on vdd,
    nfet mirror p_ref to p_ref with its diode under the wide side; drain voltages of the loop included."""
    fit_p, fit_n, u_t = design.fit(PFET, corner), design.fit(NFET, corner), design.u_t(corner)
    vdd, wide = design.corners[corner]["vdd"], int(design.ref["k"]) * p_ref

    # The wide side's source sits the resistor's drop below its well, which raises its
    # threshold by the characterised body coefficient times that drop.
    def mismatch(current):
        v_n, narrow, v_p = design.diode_branch(current, p_ref, corner)
        drop = current * resistance
        wide_vsg = finger_vgs(fit_p, current / wide, u_t, vds=vdd - drop - v_n) + fit_p["body"] * drop
        return v_p - wide_vsg - drop

    def balance(log_current):
        return mismatch(math.exp(log_current))

    low, high = math.log(1e-12), math.log(1e-4)
    if balance(low) * balance(high) > 0:
        raise SizingError(f"no operating point of the reference with {resistance:.4g} ohm")
    return math.exp(brentq(balance, low, high, xtol=1e-9))


def string(design, resistance):
    """Body length, legs and leg length of a serpentine of the given resistance, heads counted per leg."""
    model = design.data["resistor"]
    per_um = model["sheet_ohm"] / model["effective_width_um"]
    body = (resistance - 2 * model["head_ohm"]) / per_um + model["length_offset_um"]
    legs = 1
    while True:
        leg = (resistance / legs - 2 * model["head_ohm"]) / per_um + model["length_offset_um"]
        if leg <= design.ref["leg_max_um"] or leg <= 2 * model["length_offset_um"]:
            break
        legs += 1
    if leg <= model["length_offset_um"]:
        raise SizingError(f"reference resistor of {resistance:.4g} ohm is too short for the heads of one leg")
    return body, legs, leg


def simulated_current(design, resistance, p_ref):
    """Resistor current of the drawn beta multiplier in ngspice at tt, the wide side's body on vdd."""
    units, diffusion, k = design.inputs["units"], design.search["diffusion_length_um"], int(design.ref["k"])
    _, legs, leg = string(design, resistance)
    corner = design.corners["tt"]
    deck = [
        "* beta multiplier as drawn, for the resistor's last step",
        f".lib {kit.model_library()} {corner['process']}",
        f".temp {corner['temp']}",
        f"vdd vdd 0 {corner['vdd']}",
        "vsense vdd r0 0",
    ]
    for index in range(legs):
        end = "wide_source" if index == legs - 1 else f"r{index + 1}"
        deck.append(f"xr{index} r{index} {end} 0 {design.data['resistor']['model']} l={leg:.4f}")
    for index in range(p_ref):
        deck.append(finger_line(f"pa{index}", PFET, "gp", "gp", "vdd", "vdd", units[PFET], diffusion))
        deck.append(finger_line(f"na{index}", NFET, "gp", "gn", "0", "0", units[NFET], diffusion))
        deck.append(finger_line(f"nb{index}", NFET, "gn", "gn", "0", "0", units[NFET], diffusion))
    for index in range(k * p_ref):
        deck.append(finger_line(f"pb{index}", PFET, "gn", "gp", "wide_source", "vdd", units[PFET], diffusion))
    deck += [".nodeset v(gp)=1.3 v(gn)=0.35", ".control", "op", "print i(vsense)", ".endc", ".end", ""]
    with tempfile.TemporaryDirectory(prefix="walp_reference.") as folder:
        text = run_ngspice("\n".join(deck), Path(folder))
    return abs(printed_values(text, ["i(vsense)"])["i(vsense)"])


def core(design):
    p_ref, k = int(design.ref["pair_fingers"]), int(design.ref["k"])
    resistance = math.exp(brentq(lambda log_r: math.log(beta_current(design, math.exp(log_r), p_ref) / design.i_ref),
                                 math.log(1e5), math.log(1e9), xtol=1e-9))
    analytic = resistance

    # The model misses the pair's drain and body terms by several percent, so two steps of
    # R I_sim / I_ref on the drawn circuit in ngspice finish the resistor.
    for _ in range(2):
        resistance *= simulated_current(design, resistance, p_ref) / design.i_ref
    fit, u_t = design.fit(PFET, "tt"), design.u_t("tt")
    ideal = fit["n"] * u_t * math.log(k) / design.i_ref
    model = design.data["resistor"]
    body, legs, leg = string(design, resistance)
    return {"k": k, "pair_device": PFET, "pair_fingers": [p_ref, k * p_ref], "mirror_device": NFET,
            "mirror_fingers": [p_ref, p_ref], "resistor_model": model["model"],
            "w_eff_um": model["effective_width_um"], "sheet_ohm": model["sheet_ohm"],
            "head_ohm": model["head_ohm"], "resistance_ohm": resistance, "length_um": body,
            "legs": legs, "leg_length_um": leg, "ideal_resistance_ohm": ideal,
            "analytic_resistance_ohm": analytic}


def resistor_scale(design, corner):
    """The string's resistance at a corner over its nominal resistance at tnom: the corner's sheet and the kit's
    temperature term at that sheet."""
    point = design.corners[corner]
    path = kit.combined_file("continuous", "models_resistors.spice")
    try:
        model = resistor_tc.body_model(path.read_text(), str(path))
        sheet = kit.resistor(design.ref["resistor"], 1.0, corner=point.get("res", "nom"))["sheet_ohm"]
    except (resistor_tc.ResistorError, kit.KitError) as error:
        raise SizingError(str(error)) from None
    return sheet / design.data["resistor"]["sheet_ohm"] * resistor_tc.temperature_term(model, sheet, point["temp"])


def sensing_voltage(design, current, corner):
    """Source-gate voltage of MC as a diode carrying current at a corner, from ngspice."""
    ctat, point = design.inputs["gate_source"], design.corners[corner]
    unit = {"width_um": ctat["width_um"], "length_um": ctat["length_um"]}
    deck = [
        f"* gate-source voltage of the sensing pfet at {corner}",
        f".lib {kit.model_library()} {point['process']}",
        f".temp {point['temp']}",
        f"vdd vdd 0 {point['vdd']}",
        f"isink g 0 {current / int(ctat['fingers']):.6g}",
        finger_line("c", PFET, "g", "g", "vdd", "vdd", unit, design.search["diffusion_length_um"]),
        ".control", "op", f"let source_gate = {point['vdd']} - v(g)", "print source_gate", ".endc", ".end", "",
    ]
    with tempfile.TemporaryDirectory(prefix="walp_sensing.") as folder:
        return printed_values(run_ngspice("\n".join(deck), Path(folder)), ["source_gate"])["source_gate"]


def loop_currents(design, reference_sizing):
    """MC's current and the sum in MNS in the drawn reference at tt, from ngspice."""
    text = reference_netlist.netlist(netlist_data(design, reference_sizing, 1, 1))
    point = design.corners["tt"]
    probes = {name: f"@m.xdut.x{name}.msky130_fd_pr__{flavour}[id]"
              for name, flavour in (("mc", PFET), ("mns", NFET))}
    deck = [
        "* gate-source loop currents at tt",
        f".lib {kit.model_library()} {point['process']}",
        f".temp {point['temp']}",
        text,
        f"vdd vdd 0 {point['vdd']}",
        f"vi0 i0 0 {design.ota['x_v']}",
        "xdut vdd 0 v_max v_min i0 walp_reference",
        ".control", "op",
        f"let sensing = abs({probes['mc']})", f"let summed = abs({probes['mns']})", "print sensing summed",
        ".endc", ".end", "",
    ]
    with tempfile.TemporaryDirectory(prefix="walp_loop.") as folder:
        values = printed_values(run_ngspice("\n".join(deck), Path(folder)), ["sensing", "summed"])
    return values["sensing"], values["summed"]


def gate_source(design, core_sizing):
    """The gate-source string, balanced so that the sum is equal at the two corners of BALANCE.

    At corner c the string carries V_SG(c) / (R s(c)), where s(c) is the resistance's scale, and the core's
    share is I_p (T(c) / T(tt)) / s(c), its string scaling alike. Equal sums at corners a and b give
    R = (V(a) / s(a) - V(b) / s(b)) / (I_p(b) - I_p(a)).
    """
    ctat = design.inputs["gate_source"]
    for corner in BALANCE:
        if corner not in design.corners:
            raise SizingError(f"the gate-source balance needs the corner {corner}, which the limits do not name")
    scales = {corner: resistor_scale(design, corner) for corner in design.corners}
    scales_tt = scales["tt"]

    # the injection mirrors the core's diode, which carries more than its string (Hand sizing)
    p_ref = core_sizing["pair_fingers"][0]
    diode = design.diode_branch(design.i_ref, p_ref)[1]
    injection_tt = int(ctat["injection_fingers"]) / p_ref * diode
    kelvin = {corner: point["temp"] + 273.15 for corner, point in design.corners.items()}
    injection = {corner: injection_tt * kelvin[corner] / kelvin["tt"] * scales_tt / scales[corner]
                 for corner in design.corners}

    # MC carries the loop's ratio of the sum, times what the drawn loop adds (MNB works at a far higher drain
    # voltage than its diode); the first pass takes the bare ratio and a core share of a quarter
    ratio = int(ctat["loop_fingers"]) / int(ctat["sum_fingers"])
    gain = 1.0
    total = 4 * injection_tt
    for _ in range(2):
        for _ in range(3):
            voltages = {corner: sensing_voltage(design, gain * ratio * total, corner) for corner in BALANCE}
            cold, hot = BALANCE
            resistance = ((voltages[cold] / scales[cold] - voltages[hot] / scales[hot])
                          / (injection[hot] - injection[cold]))
            if resistance <= 0:
                raise SizingError(f"the gate-source voltage at {cold} over its string's scale is not above that at"
                                  f" {hot}, so no share of the core balances it")
            total = sensing_voltage(design, gain * ratio * total, "tt") / (resistance * scales_tt) + injection_tt
        body, legs, leg = string(design, resistance)
        drawn = dict(core_sizing, ctat=dict(ctat, legs=legs, leg_length_um=leg, device=PFET),
                     output={"copy_fingers": int(design.ref["feed_fingers"]),
                             "length_um": float(design.ref["output_length_um"])})
        sensing, summed = loop_currents(design, drawn)
        gain = sensing / (ratio * summed)

    voltages = {corner: sensing_voltage(design, gain * ratio * total, corner) for corner in design.corners}
    sums = {corner: voltages[corner] / (resistance * scales[corner]) + injection[corner] for corner in design.corners}
    return {"device": PFET, "width_um": float(ctat["width_um"]), "length_um": float(ctat["length_um"]),
            "fingers": int(ctat["fingers"]), "follower_fingers": int(ctat["follower_fingers"]),
            "sum_fingers": int(ctat["sum_fingers"]), "loop_fingers": int(ctat["loop_fingers"]),
            "injection_fingers": int(ctat["injection_fingers"]), "mirror_length_um": float(ctat["mirror_length_um"]),
            "resistance_ohm": resistance, "string_length_um": body, "legs": legs, "leg_length_um": leg,
            "balance": list(BALANCE), "loop_gain": gain, "corners": sorted(design.corners),
            "source_gate_v": {corner: voltages[corner] for corner in sorted(design.corners)},
            "resistor_scale": {corner: scales[corner] for corner in sorted(design.corners)},
            "injection_a": {corner: injection[corner] for corner in sorted(design.corners)},
            "sum_a": {corner: sums[corner] for corner in sorted(design.corners)},
            "share": injection_tt / sums["tt"]}


def reference(design):
    sizing = core(design)
    sizing["ctat"] = gate_source(design, sizing)
    sizing["output"] = {"copy_fingers": int(design.ref["feed_fingers"]),
                        "length_um": float(design.ref["output_length_um"])}
    return sizing


def netlist_data(design, reference_sizing, master, vmin_diode):
    """The netlister's view of a reference with the given master and v_min diode fingers."""
    reference = dict(reference_sizing, output=dict(reference_sizing["output"], master_fingers=master))
    reference["startup"] = {key: design.inputs["startup"][key] for key in
                            ("cap_width_um", "cap_length_um", "device_width_um", "device_length_um")}
    reference["startup"]["sense_fingers"] = int(design.inputs["startup"]["sense_fingers"])
    reference["decoupling"] = {"unit_um": design.inputs["startup"]["decoupling_unit_um"], "units": 1}
    devices = {"vmax_copy": {"fingers": int(design.ref["copy_fingers"])},
               "vmin_copy": {"fingers": int(design.ref["copy_fingers"])},
               "i0_source": {"fingers": int(design.ref["i0_fingers"])},
               "vmax_diode": {"fingers": int(design.ref["vmax_diode_fingers"])},
               "vmin_diode": {"fingers": vmin_diode}}
    units = {flavour: {"width_um": unit["width_um"], "length_um": unit["length_um"]}
             for flavour, unit in design.inputs["units"].items()}
    return {"units": units, "reference": reference, "devices": devices}


def outputs(design, reference_sizing, master, vmin_diode, corner="tt"):
    """Currents of the drawn reference in ngspice: i_0 into X, one tail finger on each bias at the tail voltage,
    and the supply."""
    try:
        text = reference_netlist.netlist(netlist_data(design, reference_sizing, master, vmin_diode))
    except reference_netlist.SizingError as error:
        raise SizingError(str(error)) from None
    point = design.corners[corner]
    unit = design.inputs["units"][NFET]
    deck = [
        f"* reference outputs at {corner}",
        f".lib {kit.model_library()} {point['process']}",
        f".temp {point['temp']}",
        text,
        f"vdd vdd 0 {point['vdd']}",
        f"vi0 i0 0 {design.ota['x_v']}",
        f"vmax drain_max 0 {design.ota['tail_v']}",
        f"vmin drain_min 0 {design.ota['tail_v']}",
        "xdut vdd 0 v_max v_min i0 walp_reference",
        f"xmax drain_max v_max 0 0 sky130_fd_pr__{NFET} W={unit['width_um']:g} L={unit['length_um']:g}",
        f"xmin drain_min v_min 0 0 sky130_fd_pr__{NFET} W={unit['width_um']:g} L={unit['length_um']:g}",
        ".control", "op",
        "let supply = -i(vdd)", "let i_zero = i(vi0)", "let unit_max = -i(vmax)", "let unit_min = -i(vmin)",
        "print supply i_zero unit_max unit_min", ".endc", ".end", "",
    ]
    with tempfile.TemporaryDirectory(prefix="walp_reference.") as folder:
        values = printed_values(run_ngspice("\n".join(deck), Path(folder)), ["supply", "i_zero", "unit_max", "unit_min"])
    return {"supply": values["supply"], "i_0": values["i_zero"], "per_vmax": values["unit_max"],
            "per_vmin": values["unit_min"]}


def decoupling(design, counts):
    """Capacitance beyond the gate load that keeps a supply step from moving the tail by more than the target."""
    corner = "tt"
    vdds = [c["vdd"] for c in design.corners.values()]
    step = max(vdds) - min(vdds)
    allowed = design.fit(NFET, corner)["n"] * design.u_t(corner) * math.log(1 + design.goal["bias_step_fraction"])
    coupling = counts["copy"] * design.fit(PFET, corner)["c_drain"]
    gates = {}
    for node, device, diode in (("v_max", "m2", "vmax_diode"), ("v_min", "m3", "vmin_diode")):
        per_finger = counts[f"i_{node[2:]}"] / counts[device]
        fingers = counts[device] + counts[device] // design.scale + counts[diode]
        gates[node] = fingers * design.cgg(NFET, corner, per_finger)
    needed = coupling * (step / allowed - 1)
    return {"supply_step_v": step, "allowed_v": allowed, "coupling_f": coupling, "needed_f": needed,
            "gate_load_f": gates, "added_f": max(max(needed - gate, 0.0) for gate in gates.values())}
