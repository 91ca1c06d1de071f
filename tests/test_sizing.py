import copy
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from walp import controller, devices, kit, sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "sizing"
LIBRARY = kit.model_library()


@pytest.fixture(scope="session")
def setup():
    return sizing.load_inputs(), sizing.load_limits()


@pytest.fixture(scope="session")
def kit_data(setup, tmp_path_factory):
    inputs, limits = setup
    return sizing.kit_data(inputs, limits, tmp_path_factory.mktemp("fingers"))


@pytest.fixture(scope="session")
def design(setup, kit_data):
    inputs, limits = setup
    return sizing.Design(inputs, limits, kit_data)


@pytest.fixture(scope="session")
def result(design):
    return design.run()


def run_design(inputs, limits, kit_data):
    return sizing.Design(inputs, limits, kit_data).run()


def instances(prefix, count, drain, gate, source, body, flavour, unit):
    return [f"x{prefix}{i} {drain} {gate} {source} {body} sky130_fd_pr__{flavour} "
            f"w={unit['width_um']} l={unit['length_um']}" for i in range(count)]


# Floors of equation (1)

def test_floor_against_hand_value():
    assert sizing.floor_power(10e-12, 1.8, 0.5, 10e3) == pytest.approx(90e-9, rel=1e-9)


def test_floor_rows(result):
    rows = {(row["bench"], row["load_pf"], row["khz"]): row["floor_nw"] for row in result["floors"]["rows"]}
    assert rows[("square", 10, 10)] == pytest.approx(90)
    assert rows[("sine", 100, 10)] == pytest.approx(900)
    assert rows[("slope", 10, 20)] == pytest.approx(180)
    assert result["floors"]["per_khz_pf_nw"] == pytest.approx(0.9)
    assert "comparison only" in result["floors"]["paper_text"]


# Second simulations

def test_reference_current_against_ngspice(result, setup, tmp_path):
    inputs, _ = setup
    reference, units = result["reference"], inputs["units"]
    narrow, wide = reference["pair_fingers"]
    mirror = reference["mirror_fingers"]
    deck = [
        "* beta multiplier at the sized K and resistor length",
        f".lib {LIBRARY} tt",
        ".temp 27",
        "vdd vdd 0 1.8",
        "vsense vdd top 0",
        f"xr top wide_source 0 {reference['resistor_model']} l={reference['length_um']:.4f}",
        *instances("pa", narrow, "gp", "gp", "vdd", "vdd", reference["pair_device"], units[devices.PFET]),
        *instances("pb", wide, "gn", "gp", "wide_source", "vdd", reference["pair_device"],
                   units[devices.PFET]),
        *instances("na", mirror[0], "gp", "gn", "0", "0", reference["mirror_device"], units[devices.NFET]),
        *instances("nb", mirror[1], "gn", "gn", "0", "0", reference["mirror_device"], units[devices.NFET]),
        "vprobe probe 0 0.1",
        f"xalone probe 0 0 {reference['resistor_model']} l={reference['length_um']:.4f}",
        ".nodeset v(gp)=1.3 v(gn)=0.4",
        ".control",
        "op",
        "print i(vsense) i(vprobe)",
        ".endc",
        ".end",
        "",
    ]
    values = devices.printed_values(devices.run_ngspice("\n".join(deck), tmp_path), ["i(vsense)", "i(vprobe)"])
    assert values["i(vsense)"] == pytest.approx(result["currents"]["i_ref"], rel=0.10)
    assert 0.1 / abs(values["i(vprobe)"]) == pytest.approx(reference["resistance_ohm"], rel=0.02)


@pytest.mark.parametrize("flavour", devices.FLAVOURS)
def test_unit_finger_current_against_ngspice(flavour, setup, kit_data, tmp_path):
    inputs, limits = setup
    fit, u_t = kit_data["fits"][flavour]["tt"], devices.thermal_voltage(limits["corners"]["tt"]["temp"])
    drain = 0.6
    vgs = devices.finger_vgs(fit, 20e-9, u_t, vds=drain)
    expected = float(devices.finger_current(fit, vgs, u_t, vds=drain))
    assert expected == pytest.approx(20e-9, rel=1e-6)
    if flavour == devices.NFET:
        bias = [f"vd d 0 {drain}", f"vg g 0 {vgs}",
                *instances("m", 1, "d", "g", "0", "0", flavour, inputs["units"][flavour])]
    else:
        bias = ["vs s 0 1.8", f"vd d 0 {1.8 - drain}", f"vg g 0 {1.8 - vgs}",
                *instances("m", 1, "d", "g", "s", "s", flavour, inputs["units"][flavour])]
    deck = [f"* one {flavour} finger", f".lib {LIBRARY} tt", ".temp 27", *bias,
            ".control", "op", "print i(vd)", ".endc", ".end", ""]
    values = devices.printed_values(devices.run_ngspice("\n".join(deck), tmp_path), ["i(vd)"])
    assert abs(values["i(vd)"]) == pytest.approx(expected, rel=0.10)


def test_resistor_from_a_small_kit(tmp_path):
    root = tmp_path / "sky130A" / "libs.tech" / "combined"
    (root / "rescap").mkdir(parents=True)
    (root / "continuous").mkdir()
    shutil.copy(CASES / "kit" / "sky130_fd_pr__model__res.model.spice", root / "rescap")
    for name in ("models_resistors.spice", "parameters_res_nom.spice", "parameters_fet_tt.spice"):
        shutil.copy(CASES / "kit" / name, root / "continuous")
    model = kit.resistor("res_xhigh_po_0p35", 10.05, pdk_root=str(tmp_path), pdk="sky130A")
    assert model["effective_width_um"] == pytest.approx(0.30)
    assert model["length_offset_um"] == pytest.approx(0.05)
    assert model["resistance_ohm"] == pytest.approx(1000 * 10 / 0.30 + 2 * 100 / 1.30)

    shutil.copy(CASES / "kit" / "models_resistors_garbled.spice", root / "continuous" / "models_resistors.spice")
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.resistor("res_xhigh_po_0p35", 10.05, pdk_root=str(tmp_path), pdk="sky130A")
    with pytest.raises(kit.KitError, match="no subcircuit"):
        kit.resistor("res_xhigh_po_0p69", 10.05, pdk_root=str(tmp_path), pdk="sky130A")


def test_kit_mismatch_coefficients(tmp_path):
    assert kit.vth_mismatch("pfet_01v8_lvt") == pytest.approx(10.89e-3)
    assert kit.vth_mismatch("nfet_01v8_lvt") == pytest.approx(5.456e-3)
    continuous = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    continuous.mkdir(parents=True)
    shutil.copy(CASES / "kit" / "models_global.spice", continuous)
    assert kit.vth_mismatch("nfet_01v8_lvt", str(tmp_path), "sky130A") == pytest.approx(5e-3)
    with pytest.raises(kit.KitError, match="no threshold mismatch"):
        kit.vth_mismatch("pfet_01v8_lvt", str(tmp_path), "sky130A")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.vth_mismatch("pfet_01v8_lvt", pdk="nokit")


# Targets just past each limit

def test_latch_sigma_just_past_reach(setup, kit_data, result):
    inputs, limits = copy.deepcopy(setup)
    fingers = result["devices"]["mirror_p_out"]["fingers"]
    inputs["search"]["output_fingers_max"] = fingers
    inputs["targets"]["latch_sigma"] = 100
    capped = run_design(inputs, limits, kit_data)
    assert capped["devices"]["mirror_p_out"]["fingers"] == fingers
    reached = capped["budgets"]["latch_sigma"]["value"]
    assert not capped["budgets"]["latch_sigma"]["met"]

    inputs["targets"]["latch_sigma"] = reached * 1.001
    missed = run_design(inputs, limits, kit_data)
    assert not missed["budgets"]["latch_sigma"]["met"]
    assert missed["budgets"]["latch_sigma"]["value"] == pytest.approx(reached)
    assert "latch_sigma" in sizing.unmet(missed)
    inputs["targets"]["latch_sigma"] = reached * 0.999
    assert run_design(inputs, limits, kit_data)["budgets"]["latch_sigma"]["met"]


def test_pole_ratio_just_past_reach(setup, kit_data, result):
    inputs, limits = copy.deepcopy(setup)
    reached = result["budgets"]["pole_ratio"]["value"]
    inputs["search"]["c_int_max_pf"] = result["capacitors"]["c_int"] * 1e12
    inputs["targets"]["pole_ratio"] = reached * 1.001
    missed = run_design(inputs, limits, kit_data)
    assert not missed["budgets"]["pole_ratio"]["met"]
    assert missed["budgets"]["pole_ratio"]["value"] == pytest.approx(reached, rel=1e-3)
    assert missed["capacitors"]["c_int"] == pytest.approx(result["capacitors"]["c_int"])


def test_sine_budget_just_past_reach(design, result):
    # the search returns the least minimum bias on its 2 % grid that meets the sine budget
    counts = result_counts(design, result)
    c_int = result["capacitors"]["c_int"]
    corner, budget = design.goal["sine_corner"], design.goal["sine_budget_mv"] * 1e-3
    i_max = result["currents"]["i_max"] * (1 - 1e-9)
    assert design.sine_error(corner, counts, c_int) <= budget
    below = design.counts_for(i_max, result["currents"]["i_min"] / 1.02)
    assert below["i_min"] < counts["i_min"]
    assert design.sine_error(corner, below, c_int) > budget or not all(
        design.settle_time(c, below, c_int) <= design.limits["spec"]["settling"] * 1e-6 for c in design.corners)


def test_sine_budget_out_of_reach(setup, kit_data):
    inputs, limits = copy.deepcopy(setup)
    inputs["targets"]["sine_budget_mv"] = 1
    missed = run_design(inputs, limits, kit_data)
    entry = missed["budgets"]["sine_error_v"]
    assert not entry["met"] and entry["value"] > entry["limit"]
    assert "sine_error_v" in sizing.unmet(missed)


def test_idle_just_past_limit(setup, kit_data, result):
    inputs, limits = copy.deepcopy(setup)
    idle = result["budgets"]["idle"]["value"]
    limits["spec"]["idle_current"] = idle * 1e6 * 0.999
    missed = run_design(inputs, limits, kit_data)
    assert not missed["budgets"]["idle"]["met"]
    assert missed["budgets"]["idle"]["value"] == pytest.approx(idle, rel=1e-6)
    limits["spec"]["idle_current"] = idle * 1e6 * 1.001
    assert run_design(inputs, limits, kit_data)["budgets"]["idle"]["met"]


def test_target_sense():
    assert sizing.target(4.0, 4.0, "min")["met"] and not sizing.target(3.999, 4.0, "min")["met"]
    assert sizing.target(30e-3, 30e-3, "max")["met"] and not sizing.target(30.001e-3, 30e-3, "max")["met"]


# Worst-corner picks

def test_worst_in_both_orders():
    forward = {"tt": 3.2, "ss_hot": 3.1, "ff_cold": 3.5}
    backward = dict(reversed(list(forward.items())))
    assert sizing.worst(forward, "min") == sizing.worst(backward, "min") == ("ss_hot", 3.1)
    assert sizing.worst(forward, "max") == sizing.worst(backward, "max") == ("ff_cold", 3.5)
    with pytest.raises(sizing.SizingError):
        sizing.worst({}, "min")


def test_design_independent_of_corner_order(setup, kit_data, result):
    inputs, limits = copy.deepcopy(setup)
    limits["corners"] = dict(reversed(list(limits["corners"].items())))
    data = dict(kit_data, fits={flavour: dict(reversed(list(fits.items())))
                                for flavour, fits in reversed(list(kit_data["fits"].items()))})
    again = run_design(inputs, limits, data)
    assert json.dumps(sizing.document(again), sort_keys=True) == json.dumps(sizing.document(result), sort_keys=True)


# S1: the reference current lags the sensed current

def result_counts(design, result):
    """The counts behind the result, rebuilt from its reference and diode fingers."""
    return design._counts(result["reference"]["output"]["master_fingers"], result["devices"]["vmin_diode"]["fingers"],
                          result["currents"]["i_max"] * (1 - 1e-9), result["currents"]["i_min"] * (1 - 1e-9))


def test_lag_at_both_biases_with_mismatch(design, result):
    out = result["devices"]["mirror_p_out"]["fingers"]
    counts = result_counts(design, result)
    assert counts["i_min"] == pytest.approx(result["currents"]["i_min"])
    cases = result["budgets"]["lag_cases_at_drawn_delay"]
    assert set(cases) == {f"{bias}_bias.{corner}" for bias in ("min", "max") for corner in design.corners}
    need = result["budgets"]["copy_delay_s"]["model_need"]
    assert controller.lag_met(design, controller.lag_checks(design, out, counts, need))
    # without the delay the reference falls first and the comparator flips back
    assert not controller.lag_met(design, controller.lag_checks(design, out, counts, 0.0))
    epsilon = design.goal["lag_mismatch_sigma"] * design.sigma_replica("ff_cold", out)
    assert epsilon > 0.1
    # mismatch takes margin away after the tail steps down
    nominal = controller.lag_margins(design, "ff_cold", out, counts, need, 0.0)["down"]
    skewed = min(controller.lag_margins(design, "ff_cold", out, counts, need, s * epsilon)["down"] for s in (1, -1))
    assert skewed < nominal


def test_needed_delay_just_past_the_lag(design, result):
    out = result["devices"]["mirror_p_out"]["fingers"]
    counts = result_counts(design, result)
    need = result["budgets"]["copy_delay_s"]["model_need"]
    assert controller.lag_met(design, controller.lag_checks(design, out, counts, need))
    assert not controller.lag_met(design, controller.lag_checks(design, out, counts, need - controller.DELAY_STEP))


@pytest.mark.parametrize("edge, budget", [("off", "value"), ("on", "turn_on")])
def test_delay_cell_against_hand_value(design, result, kit_data, edge, budget):
    counts = result_counts(design, result)
    follower = design.follower
    per_finger = follower["bias_fingers"] * result["currents"]["i_min"] / result["devices"]["m3"]["fingers"]
    threshold = kit_data["fits"][devices.NFET]["tt"]["v_t0"]
    # two stages, each taking its MIM one threshold away from its rail on the edge's fingers of the bias line
    hand = 2 * result["capacitors"]["c_delay"] * threshold / (follower[f"delay_{edge}_fingers"] * per_finger)
    assert controller.delay_cell(design, counts, edge=edge) == pytest.approx(hand, rel=1e-3)
    assert result["budgets"]["copy_delay_s"][budget] == pytest.approx(hand, rel=1e-3)


def test_delay_cell_edge_unknown_fails(design, result):
    with pytest.raises(controller.ControllerError, match="no copy switch edge"):
        controller.delay_cell(design, result_counts(design, result), edge="both")


@pytest.mark.parametrize("on_delay, off_delay, rise, fall", [(2, 5, 12, 25), (5, 2, 15, 22), (3, 3, 13, 23)])
def test_copy_follows_each_edge_after_its_own_delay(on_delay, off_delay, rise, fall):
    switch = np.zeros(40, dtype=bool)
    switch[10:20] = True
    copy = np.zeros(40, dtype=bool)
    for index in range(6, 40):
        copy[index] = controller.copy_follows(switch, copy, index, on_delay, off_delay)
    assert np.flatnonzero(copy).tolist() == list(range(rise, fall))


def test_copy_skips_a_pulse_shorter_than_the_longer_delay_difference():
    # a switch pulse of 2 samples with the copy falling 1 sample after it and rising 5 after
    switch = np.zeros(30, dtype=bool)
    switch[10:12] = True
    copy = np.zeros(30, dtype=bool)
    for index in range(6, 30):
        copy[index] = controller.copy_follows(switch, copy, index, 5, 1)
    assert not copy.any()


def test_turn_off_ramp_against_hand_value(design, result, kit_data):
    counts = result_counts(design, result)
    fit = kit_data["fits"][devices.NFET]["tt"]
    fingers = design.ota["switch_fingers"]
    gate = fingers * devices.finger_cgg(fit, result["currents"]["i_max"] / fingers)
    current = design.follower["ramp_fingers"] * controller.bias_unit(design, counts)
    # the gate falls at I / C, and the weak-inversion current by e every n U_T
    hand = fit["n"] * design.u_t("tt") * gate / current
    assert controller.ramp_time(design, counts, "tt") == pytest.approx(hand, rel=1e-6)


def test_sine_transient_against_hand_value(design, result):
    counts = dict(result_counts(design, result))
    corner, c_int = "tt", result["capacitors"]["c_int"]
    # a minimum bias so large that the comparator never fires: the follower tracks with the
    # small-signal lag of a first-order loop, |e| = w A tau / sqrt(1 + (w tau)^2), tau = C 2 n U_T / I
    counts["i_min"] = 50e-6
    load = design.bench["sine_load_pf"] * 1e-12 + c_int
    omega, amplitude = 2 * math.pi * design.bench["sine_khz"] * 1e3, design.bench["swing_v"] / 2
    tau = load * 2 * design.fit(devices.NFET, corner)["n"] * design.u_t(corner) / counts["i_min"]
    hand = omega * amplitude * tau / math.sqrt(1 + (omega * tau) ** 2)
    assert controller.sine_error(design, corner, counts, c_int) == pytest.approx(hand, rel=0.05)


def test_sine_transient_grows_with_the_sensing_delay(setup, kit_data, design, result):
    inputs, limits = copy.deepcopy(setup)
    counts = result_counts(design, result)
    c_int = result["capacitors"]["c_int"]
    inputs["ota"]["sense_charge_fc"] *= 2
    slower = sizing.Design(inputs, limits, kit_data)
    assert slower.sine_error("ss_hot", counts, c_int) > design.sine_error("ss_hot", counts, c_int) + 2e-3


def test_gate_capacitance_rises_with_current(kit_data):
    for flavour in devices.FLAVOURS:
        fit = kit_data["fits"][flavour]["tt"]
        weak, strong = devices.finger_cgg(fit, 5e-9), devices.finger_cgg(fit, 2e-6)
        assert strong > 1.2 * weak
        table = fit["cgg_table"]
        assert devices.finger_cgg(fit, table[0][0] / 10) == pytest.approx(table[0][1])


# Switching ratio

def test_switching_ratio(result):
    ratio = result["budgets"]["switching_ratio"]
    fault = result["budgets"]["switching_ratio_comparator_scale_one"]
    i_0, i_min = result["currents"]["i_0"], result["currents"]["i_min"]
    k, rect, scale = 5, 5, 5
    assert ratio["min_bias"] == pytest.approx(k / (rect * scale) * (1 + scale * i_0 / i_min))
    assert fault["min_bias"] == pytest.approx(k / rect * (1 + i_0 / i_min))
    assert fault["max_bias"] > 1 and not fault["reachable"]
    assert i_0 <= i_min / 20


# Bad input

def test_garbled_inputs_fail():
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.load_inputs(CASES / "garbled.toml")
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.load_inputs(CASES / "absent.toml")


@pytest.mark.parametrize("section, key, value, message", [
    ("targets", "latch_sigma", None, "targets.latch_sigma missing"),
    ("targets", "latch_sigma", "four", "targets.latch_sigma must be a positive number"),
    ("ota", "replica_ratio", 5.5, "ota.replica_ratio must be a whole count"),
    ("benches", "loads_pf", [], "benches.loads_pf must be a list"),
    ("reference", "resistor", 3, "reference.resistor must be text"),
    ("ota", "slew_share", -0.1, "ota.slew_share must be a positive number"),
])
def test_bad_parameter_fails(setup, section, key, value, message):
    inputs = copy.deepcopy(setup[0])
    if value is None:
        del inputs[section][key]
    else:
        inputs[section][key] = value
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check_inputs(inputs)


def test_bad_units_and_corners_fail(setup, kit_data):
    inputs, limits = copy.deepcopy(setup)
    inputs["units"]["nfet_01v8"] = inputs["units"].pop(devices.NFET)
    with pytest.raises(sizing.SizingError, match="units"):
        sizing.check_inputs(inputs)
    with pytest.raises(sizing.SizingError, match="lacks a valid temp"):
        sizing.load_limits(CASES / "limits_no_temp.toml")
    inputs, limits = copy.deepcopy(setup)
    inputs["targets"]["latch_corner"] = "nokit_cold"
    with pytest.raises(sizing.SizingError, match="nokit_cold"):
        sizing.Design(inputs, limits, kit_data)


def test_unit_outside_the_model_fails(setup, tmp_path):
    inputs, limits = copy.deepcopy(setup)
    inputs["units"][devices.PFET]["length_um"] = 0.15
    with pytest.raises(sizing.SizingError, match="outside the kit's model bins"):
        sizing.characterise(inputs, limits, tmp_path)


def test_garbled_simulator_output_fails():
    text = (CASES / "ngspice_garbled.txt").read_text()
    names = ["@m.xn.msky130_fd_pr__nfet_01v8_lvt[cgg]", "@m.xn.msky130_fd_pr__nfet_01v8_lvt[capbd]"]
    with pytest.raises(devices.SizingError, match="unparsed"):
        devices.printed_values(text, names)
    with pytest.raises(devices.SizingError, match="unparsed"):
        devices.printed_series(text, names)
    with pytest.raises(devices.SizingError, match="operating points"):
        devices.printed_series(text, names[:1])
    with pytest.raises(devices.SizingError, match="lacks"):
        devices.printed_values(text, names[:1] + ["i(vd)"])
    with pytest.raises(devices.SizingError, match="too few points"):
        devices.fit_finger([0.1, 0.2], [1e-9, 2e-9], 0.0259)


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(devices.SizingError, match="failed"):
        devices.run_ngspice("* broken\nx1 a b nokit_device\n.control\nop\n.endc\n.end\n", tmp_path)


# Modules

def test_reference_sizing_leaves_sizing_unimported():
    code = "import sys, walp.reference_sizing; print('walp.sizing' in sys.modules, 'walp.devices' in sys.modules)"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True)
    assert result.stdout.split() == ["False", "True"]


def test_device_errors_stop_the_command(monkeypatch, tmp_path, capsys):
    assert sizing.SizingError is devices.SizingError

    def broken(**_):
        devices.printed_values("", ["i(vd)"])

    monkeypatch.setattr(sizing, "size", broken)
    assert sizing.main([str(tmp_path / "out.json")]) == 2
    assert "ngspice output lacks i(vd)" in capsys.readouterr().err
    assert not (tmp_path / "out.json").exists()


# The committed file

def test_committed_file_matches_generator(result):
    committed = json.loads(sizing.OUTPUT.read_text())
    assert next(iter(committed)) == "generated"
    assert committed["generated"] == sizing.GENERATED
    assert committed == json.loads(json.dumps(sizing.document(result)))


def test_stable_sections(result):
    document = sizing.document(result)
    assert list(document) == ["generated", "units", "currents", "counts", "reference", "capacitors", "devices",
                              "follower", "budgets", "conditions", "floors"]
    assert set(document["currents"]) == {"i_ref", "i_max", "i_min", "i_0"}
    assert set(document["capacitors"]) == {"c_int", "c_int_units", "c_cancel", "c_delay", "c_on_level",
                                           "bias_decoupling"}
    for entry in document["counts"].values():
        assert isinstance(entry["from"], int) and isinstance(entry["to"], int)
    for entry in document["devices"].values():
        assert isinstance(entry["fingers"], int) and entry["fingers"] >= 1


# The command

def test_command_reports_unmet_and_bad_input(result, monkeypatch, tmp_path, capsys):
    missed = copy.deepcopy(result)
    missed["budgets"]["idle"] = sizing.target(1.6e-6, 1.5e-6, "max")
    monkeypatch.setattr(sizing, "size", lambda **_: missed)
    assert sizing.main([str(tmp_path / "out.json")]) == 1
    printed = capsys.readouterr()
    assert "idle           UNMET, best 1.6e-06 against 1.5e-06" in printed.out
    assert "unmet targets: idle" in printed.err
    assert json.loads((tmp_path / "out.json").read_text())["budgets"]["idle"]["met"] is False

    def broken(**_):
        raise sizing.SizingError("targets.latch_sigma missing")

    monkeypatch.setattr(sizing, "size", broken)
    assert sizing.main([str(tmp_path / "other.json")]) == 2
    assert "targets.latch_sigma missing" in capsys.readouterr().err
    assert not (tmp_path / "other.json").exists()


def test_pole_ratio_cases(result):
    cases = result["budgets"]["pole_ratio"]["cases"]
    corners = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
    assert set(cases) == {f"{bias}_bias.{corner}" for bias in ("min", "max") for corner in corners}
    # the mirrors move toward moderate inversion at the maximum bias, which costs ratio
    assert all(cases[f"max_bias.{c}"] < cases[f"min_bias.{c}"] for c in corners)
    assert result["budgets"]["pole_ratio"]["value"] == min(cases.values())


def test_pole_ratio_against_hand_value(design, result, kit_data):
    out = result["devices"]["mirror_p_out"]["fingers"]
    corner, tail = "tt", result["currents"]["i_min"]
    fits = kit_data["fits"]
    n_p, n_n = fits[devices.PFET][corner]["n"], fits[devices.NFET][corner]["n"]
    cgg_p = devices.finger_cgg(fits[devices.PFET][corner], tail / 2 / out)
    cgg_n = devices.finger_cgg(fits[devices.NFET][corner], tail / 2 / out)
    load = 1e-12 + result["capacitors"]["c_int"]
    # weak inversion: (C_L + C_int) gm_p / (B C_mirror gm_n) with gm = I / (n U_T)
    hand = min(load * n_n / (n_p * (2 * out + out // 5) * cgg_p), load / ((2 * out + out // 5) * cgg_n))
    assert design.pole_ratio(corner, out, result["capacitors"]["c_int"], tail) == pytest.approx(hand, rel=0.10)


def test_budgets_carry_the_reference_spread(setup, result, design):
    inputs, limits = setup
    low, high = inputs["reference"]["spread"]
    parts = result["budgets"]["idle_parts"]
    assert parts["tt_spread_high"]["total"] == pytest.approx(high * parts["tt"]["total"])
    assert result["budgets"]["idle"]["value"] == pytest.approx(parts["tt_spread_high"]["total"])
    counts = result_counts(design, result)
    c_int = result["capacitors"]["c_int"]
    slower = sizing.Design(inputs, limits, design.data)
    slower.low = low * 0.9
    assert slower.settle_time("ss_hot", counts, c_int) > design.settle_time("ss_hot", counts, c_int)
    assert (design.sine_error("ss_hot", counts, c_int, spread=low)
            > design.sine_error("ss_hot", counts, c_int, spread=1.0))
