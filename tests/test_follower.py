import ast
import copy
import importlib.util
import json
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from walp import benches
from walp.blocks import follower_netlist, reference_netlist

ROOT = Path(__file__).resolve().parents[1]
SIZING = json.loads((ROOT / "walp" / "sizing.json").read_text())
DEVICES = SIZING["devices"]


def instances(text):
    """Instance name, nets and parameters of every X line."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        parameters = dict(field.split("=") for field in fields if "=" in field)
        nets = [field for field in fields[1:] if "=" not in field]
        found[fields[0]] = {"nets": nets[:-1], "model": nets[-1], **parameters}
    return found


@pytest.fixture(scope="module")
def devices():
    return instances(follower_netlist.netlist(SIZING))


def fingers(device):
    return int(device.get("m", 1))


# Counts

@pytest.mark.parametrize("name, key", [
    ("XMA", "pair"), ("XMB", "pair"), ("XM1", "m1"), ("XM2", "m2"), ("XM3", "m3"),
    ("XMPA", "mirror_p_diode"), ("XMPO", "mirror_p_out"), ("XMPL", "mirror_p_out"), ("XMND", "mirror_n_diode"),
    ("XMNO", "mirror_n_out"), ("XMPR", "replica_p"), ("XMNR", "replica_n"), ("XMRD", "rectifier_n_in"),
    ("XMRO", "rectifier_n_out"), ("XM1C", "m1_copy"), ("XM2C", "m2_copy"), ("XM3C", "m3_copy"),
    ("XMTC", "tail_cascode"), ("XMFD", "fold"), ("XMFO", "fold"),
])
def test_counts_follow_sizing(devices, name, key):
    assert fingers(devices[name]) == DEVICES[key]["fingers"]
    assert devices[name]["model"] == f"sky130_fd_pr__{DEVICES[key]['device']}"


def test_ratios_are_counts_of_one_unit(devices):
    counts = SIZING["counts"]
    assert fingers(devices["XMPO"]) == counts["k"]["ratio"] * fingers(devices["XMPR"])
    assert fingers(devices["XMNO"]) == counts["k"]["ratio"] * fingers(devices["XMNR"])
    assert fingers(devices["XMRO"]) == counts["rectifier_gain"]["ratio"] * fingers(devices["XMRD"])
    for tail, copy_ in (("XM1", "XM1C"), ("XM2", "XM2C"), ("XM3", "XM3C")):
        assert fingers(devices[tail]) == 5 * fingers(devices[copy_])
    # the copy's cascode runs at the pair's current density
    assert fingers(devices["XMTC"]) * 5 == 2 * fingers(devices["XMA"])
    unit = SIZING["units"]["nfet_01v8_lvt"]
    for name in ("XMA", "XM1", "XM2", "XM3", "XMNO", "XMNR", "XMRO", "XMRD", "XM2C", "XMTC"):
        assert (float(devices[name]["W"]), float(devices[name]["L"])) == (unit["width_um"], unit["length_um"])


def test_int_capacitor_in_whole_units(devices):
    units = [name for name in devices if name.startswith("XCINT")]
    assert len(units) == SIZING["capacitors"]["c_int_units"]
    side = SIZING["follower"]["c_int_unit_um"]
    assert all(devices[name]["nets"] == ["out", "vss"] and float(devices[name]["W"]) == side for name in units)


def test_multiplier_only_on_kit_models(devices):
    for name, device in devices.items():
        if "m" in device:
            assert device["model"].startswith("sky130_fd_pr__"), name
            # the kit's mismatch scales with mult, so it must cover every finger that m adds
            assert device["mult"] == device["m"], name


# Nets that benches probe or force

def test_fixed_nets(devices):
    assert devices["XM1"]["nets"][:3] == ["tail", "g1", "path"]
    assert devices["XM2"]["nets"][:3] == ["path", "v_max", "vss"]
    assert devices["XMI1N"]["nets"][0] == "sw"
    assert devices["XMROC"]["nets"][0] == "x" and devices["XMFOC"]["nets"][0] == "x"
    assert devices["XMCN"]["nets"][1] == "x"


def test_pins_and_reference(devices):
    text = follower_netlist.netlist(SIZING)
    assert re.search(r"^\.subckt walp_follower in fb out vdd vss$", text, re.M)
    assert devices["Xreference"]["model"] == reference_netlist.NAME
    # i_0 joins below the fold cascode, never on x
    assert devices["Xreference"]["nets"] == ["vdd", "vss", "v_max", "v_min", "fold_source"]
    assert devices["XMFOC"]["nets"][2] == "fold_source"


def test_no_ideal_elements():
    for line in follower_netlist.netlist(SIZING).splitlines():
        assert not re.match(r"[VIEGBRLC]", line, re.I) or line.startswith("*"), line


def test_netlister_shares_no_layout_code():
    tree = ast.parse((ROOT / "walp" / "blocks" / "follower_netlist.py").read_text())
    imported = {node.module for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)}
    imported |= {alias.name for node in ast.walk(tree) if isinstance(node, ast.Import) for alias in node.names}
    assert not any("layout" in name or "primitives" in name for name in imported)


# Bad sizes

@pytest.mark.parametrize("path, value, message", [
    (("devices", "m2", "fingers"), 0, "devices.m2.fingers"),
    (("devices", "replica_p", "fingers"), 2.5, "devices.replica_p.fingers"),
    (("devices", "pair", "device"), "pfet_01v8_lvt", "the pair is pfet_01v8_lvt"),
    (("devices", "fold", "device"), "nokit_fet", "not a unit flavour"),
    (("follower", "logic_n_um"), [0.42], "follower.logic_n_um"),
    (("follower", "drive_p_um"), [2.0, -0.35], "follower.drive_p_um"),
    (("follower", "delay_on_fingers"), True, "follower.delay_on_fingers"),
    (("capacitors", "c_int_units"), -1, "capacitors.c_int_units"),
])
def test_refuses_bad_sizes(path, value, message):
    data = copy.deepcopy(SIZING)
    target = data
    for key in path[:-1]:
        target = target[key]
    target[path[-1]] = value
    with pytest.raises(reference_netlist.SizingError, match=re.escape(message)):
        follower_netlist.netlist(data)


def test_names_a_missing_key():
    data = copy.deepcopy(SIZING)
    del data["follower"]["ramp_fingers"]
    with pytest.raises(reference_netlist.SizingError, match=r"follower\.ramp_fingers"):
        follower_netlist.netlist(data)


def test_command_writes_nothing_on_bad_input(tmp_path):
    data = copy.deepcopy(SIZING)
    del data["devices"]["m3"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    output = tmp_path / "out" / "walp_follower.spice"
    assert follower_netlist.main(["--sizing", str(path), "--output", str(output)]) == 1
    assert not output.exists()


# Benches rendered from the sizing

def test_step_variants_carry_their_load_and_the_path_copy(tmp_path):
    assert benches.main(["--output", str(tmp_path)]) == 0
    for name, load in benches.VARIANTS["step"].items():
        text = (tmp_path / f"{name}.sp").read_text()
        assert re.search(rf"^Cl out 0 {load}$", text, re.M)
        assert f"let path = -i(Bdrain) * {DEVICES['m2']['fingers']}" in text
        assert f"first_edge_us = {benches.FIRST_EDGE_US}" in text
    for name, load in benches.VARIANTS["sine"].items():
        text = (tmp_path / f"{name}.sp").read_text()
        assert re.search(rf"^Cl out 0 {load}$", text, re.M)
        assert f"sin(0.9 0.25 10k {benches.FIRST_EDGE_US}u)" in text
    assert not (tmp_path / "step_1p.sp.j2").exists()


def test_every_deck_with_an_edge_states_the_bias_time(tmp_path):
    assert benches.main(["--output", str(tmp_path)]) == 0
    decks = ["dc", "rest"] + [name for bench in ("step", "sine", "slope") for name in benches.VARIANTS[bench]]
    decks = ["dc", "rest", "trip"] + list(benches.VARIANTS["step"]) + list(benches.VARIANTS["sine"])
    for name in decks:
        text = (tmp_path / f"{name}.sp").read_text()
        assert f"first edge at {benches.FIRST_EDGE_US} us" in text, name
        assert f"90 % at {benches.BIAS_START_US} us" in text, name
        assert re.search(rf"[ (]{benches.FIRST_EDGE_US}u[ )]", text), name
    assert benches.BIAS_START_US < benches.FIRST_EDGE_US


def test_bias_start_row_bounds_the_first_edge():
    limits = tomllib.loads((ROOT / "signoff" / "walp.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "bias_start")
    assert row["figure"] == "startup.bias_us"
    assert row["max"] == benches.FIRST_EDGE_US


def test_startup_deck_runs_past_the_bias_and_copies_the_currents(tmp_path):
    assert benches.main(["--output", str(tmp_path)]) == 0
    text = (tmp_path / "startup.sp").read_text()
    assert f"tran 0.1u {benches.STARTUP_STOP_US}u 0 50n" in text
    assert benches.STARTUP_STOP_US > benches.FIRST_EDGE_US
    assert f"let i_max = -i(Vmax) * {DEVICES['m2']['fingers']}" in text
    assert f"let i_min = -i(Vmin) * {DEVICES['m3']['fingers']}" in text
    assert "V=v(xdut.v_max)" in text and "V=v(xdut.v_min)" in text and "V=v(xdut.xreference.vn)" in text


def test_step_deck_holds_a_second_follower_on(tmp_path):
    assert benches.main(["--output", str(tmp_path)]) == 0
    text = (tmp_path / "step.sp").read_text()
    assert re.search(r"^Xstatic static_in static_out static_out vdd 0 walp_follower$", text, re.M)
    assert re.search(r"^Vforce xstatic\.sw vdd 0$", text, re.M)
    assert "V=v(xstatic.v_max)" in text and "V=v(xstatic.path)" in text
    assert f"let static = -i(Bstatic_drain) * {DEVICES['m2']['fingers']}" in text


def test_bench_copies_are_single_fingers(tmp_path):
    # m= on a kit subcircuit is left to the netlists of the blocks; a copy is one finger scaled in the deck
    assert benches.main(["--output", str(tmp_path)]) == 0
    for deck in tmp_path.glob("*.sp"):
        for line in deck.read_text().splitlines():
            if line.startswith("X") and "walp_" not in line:
                assert " m=" not in line and "mult=" not in line, (deck.name, line)


def test_rest_deck_takes_its_load_from_the_row():
    text = (ROOT / "benches" / "rest.sp.j2").read_text()
    assert re.search(r"^Cl out 0 \{cload\}$", text, re.M)
    assert ".param cload" not in text
    limits = tomllib.loads((ROOT / "signoff" / "walp.toml").read_text())
    for name in ("bias_return", "mismatch_rest"):
        row = next(spec for spec in limits["spec"] if spec["name"] == name)
        assert row["figure"] == "rest.supply_ua" and "cload" in row["at"]


def trip_rows():
    limits = tomllib.loads((ROOT / "signoff" / "walp.toml").read_text())
    return [spec for spec in limits["spec"] if spec["name"] in ("trip_ratio_min", "trip_ratio_max")]


def test_trip_deck_loads_a_fraction_of_the_copied_tail(tmp_path):
    assert benches.main(["--output", str(tmp_path)]) == 0
    text = (tmp_path / "trip.sp").read_text()
    tail = f"{DEVICES['m3']['fingers']}*i(Vmin_sense)+{DEVICES['m2']['fingers']}*i(Vpath_sense)"
    assert re.search(rf"^Bload load 0 I={{load_sign}}\*v\(fraction\)\*\({re.escape(tail)}\)$", text, re.M)
    assert f"let source = i(Vsource_sense) * {DEVICES['mirror_p_out']['fingers']}" in text
    assert f"let sink = i(Vsink_sense) * {DEVICES['mirror_n_out']['fingers']}" in text
    for net in ("v_min", "tail", "v_max", "path", "da", "po", "nd", "nos"):
        assert f"V=v(xdut.{net})" in text, net
    assert ".param load_sign" not in text
    stop = benches.FIRST_EDGE_US + benches.TRIP_FRACTION[-1][0]
    assert f"tran 0.1u {stop}u 0 50n" in text


def test_trip_rows_run_both_signs():
    rows = trip_rows()
    assert sorted(row["figure"] for row in rows) == ["trip.ratio_max", "trip.ratio_min"]
    for row in rows:
        assert sorted(row["at"]["load_sign"]) == [-1, 1]
        assert "reason" in row


def test_trip_bounds_lie_on_the_slow_ramps():
    # the fastest rate of the slow ramps, per us; the fast ones move at least four times as fast
    points = benches.TRIP_FRACTION
    segments = [(start[1], end[1], (end[1] - start[1]) / (end[0] - start[0])) for start, end in zip(points, points[1:])]
    rising = [segment for segment in segments if 0 < segment[2] <= 0.004]
    falling = [segment for segment in segments if -0.008 <= segment[2] < 0]
    assert len(rising) == 1 and len(falling) == 1
    others = [segment for segment in segments if segment not in rising + falling]
    assert others and all(abs(rate) >= 0.016 for _, _, rate in others)
    for row in trip_rows():
        assert rising[0][0] < row["min"] < row["max"] < rising[0][1]
        assert falling[0][1] < row["min"] < row["max"] < falling[0][0]
    assert points[0] == (0, 0.0) and max(fraction for _, fraction in points) < 1


# Planted faults

def patched(tmp_path, name, *files):
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    for file in files:
        (tmp_path / file).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / file, tmp_path / file)
    result = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path


def test_comparator_scale_fault_copies_the_whole_tail(tmp_path):
    data = json.loads((patched(tmp_path, "comparator_scale_one", "walp/sizing.json") / "walp" / "sizing.json").read_text())
    faulty, clean = instances(follower_netlist.netlist(data)), instances(follower_netlist.netlist(SIZING))
    for copy_name, tail in (("XM1C", "XM1"), ("XM2C", "XM2"), ("XM3C", "XM3")):
        assert fingers(faulty[copy_name]) == fingers(clean[tail]) == 5 * fingers(clean[copy_name])
    assert {name: device for name, device in faulty.items() if name not in ("XM1C", "XM2C", "XM3C")} == \
        {name: device for name, device in clean.items() if name not in ("XM1C", "XM2C", "XM3C")}


def test_replica_fault_halves_the_replica_fingers_alone(tmp_path):
    path = patched(tmp_path, "replica_half_width", "walp/blocks/follower_netlist.py") / "walp" / "blocks" / "follower_netlist.py"
    spec = importlib.util.spec_from_file_location("patched_follower_netlist", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    faulty, clean = instances(module.netlist(SIZING)), instances(follower_netlist.netlist(SIZING))
    replica = ("XMPR", "XMPRC", "XMNR", "XMNRC")
    for name in replica:
        assert float(faulty[name]["W"]) == float(clean[name]["W"]) / 2
        assert {key: value for key, value in faulty[name].items() if key != "W"} == \
            {key: value for key, value in clean[name].items() if key != "W"}
    assert {name: device for name, device in faulty.items() if name not in replica} == \
        {name: device for name, device in clean.items() if name not in replica}
