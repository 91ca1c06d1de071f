import json
import math
import re
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from scipy.optimize import brentq

from walp import kit, resistor_tc
from walp.blocks import reference_netlist
from walp.devices import NFET, PFET, SizingError, finger_line, finger_vgs, printed_values, run_ngspice

# temperatures of the hand model of the sum, C
COLD, NOMINAL, HOT = -40, 27, 85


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


def sensing_voltage(design, current, corner, temperature=None):
    """Source-gate voltage of MC as a diode carrying current at a corner, from ngspice."""
    ctat, point = design.inputs["gate_source"], design.corners[corner]
    temperature = point["temp"] if temperature is None else temperature
    unit = {"width_um": ctat["width_um"], "length_um": ctat["length_um"]}
    deck = [
        f"* gate-source voltage of the sensing pfet at {corner}",
        f".lib {kit.model_library()} {point['process']}",
        f".temp {temperature}",
        f"vdd vdd 0 {point['vdd']}",
        f"isink g 0 {current / int(ctat['fingers']):.6g}",
        finger_line("c", PFET, "g", "g", "vdd", "vdd", unit, design.search["diffusion_length_um"]),
        ".control", "op", f"let source_gate = {point['vdd']} - v(g)", "print source_gate", ".endc", ".end", "",
    ]
    with tempfile.TemporaryDirectory(prefix="walp_sensing.") as folder:
        return printed_values(run_ngspice("\n".join(deck), Path(folder)), ["source_gate"])["source_gate"]


def scaled_strings(text, scale, offset):
    """Every res_xhigh_po body of a netlist lengthened by scale, its heads left alone."""
    def lengthened(match):
        return f"L={offset + (float(match.group(1)) - offset) * scale:.6g}"
    return "\n".join(re.sub(r"L=([0-9.]+)$", lengthened, line) if "res_xhigh_po" in line else line
                      for line in text.splitlines()) + "\n"


def drawn_reference(design, core_sizing, legs, leg):
    ctat = design.inputs["gate_source"]
    return dict(core_sizing, ctat=dict(ctat, legs=legs, leg_length_um=leg, device=PFET),
                output={"copy_fingers": int(design.ref["feed_fingers"]),
                        "length_um": float(design.ref["output_length_um"])})


def operating_point(design, text, corner, probes):
    """Device currents of a reference netlist at a corner, with i_0 sunk at X's voltage, from an ngspice op."""
    point = design.corners[corner]
    deck = [
        f"* reference currents at {corner}",
        f".lib {kit.model_library()} {point['process']}",
        f".temp {point['temp']}",
        text,
        f"vdd vdd 0 {point['vdd']}",
        f"vi0 i0 0 {design.ota['x_v']}",
        "xdut vdd 0 v_max v_min i0 walp_reference",
        ".control", "op", "let supply = -i(vdd)", "let output = i(vi0)",
        *[f"let {name} = abs(@m.xdut.x{device}.msky130_fd_pr__{flavour}[id])"
          for name, (device, flavour) in probes.items()],
        "print supply output " + " ".join(probes), ".endc", ".end", "",
    ]
    with tempfile.TemporaryDirectory(prefix="walp_reference.") as folder:
        return printed_values(run_ngspice("\n".join(deck), Path(folder)), ["supply", "output", *probes])


def corner_currents(design, reference_sizing, corner):
    """i_0, the sum, the gate-source string's current and the core's share in the drawn reference at a corner, with
    both strings scaled by the kit's temperature coefficient, from ngspice."""
    text = scaled_strings(reference_netlist.netlist(netlist_data(design, reference_sizing, 1, 1)),
                          resistor_scale(design, corner), design.data["resistor"]["length_offset_um"])
    return operating_point(design, text, corner,
                           {"summed": ("mns", NFET), "string": ("mf", PFET), "injected": ("mpj", PFET)})


def gate_source(design, core_sizing):
    """The gate-source string whose length gives the least spread of i_0 over the corners, with the kit's
    temperature coefficient applied, from a scan over its leg count."""
    ctat, model = design.inputs["gate_source"], design.data["resistor"]
    # legs as long as the core's, so that both serpentines share a pitch
    leg = core_sizing["leg_length_um"]
    per_leg = model["sheet_ohm"] / model["effective_width_um"] * (leg - model["length_offset_um"]) + 2 * model["head_ohm"]
    scan = {}

    def spread(legs):
        if legs not in scan:
            drawn = drawn_reference(design, core_sizing, legs, leg)
            corners = sorted(design.corners)
            with ThreadPoolExecutor(len(corners)) as pool:
                currents = dict(zip(corners, pool.map(lambda corner: corner_currents(design, drawn, corner), corners)))
            outputs = [values["output"] for values in currents.values()]
            scan[legs] = (max(outputs) / min(outputs), currents)
        return scan[legs][0]

    # coarse steps, then halved steps on both sides of the best down to single legs
    low, high, step = (int(value) for value in design.ref["gate_source_legs"])
    best = min(range(low, high + 1, step), key=lambda legs: (spread(legs), legs))
    while step > 1:
        step = max(1, step // 2)
        best = min((legs for legs in (best - step, best, best + step) if low <= legs <= high),
                   key=lambda legs: (spread(legs), legs))
    ratio, currents = scan[best]
    resistance = best * per_leg
    return {"device": PFET, "width_um": float(ctat["width_um"]), "length_um": float(ctat["length_um"]),
            "fingers": int(ctat["fingers"]), "follower_fingers": int(ctat["follower_fingers"]),
            "sum_fingers": int(ctat["sum_fingers"]), "loop_fingers": int(ctat["loop_fingers"]),
            "injection_fingers": int(ctat["injection_fingers"]), "mirror_length_um": float(ctat["mirror_length_um"]),
            "resistance_ohm": resistance, "legs": best, "leg_length_um": leg, "spread": ratio,
            "scan": {str(legs): scan[legs][0] for legs in sorted(scan)},
            "corners": {corner: {name: currents[corner][name] for name in ("output", "summed", "string", "injected")}
                        for corner in sorted(currents)},
            "share": currents["tt"]["injected"] / currents["tt"]["summed"]}


def temperature_model(design, reference_sizing):
    """The sum at tt and COLD, NOMINAL and HOT by hand: V_SG(T) / (R t(T)) plus the core's share as PTAT over its
    own string, I_p T / T_0 t(T_0) / t(T), with V_SG simulated on MC alone at the drawn loop's current."""
    ctat, nominal = reference_sizing["ctat"], reference_sizing["ctat"]["corners"]["tt"]
    path = kit.combined_file("continuous", "models_resistors.spice")
    model = resistor_tc.body_model(path.read_text(), str(path))
    sheet = design.data["resistor"]["sheet_ohm"]
    terms = {t: resistor_tc.temperature_term(model, sheet, t) for t in (COLD, NOMINAL, HOT)}
    string_ohm = ctat["resistance_ohm"]
    sensing = nominal["summed"] * int(ctat["loop_fingers"]) / int(ctat["sum_fingers"])
    rows = {}
    for temperature in (COLD, NOMINAL, HOT):
        voltage = sensing_voltage(design, sensing, "tt", temperature)
        share = nominal["injected"] * (temperature + 273.15) / (NOMINAL + 273.15) * terms[NOMINAL] / terms[temperature]
        rows[temperature] = {"source_gate_v": voltage, "resistor_term": terms[temperature],
                             "string_a": voltage / (string_ohm * terms[temperature]), "injected_a": share}
        rows[temperature]["sum_a"] = rows[temperature]["string_a"] + share
    return rows


# The reference depends on its own inputs only, and the follower's sizing runs again and again in the
# tests with other targets, so each set of reference inputs is sized once.
CACHE = {}


def reference(design):
    key = json.dumps([design.ref, design.inputs["gate_source"], design.inputs["startup"], design.inputs["units"],
                      design.corners, design.data["resistor"], design.search["diffusion_length_um"],
                      design.ota["x_v"], design.ota["tail_v"]], sort_keys=True)
    if key not in CACHE:
        sizing = core(design)
        sizing["ctat"] = gate_source(design, sizing)
        sizing["output"] = {"copy_fingers": int(design.ref["feed_fingers"]),
                            "length_um": float(design.ref["output_length_um"])}
        sizing["ctat"]["temperature_model"] = {str(t): row for t, row in temperature_model(design, sizing).items()}
        sizing["master"] = master(design, sizing)
        CACHE[key] = sizing
    return json.loads(json.dumps(CACHE[key]))


def master(design, reference_sizing):
    """The sum's copy into the output master, and what the copies and i_0 carry against their bare finger
    ratios of it, in the drawn reference at tt with the nominal master, from ngspice."""
    fingers = int(design.ref["master_fingers_nominal"])
    text = reference_netlist.netlist(netlist_data(design, reference_sizing, fingers, 1))
    values = operating_point(design, text, "tt", {"fed": ("mpo", PFET), "copied": ("mpx", PFET)})
    copies = 2 * int(design.ref["copy_fingers"])
    per_finger = values["fed"] / fingers
    copy_gain = values["copied"] / (int(design.ref["copy_fingers"]) * per_finger)
    i0_gain = values["output"] / (int(design.ref["i0_fingers"]) * per_finger)
    own = values["supply"] - values["output"] - copies * values["copied"] / int(design.ref["copy_fingers"])
    return {"fingers": fingers, "fed_a": values["fed"], "copy_gain": copy_gain, "i0_gain": i0_gain, "own_supply_a": own}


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
