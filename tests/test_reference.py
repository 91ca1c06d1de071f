import ast
import copy
import json
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from walp import benches
from walp.blocks import reference_layout, reference_netlist
from walp.checks import guard_rings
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
    names = Counter("".join(c for c in fields[0] if not c.isdigit()) for fields in devices)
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


def test_netlist_resistor_is_one_string_from_vdd_to_vr():
    legs = [fields for fields in instances(reference_netlist.netlist(SIZING)) if fields[0].startswith("XR")]
    assert legs[0][1] == "vdd" and legs[-1][2] == "vr"
    for before, after in zip(legs, legs[1:]):
        assert before[2] == after[1]
    body = sum(float(fields[5].removeprefix("L=")) for fields in legs)
    assert body == pytest.approx(SIZING["reference"]["legs"] * SIZING["reference"]["leg_length_um"])


def test_netlist_has_no_multiplier():
    assert " m=" not in reference_netlist.netlist(SIZING).lower()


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
    status = guard_rings.main(["--rings", "3", str(layout)])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0, lines
    kinds = sorted(line.split()[1:4] for line in lines)
    assert kinds == [["nwell", "vdd", "pass"], ["substrate", "vss", "pass"], ["substrate", "vss", "pass"]]


def test_layout_labels_every_port(layout):
    import gdstk

    (cell,) = gdstk.read_gds(str(layout)).top_level()
    labels = {label.text for label in cell.labels}
    assert set(reference_netlist.PORTS) <= labels


def test_layout_refuses_missing_sizing(tmp_path):
    data = copy.deepcopy(SIZING)
    del data["devices"]["vmin_diode"]
    with pytest.raises(ParameterError, match=r"devices\.vmin_diode"):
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
