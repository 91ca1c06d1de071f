import re
import tomllib
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from walp.cells import BLOCKS, CELLS, EDGE_FETS, FETS
from walp.layermap import load_table
from walp.primitives.fet import Fet, check, main
from walp.primitives.layout import ParameterError, build, build_all

DEVICE_LINE = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) W=(\S+) L=(\S+)$")


def gates_from_gds(path, name):
    table = load_table()
    library = gdstk.read_gds(str(path))
    (cell,) = [cell for cell in library.top_level() if cell.name == name]
    polygons = cell.get_polygons()

    def layer(key):
        number, datatype = table[key]
        return [p for p in polygons if p.layer == number and p.datatype == datatype]

    gates = gdstk.boolean(layer(("poly", "drawing")), layer(("diff", "drawing")), "and")
    sizes = []
    for gate in gates:
        (x0, y0), (x1, y1) = gate.bounding_box()
        assert gate.area() == pytest.approx((x1 - x0) * (y1 - y0))
        sizes.append((round(y1 - y0, 4), round(x1 - x0, 4)))
    return sorted(sizes)


def devices_from_netlist(path):
    devices = []
    for line in path.read_text().splitlines():
        match = DEVICE_LINE.match(line)
        if match:
            devices.append((match.group(5), float(match.group(6)), float(match.group(7))))
        else:
            assert not line.startswith("X"), line
    return devices


CASES = [
    Fet("case_nfet", "nfet_01v8", 1.0, 0.5, 1),
    Fet("case_nfet", "nfet_01v8", 1.0, 0.5, 3),
    Fet("case_pfet", "pfet_01v8", 0.42, 0.15, 2, "bottom"),
    Fet("case_pfet", "pfet_01v8", 0.42, 0.15, 5, "bottom"),
    Fet("case_nfet_lvt", "nfet_01v8_lvt", 4.0, 2.0, 2),
    Fet("case_nfet_lvt", "nfet_01v8_lvt", 4.0, 2.0, 6),
    Fet("case_pfet_lvt", "pfet_01v8_lvt", 2.0, 0.35, 1, "bottom"),
    Fet("case_pfet_lvt", "pfet_01v8_lvt", 2.0, 0.35, 4, "bottom"),
]


@pytest.mark.parametrize("fet", CASES + list(FETS + EDGE_FETS), ids=lambda fet: f"{fet.flavour}-{fet.fingers}-{fet.gate_side}")
def test_gds_agrees_with_netlist(fet, tmp_path):
    gds, spice = build(fet, tmp_path, tmp_path)
    gates = gates_from_gds(gds, fet.name)
    devices = devices_from_netlist(spice)
    assert len(gates) == len(devices) == fet.fingers
    assert gates == sorted((width, length) for _, width, length in devices)
    assert {flavour for flavour, _, _ in devices} == {fet.flavour}
    assert all((width, length) == (fet.width, fet.length) for width, length in gates)


def test_gate_side_mirrors_the_cell(tmp_path):
    top = Fet("case_top", "nfet_01v8", 1.0, 0.5, 2, "top")
    bottom = replace(top, name="case_bottom", gate_side="bottom")
    gds_top, _ = build(top, tmp_path, tmp_path)
    gds_bottom, _ = build(bottom, tmp_path, tmp_path)
    label_top = {label.text: label.origin for label in gdstk.read_gds(str(gds_top)).cells[0].labels}
    label_bottom = {label.text: label.origin for label in gdstk.read_gds(str(gds_bottom)).cells[0].labels}
    assert label_top["g"][1] > 1.0 and label_bottom["g"][1] < -1.0
    assert label_top["g"][0] == pytest.approx(label_bottom["g"][0])


GOOD = Fet("case_limits", "nfet_01v8_lvt", 0.42, 0.15, 2)


@pytest.mark.parametrize(
    "change, parameter",
    [
        ({"width": 0.415}, "width"),
        ({"length": 0.145}, "length"),
        ({"flavour": "pfet_01v8_lvt", "length": 0.345, "width": 1.0}, "length"),
        ({"width": 0.4225}, "width"),
        ({"length": 0.152}, "length"),
        ({"width": 1010.005}, "width"),
        ({"length": 20.205}, "length"),
        ({"width": -1.0}, "width"),
        ({"width": float("nan")}, "width"),
        ({"width": "1"}, "width"),
        ({"flavour": ""}, "flavour"),
        ({"flavour": None}, "flavour"),
        ({"flavour": "nfet_nokit"}, "flavour"),
        ({"fingers": 0}, "fingers"),
        ({"fingers": 2.0}, "fingers"),
        ({"fingers": True}, "fingers"),
        ({"gate_side": "left"}, "gate_side"),
        ({"name": ""}, "name"),
    ],
)
def test_parameter_just_past_limit_fails(change, parameter, tmp_path):
    fet = replace(GOOD, **change)
    with pytest.raises(ParameterError, match=f"^{parameter}"):
        build(fet, tmp_path, tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_parameters_at_limit_pass():
    check(GOOD)
    check(replace(GOOD, flavour="pfet_01v8_lvt", length=0.35))


def test_command_line_names_the_parameter(capsys, tmp_path):
    folders = ["--gds-folder", str(tmp_path), "--netlist-folder", str(tmp_path)]
    arguments = ["case_cli", "--flavour", "nfet_01v8_lvt", "--width", "0.415", "--length", "0.15", "--fingers", "2"]
    assert main(arguments + folders) == 1
    assert "width" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []
    arguments[4] = "0.42"
    assert main(arguments + folders) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["case_cli.gds", "case_cli.spice"]


def test_unknown_kit_stops_the_build(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    assert build_all([GOOD], tmp_path, tmp_path) == 1
    assert "nokit" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_signoff_lists_every_built_cell():
    with open(Path(__file__).parents[1] / "signoff" / "walp.toml", "rb") as handle:
        listed = tomllib.load(handle)["library"]["cells"]
    assert listed == [cell.name for cell in CELLS] + list(BLOCKS)
