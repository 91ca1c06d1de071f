import ast
import copy
import json
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from walp import benches, kit, resistor_tc
from walp.blocks import reference_layout, reference_netlist
from walp.checks import guard_rings
from walp.devices import printed_values, run_ngspice
from walp.layermap import load_table
from walp.primitives.layout import ParameterError

ROOT = Path(__file__).resolve().parents[1]
SIZING = json.loads((ROOT / "walp" / "sizing.json").read_text())


def write_sizing(tmp_path, data):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_netlist_counts_follow_sizing():
    devices = instances(reference_netlist.netlist(SIZING))
    names = Counter()
    for fields in devices:
        multiplier = [int(field[2:]) for field in fields if field.startswith("m=")]
        names["".join(c for c in fields[0] if not c.isdigit())] += multiplier[0] if multiplier else 1
    reference = SIZING["reference"]
    assert names["XMPD"] == reference["pair_fingers"][0]
    assert names["XMPK"] == reference["pair_fingers"][1]
    assert names["XMND"] == reference["mirror_fingers"][0]
    assert names["XMNO"] == reference["mirror_fingers"][1]
    assert names["XR"] == reference["legs"]
    assert names["XMPX"] == SIZING["devices"]["vmax_copy"]["fingers"]
    assert names["XMNN"] == SIZING["devices"]["vmin_diode"]["fingers"]
    assert names["XMPI"] == SIZING["devices"]["i0_source"]["fingers"]
    assert names["XMSS"] == reference["startup"]["sense_fingers"]
    assert names["XMST"] == 1


@pytest.mark.parametrize("prefix, end, section", [("XR", "vr", ()), ("XRC", "c", ("ctat",))])
def test_netlist_strings_run_from_vdd(prefix, end, section):
    legs = [fields for fields in instances(reference_netlist.netlist(SIZING))
            if fields[0].startswith(prefix) and fields[0][len(prefix):].isdigit()]
    assert legs[0][1] == "vdd" and legs[-1][2] == end
    for before, after in zip(legs, legs[1:]):
        assert before[2] == after[1]
    sizing = SIZING["reference"]
    for key in section:
        sizing = sizing[key]
    body = sum(float(fields[5].removeprefix("L=")) for fields in legs)
    assert len(legs) == sizing["legs"]
    assert body == pytest.approx(sizing["legs"] * sizing["leg_length_um"])


def test_netlist_multiplies_only_kit_models():
    for fields in instances(reference_netlist.netlist(SIZING)):
        parameters = dict(field.split("=") for field in fields if "=" in field)
        if "m" in parameters:
            assert any(field.startswith("sky130_fd_pr__") for field in fields)
            assert parameters["mult"] == parameters["m"]


@pytest.mark.parametrize(
    "path, value, message",
    [
        (("reference", "legs"), 0, "reference.legs"),
        (("reference", "legs"), 2.5, "reference.legs"),
        (("devices", "i0_source", "fingers"), True, "devices.i0_source.fingers"),
        (("units", "nfet_01v8_lvt", "width_um"), -2.0, "units.nfet_01v8_lvt.width_um"),
        (("reference", "pair_fingers"), [3], "pair_fingers"),
        (("reference", "pair_device"), "nokit_fet", "not the drawn form"),
    ],
)
def test_netlist_refuses_bad_sizes(path, value, message):
    data = copy.deepcopy(SIZING)
    target = data
    for key in path[:-1]:
        target = target[key]
    target[path[-1]] = value
    with pytest.raises(reference_netlist.SizingError, match=message.replace(".", r"\.")):
        reference_netlist.netlist(data)


def test_netlist_names_a_missing_key():
    data = copy.deepcopy(SIZING)
    del data["reference"]["startup"]
    with pytest.raises(reference_netlist.SizingError, match=r"no reference\.startup"):
        reference_netlist.netlist(data)


def test_netlister_fails_on_garbled_or_missing_sizing(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"units": {')
    output = tmp_path / "out.spice"
    for sizing in (garbled, tmp_path / "absent.json"):
        result = subprocess.run(
            [sys.executable, "-m", "walp.blocks.reference_netlist", "--sizing", str(sizing), "--output", str(output)],
            cwd=ROOT, capture_output=True, text=True, check=False,
        )
        assert result.returncode == 1
        assert result.stderr.startswith("walp_reference:")
        assert not output.exists()


def imported(module):
    tree = ast.parse(Path(module.__file__).read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            names.add(node.module)
    return names


def test_netlister_shares_no_code_with_the_placement():
    assert not any(name.startswith("walp") for name in imported(reference_netlist))
    assert not any("reference_netlist" in name for name in imported(reference_layout))


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reference")
    return reference_layout.build(folder)


def test_every_ring_of_the_layout_is_closed_and_tied(layout, capsys):
    status = guard_rings.main(["--rings", "4", str(layout)])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0, lines
    kinds = sorted(line.split()[1:4] for line in lines)
    assert kinds == [["nwell", "vdd", "pass"]] + [["substrate", "vss", "pass"]] * 3


def resistor_legs(path):
    import gdstk

    number, datatype = load_table()[("poly", "res")]
    (cell,) = gdstk.read_gds(str(path)).top_level()
    return sum((polygon.layer, polygon.datatype) == (number, datatype) for polygon in cell.polygons)


def test_layout_draws_both_strings_from_sizing(layout):
    reference = SIZING["reference"]
    assert resistor_legs(layout) == reference["legs"] + reference["ctat"]["legs"]


# the ends of the leg counts that sizing may still choose, odd and even
@pytest.mark.parametrize("legs, ctat_legs", [(20, 81), (41, 140)])
def test_layout_with_other_leg_counts_keeps_its_rings(tmp_path, capsys, legs, ctat_legs):
    data = copy.deepcopy(SIZING)
    data["reference"]["legs"] = legs
    data["reference"]["ctat"]["legs"] = ctat_legs
    path = reference_layout.build(tmp_path, write_sizing(tmp_path, data))
    assert resistor_legs(path) == legs + ctat_legs
    status = guard_rings.main(["--rings", "4", str(path)])
    assert status == 0, capsys.readouterr().out


def test_layout_refuses_a_gate_source_device_of_another_flavour(tmp_path):
    data = copy.deepcopy(SIZING)
    data["reference"]["ctat"]["device"] = "pfet_01v8"
    with pytest.raises(ParameterError, match=r"reference\.ctat\.device"):
        reference_layout.draw(write_sizing(tmp_path, data))


def test_layout_refuses_an_inner_row_whose_taps_do_not_line_up(tmp_path, monkeypatch):
    # the short MC moved into the row nearest the channel
    drawn = reference_layout.devices

    def moved(get):
        upper, lower = drawn(get)
        short = [device for device in upper[1] if device[0] == "pc"]
        return [upper[0] + short, [device for device in upper[1] if device[0] != "pc"]], lower

    monkeypatch.setattr(reference_layout, "devices", moved)
    with pytest.raises(ParameterError, match="taps do not line up"):
        reference_layout.draw(write_sizing(tmp_path, SIZING))


def test_wide_side_body_is_on_vdd():
    wide = [fields for fields in instances(reference_netlist.netlist(SIZING)) if fields[0].startswith("XMPK")]
    assert wide and all(fields[3] == "vr" and fields[4] == "vdd" for fields in wide)


def test_layout_labels_every_port(layout):
    import gdstk

    (cell,) = gdstk.read_gds(str(layout)).top_level()
    labels = {label.text for label in cell.labels}
    assert set(reference_netlist.PORTS) <= labels


@pytest.mark.parametrize(
    "path",
    [("devices", "vmin_diode"), ("reference", "ctat", "legs"), ("reference", "output", "length_um"), ("reference", "startup", "cap_width_um")],
)
def test_layout_refuses_missing_sizing(tmp_path, path):
    data = copy.deepcopy(SIZING)
    target = data
    for key in path[:-1]:
        target = target[key]
    del target[path[-1]]
    with pytest.raises(ParameterError, match=r"\.".join(path)):
        reference_layout.draw(write_sizing(tmp_path, data))


def test_bench_counts_come_from_sizing():
    text = benches.render(ROOT / "benches" / "reference.sp.j2", SIZING)
    assert f"unit_max_a * {SIZING['devices']['m2']['fingers']} " in text
    assert f"unit_min_a * {SIZING['devices']['m3']['fingers']} " in text
    assert text.splitlines()[0].startswith("* reference:")


def test_bench_renderer_fails_on_missing_key(tmp_path):
    data = copy.deepcopy(SIZING)
    del data["devices"]["m2"]
    result = subprocess.run(
        [sys.executable, "-m", "walp.benches", "--sizing", str(write_sizing(tmp_path, data)), "--output", str(tmp_path / "out")],
        cwd=ROOT, capture_output=True, text=True, check=False,
    )
    assert result.returncode == 1
    assert "devices.m2" in result.stderr
    assert not (tmp_path / "out" / "reference.sp").exists()


def test_currents_against_sizing_in_ngspice(tmp_path):
    # the drawn circuit's schematic at tt, with the string's current sensed at its top
    text = reference_netlist.netlist(SIZING).replace("XR1 vdd ", "XR1 string_top ", 1)
    text = text.replace(".ends walp_reference", "Vstring vdd string_top 0\n.ends walp_reference")
    (tmp_path / "reference.spice").write_text(text)
    unit = SIZING["units"]["nfet_01v8_lvt"]
    tail = SIZING["conditions"]["tail_v"]
    deck = f"""* reference currents against sizing
.lib {kit.model_library()} tt
.include {tmp_path / "reference.spice"}
.temp 27
Vdd vdd 0 pwl(0 0 10u 1.8)
Vi0 i0 0 {SIZING['conditions']['x_v']}
Vmax drain_max 0 {tail}
Vmin drain_min 0 {tail}
Xdut vdd 0 v_max v_min i0 walp_reference
XMmax drain_max v_max 0 0 sky130_fd_pr__nfet_01v8_lvt W={unit['width_um']} L={unit['length_um']}
XMmin drain_min v_min 0 0 sky130_fd_pr__nfet_01v8_lvt W={unit['width_um']} L={unit['length_um']}
.control
tran 20n 40u
meas tran string avg i(v.xdut.vstring) from=30u to=40u
meas tran unit_max avg i(Vmax) from=30u to=40u
meas tran unit_min avg i(Vmin) from=30u to=40u
meas tran source avg i(Vi0) from=30u to=40u
print string unit_max unit_min source
quit
.endc
.end
"""
    names = ["string", "unit_max", "unit_min", "source"]
    printed = printed_values(run_ngspice(deck, tmp_path / "run"), names)
    values = {name: abs(value) for name, value in printed.items()}
    currents, devices = SIZING["currents"], SIZING["devices"]
    assert values["string"] == pytest.approx(currents["i_ref"], rel=0.10)
    assert values["unit_max"] * devices["m2"]["fingers"] == pytest.approx(currents["i_max"], rel=0.10)
    assert values["unit_min"] * devices["m3"]["fingers"] == pytest.approx(currents["i_min"], rel=0.10)
    assert values["source"] == pytest.approx(currents["i_0"], rel=0.10)


def test_startup_fault_still_applies():
    patch = ROOT / "tests" / "faults" / "startup_open.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("narrow_first", [True, False])
def test_router_places_the_narrow_pin_first_in_either_order(narrow_first):
    from walp.primitives.layout import Drawing

    router = reference_layout.Router(Drawing("router_case"))
    requests = [("a", "met2", (0.0, 0.0, 0.4, 0.3), None), ("b", "met2", (0.0, 5.0, 4.0, 5.3), 0.2)]
    for request in requests if narrow_first else requests[::-1]:
        router.drop(*request)
    router.route({"a": 2.0, "b": 3.0})
    x = {net: x for net, _, x, _ in router.drops}
    assert x["a"] == pytest.approx(0.2)
    assert abs(x["b"] - x["a"]) >= reference_layout.PITCH - 1e-9


def test_router_refuses_two_narrow_pins_at_one_place():
    from walp.primitives.layout import Drawing

    router = reference_layout.Router(Drawing("router_case"))
    router.drop("a", "met2", (0.0, 0.0, 0.4, 0.3))
    router.drop("b", "met2", (0.1, 5.0, 0.5, 5.3))
    with pytest.raises(ParameterError, match="no free drop position"):
        router.route({"a": 2.0, "b": 3.0})


def test_router_refuses_a_net_without_a_track():
    from walp.primitives.layout import Drawing

    router = reference_layout.Router(Drawing("router_case"))
    router.drop("a", "met2", (0.0, 0.0, 4.0, 0.3))
    with pytest.raises(ParameterError, match="no track"):
        router.route({"b": 3.0})


def test_sizing_file_reader_fails_on_bad_files(tmp_path):
    from walp import sizing_file

    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"reference": ')
    for path in (garbled, tmp_path / "absent.json"):
        with pytest.raises(sizing_file.SizingFileError, match=str(path.name)):
            sizing_file.reader(path)
    get = sizing_file.lookup({"reference": {"legs": 3}})
    assert get("reference", "legs") == 3
    with pytest.raises(sizing_file.SizingFileError, match=r"no reference\.leg_length_um"):
        get("reference", "leg_length_um")
    with pytest.raises(sizing_file.SizingFileError, match=r"no reference\.legs\.count"):
        get("reference", "legs", "count")


def test_temperature_model_against_simulation(tmp_path):
    # the drawn reference at tt, both strings lengthened by the kit's temperature term, against sizing's hand model
    models = (kit.combined_file("continuous", "models_resistors.spice")).read_text()
    body = resistor_tc.body_model(models)
    sheet = SIZING["reference"]["sheet_ohm"]
    hand = SIZING["reference"]["ctat"]["temperature_model"]
    simulated = {}
    for temperature in (-40, 27, 85):
        scale = resistor_tc.temperature_term(body, sheet, temperature)
        text = reference_netlist.netlist(SIZING)
        lines = [re.sub(r"L=([0-9.]+)$", lambda match: f"L={body['offset_um'] + (float(match.group(1)) - body['offset_um']) * scale:.6g}", line)
                 if "res_xhigh_po" in line else line for line in text.splitlines()]
        folder = tmp_path / str(temperature)
        folder.mkdir()
        (folder / "reference.spice").write_text("\n".join(lines) + "\n")
        deck = f"""* sum of the reference at tt and {temperature} C
.lib {kit.model_library()} tt
.include {folder / "reference.spice"}
.temp {temperature}
Vdd vdd 0 1.8
Vi0 i0 0 {SIZING['conditions']['x_v']}
Xdut vdd 0 v_max v_min i0 walp_reference
.control
op
let summed = abs(@m.xdut.xmns.msky130_fd_pr__nfet_01v8_lvt[id])
print summed
.endc
.end
"""
        simulated[temperature] = printed_values(run_ngspice(deck, folder / "run"), ["summed"])["summed"]
        assert simulated[temperature] == pytest.approx(hand[str(temperature)]["sum_a"], rel=0.10)
    assert (simulated[85] - simulated[-40]) * (hand["85"]["sum_a"] - hand["-40"]["sum_a"]) > 0
