import math
import tempfile
from pathlib import Path

from scipy.optimize import brentq

from walp import kit
from walp.devices import NFET, PFET, SizingError, finger_line, finger_vgs, printed_values, run_ngspice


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


def reference(design, counts):
    p_ref, k = counts["p_ref"], int(design.ref["k"])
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
