import subprocess
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from walp import kit_passives
from walp.cells import MIM_ARRAYS, SERPENTINES
from walp.checks import passives
from walp.layermap import load_table
from walp.primitives import mim, serpentine
from walp.primitives.footprint import place
from walp.primitives.layout import ParameterError, build
from walp.primitives.mim import MimArray
from walp.primitives.serpentine import Serpentine

ROOT = Path(__file__).parents[1]
REFERENCE = SERPENTINES[0]
C_INT = MIM_ARRAYS[0]
DECAP = MIM_ARRAYS[1]


def shapes(gds, name, key):
    number, datatype = load_table()[key]
    (cell,) = [cell for cell in gdstk.read_gds(str(gds)).top_level() if cell.name == name]
    boxes = []
    for polygon in cell.get_polygons():
        if (polygon.layer, polygon.datatype) == (number, datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((round(x1 - x0, 4), round(y1 - y0, 4)))
    return sorted(boxes)


# kit figures against the plan's numbers

def test_effective_width_is_the_kits():
    leg = kit_passives.resistor_leg(17.0)
    assert leg.effective_width == pytest.approx(0.271, abs=0.001)
    assert leg.sheet / leg.effective_width == pytest.approx(7.4e3, rel=0.01)


def test_reference_string_is_near_1p5_megohm():
    assert REFERENCE.body_length == pytest.approx(204.0)
    assert serpentine.hand_resistance(REFERENCE) == pytest.approx(1.5e6, rel=0.01)


def test_output_capacitor_is_near_2_picofarad():
    unit = kit_passives.mim_unit(C_INT.unit_width, C_INT.unit_length)
    assert unit.per_area == pytest.approx(2e-3)
    assert unit.edge_growth == pytest.approx(0.15)
    area = C_INT.unit_width * C_INT.unit_length
    perimeter = 2 * (C_INT.unit_width + C_INT.unit_length)
    by_hand = C_INT.units * 2e-15 * (area + 0.15 / 2 * perimeter + 0.15**2)
    assert mim.hand_capacitance(C_INT) == pytest.approx(by_hand, rel=1e-6)
    assert mim.hand_capacitance(C_INT) == pytest.approx(2e-12, rel=0.01)


# drawn netlists in ngspice

def test_simulated_figures_match_the_hand_values(tmp_path):
    cells = [REFERENCE, SERPENTINES[1], C_INT, DECAP]
    cases = []
    for cell in cells:
        _, spice = build(cell, tmp_path, tmp_path)
        kind = "resistance" if isinstance(cell, Serpentine) else "capacitance"
        cases.append(passives.Case(cell.name, spice, cell.name, kind))
    values = passives.measure(cases)
    for cell in cells:
        hand = serpentine.hand_resistance(cell) if isinstance(cell, Serpentine) else mim.hand_capacitance(cell)
        assert abs(passives.deviation(values[cell.name], hand)) < passives.TOLERANCE, cell.name


def test_extracted_figures_match_the_hand_values():
    for cell in (REFERENCE, C_INT):
        build(cell, ROOT / "build" / "gds", ROOT / "build" / "netlist")
    result = subprocess.run(
        ["signoff", "extract", "signoff/walp.toml", REFERENCE.name, C_INT.name],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    rows = passives.table(
        [REFERENCE], [C_INT], ROOT / "build" / "netlist", ROOT / "build" / "extracted"
    )
    for name, kind, hand, figures, worst in rows:
        assert passives.passes(worst), (name, figures)

    # Magic's extra plate coupling shows only in the extracted total, and stays small.
    _, _, hand, figures, _ = rows[1]
    assert 1.0 < figures["extracted"] / hand < 1.1


# serpentine geometry

@pytest.mark.parametrize("cell", [REFERENCE, SERPENTINES[1], Serpentine("case_two", 2, 3.0)], ids=lambda cell: cell.name)
def test_serpentine_gds_agrees_with_netlist(cell, tmp_path):
    gds, spice = build(cell, tmp_path, tmp_path)
    bodies = shapes(gds, cell.name, ("poly", "res"))
    assert bodies == [(0.35, cell.leg_length)] * cell.legs
    legs = [line.split() for line in spice.read_text().splitlines() if line.startswith("X")]
    assert len(legs) == cell.legs
    for words in legs:
        assert words[3:] == ["vss", kit_passives.RESISTOR, f"L={cell.leg_length:g}"]
    assert legs[0][1] == "a" and legs[-1][2] == "b"
    assert all(words[2] == following[1] for words, following in zip(legs, legs[1:]))


@pytest.mark.parametrize(
    "change, message",
    [
        ({"leg_length": 0.505}, r"P\+poly.1a"),
        ({"leg_length": 0.495}, "the kit allows"),
        ({"leg_length": 10.001}, "grid"),
        ({"leg_length": -1.0}, "positive"),
        ({"leg_length": float("nan")}, "positive"),
        ({"leg_length": "17"}, "positive"),
        ({"legs": 0}, "at least 1"),
        ({"legs": 2.0}, "whole number"),
        ({"legs": True}, "whole number"),
        ({"name": "bad name"}, "cell name"),
    ],
)
def test_serpentine_past_a_limit_is_refused(change, message):
    with pytest.raises(ParameterError, match=message):
        serpentine.check(replace(Serpentine("case", 4, 0.51), **change))


def test_shortest_leg_is_accepted():
    serpentine.check(Serpentine("case", 1, 0.51))


def test_command_line_refuses_a_short_leg(tmp_path, capsys):
    code = serpentine.main(["case", "--legs", "3", "--leg-length", "0.505", "--gds-folder", str(tmp_path), "--netlist-folder", str(tmp_path)])
    assert code == 1
    assert "leg_length" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_command_line_builds_an_array(tmp_path, capsys):
    code = mim.main(["case", "--unit-width", "5", "--unit-length", "5", "--columns", "2", "--rows", "1", "--gds-folder", str(tmp_path), "--netlist-folder", str(tmp_path)])
    assert code == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["case.gds", "case.spice"]


# MIM array geometry

@pytest.mark.parametrize("array", MIM_ARRAYS, ids=lambda array: array.name)
def test_mim_gds_agrees_with_netlist(array, tmp_path):
    gds, spice = build(array, tmp_path, tmp_path)
    plates = shapes(gds, array.name, ("capm", "drawing"))
    assert plates == [(array.unit_width, array.unit_length)] * array.units
    units = [line.split() for line in spice.read_text().splitlines() if line.startswith("X")]
    assert len(units) == array.units
    for words in units:
        assert words[1:] == ["top", "bottom", kit_passives.CAPACITOR, f"W={array.unit_width:g}", f"L={array.unit_length:g}"]


@pytest.mark.parametrize(
    "change, message",
    [
        ({"unit_width": 1.995}, "outside"),
        ({"unit_length": 1.995}, "outside"),
        ({"unit_width": 30.005}, "outside"),
        ({"unit_length": 30.005}, "outside"),
        ({"unit_width": 8.001}, "grid"),
        ({"columns": 0}, "at least 1"),
        ({"rows": 1.0}, "whole number"),
        ({"unit_length": None}, "positive"),
    ],
)
def test_mim_past_a_limit_is_refused(change, message):
    with pytest.raises(ParameterError, match=message):
        mim.check(replace(MimArray("case", 8.0, 8.0, 2, 2), **change))


def test_mim_edges_are_accepted():
    mim.check(MimArray("case", 2.0, 30.0, 1, 1))
    mim.check(MimArray("case", 30.0, 2.0, 1, 1))


# placement in a larger cell

def test_place_moves_shapes_and_pins(tmp_path):
    target = gdstk.Cell("host")
    alone = REFERENCE.draw()
    placed = place(REFERENCE, target, (10.0, -5.0))
    x0, y0, x1, y1 = alone.bounds()
    assert placed.outline == pytest.approx((x0 + 10, y0 - 5, x1 + 10, y1 - 5))
    assert set(placed.pins) == {"a", "b", "vss"}
    layer, box = alone.pins["a"][0]
    assert placed.pins["a"][0] == (layer, pytest.approx((box[0] + 10, box[1] - 5, box[2] + 10, box[3] - 5)))
    assert len(target.polygons) == len(alone.shapes)
    assert not target.labels

    labelled = gdstk.Cell("labelled")
    place(C_INT, labelled, (0, 0), labels=True)
    assert sorted(label.text for label in labelled.labels) == ["bottom", "top"]


@pytest.mark.parametrize("origin", [(0.0025, 0.0), ("x", 0), (1.0,)])
def test_place_refuses_a_bad_origin(origin):
    with pytest.raises(ParameterError, match="origin"):
        place(DECAP, gdstk.Cell("host"), origin)


def test_place_needs_a_gdstk_cell():
    with pytest.raises(ParameterError, match="gdstk"):
        place(DECAP, "host")


# the measurement itself

def test_worst_deviation_is_the_largest_either_way():
    low_first = {"netlist": 0.97, "devices": 1.02, "extracted": 1.0}
    high_first = {"netlist": 1.02, "devices": 0.97, "extracted": 1.0}
    assert passives.worst_deviation("resistance", 1.0, low_first) == pytest.approx(-0.03)
    assert passives.worst_deviation("resistance", 1.0, high_first) == pytest.approx(-0.03)
    assert passives.worst_deviation("capacitance", 1.0, {"netlist": 1.0, "devices": 1.04, "extracted": 1.2}) == pytest.approx(0.04)
    assert passives.worst_deviation("resistance", 1.0, {"netlist": 1.0, "devices": 1.0, "extracted": 1.06}) == pytest.approx(0.06)


@pytest.mark.parametrize("worst, expected", [(0.0499, True), (-0.0499, True), (0.0501, False), (-0.0501, False)])
def test_tolerance_edge(worst, expected):
    assert passives.passes(worst) is expected


def test_a_wrong_leg_length_is_caught(tmp_path):
    _, spice = build(SERPENTINES[1], tmp_path, tmp_path)
    text = spice.read_text()
    hand = serpentine.hand_resistance(SERPENTINES[1])
    for length, expected in (("10.45", True), ("10.6", False)):
        planted = tmp_path / f"planted_{length}.spice"
        planted.write_text(text.replace("L=10\n", f"L={length}\n"))
        case = passives.Case("planted", planted, SERPENTINES[1].name, "resistance")
        value = passives.measure([case])["planted"]
        assert passives.passes(passives.deviation(value, hand)) is expected, value / hand


def case_for(tmp_path, text, cell="cell", kind="resistance"):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return passives.Case("case", path, cell, kind)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(passives.MeasurementError, match="missing"):
        passives.measure([passives.Case("case", tmp_path / "none.spice", "cell", "resistance")])


def test_wrong_ports_fail(tmp_path):
    case = case_for(tmp_path, ".subckt cell a b\nR1 a b 1k\n.ends cell\n")
    with pytest.raises(passives.MeasurementError, match="ports"):
        passives.measure([case])


def test_unknown_kind_fails(tmp_path):
    case = case_for(tmp_path, ".subckt cell a b vss\nR1 a b 1k\n.ends cell\n", kind="inductance")
    with pytest.raises(passives.MeasurementError, match="unknown measurement"):
        passives.measure([case])


def test_missing_ngspice_fails(tmp_path):
    case = case_for(tmp_path, ".subckt cell a b vss\nR1 a b 1k\n.ends cell\n")
    with pytest.raises(passives.MeasurementError, match="not on PATH"):
        passives.measure([case], ngspice="no-such-ngspice")


def test_failed_simulation_fails(tmp_path):
    case = case_for(tmp_path, ".subckt cell a b vss\nX1 a b vss no_such_model\n.ends cell\n")
    with pytest.raises(passives.MeasurementError):
        passives.measure([case])


@pytest.mark.parametrize(
    "output, message",
    [
        ("", "no figure"),
        ("resistance_0 = banana", "cannot read"),
        ("resistance_0 = -5", "is -5"),
        ("resistance_0 = 1e3\nresistance_0 = 1e3", "twice"),
        ("capacitance_0 = 1e-12", "unexpected"),
        ("resistance_3 = 1e3", "unexpected"),
    ],
)
def test_garbled_output_fails(tmp_path, output, message):
    case = case_for(tmp_path, ".subckt cell a b vss\n.ends cell\n")
    with pytest.raises(passives.MeasurementError, match=message):
        passives.parse(output, [case])


def test_simple_resistor_reads_true(tmp_path):
    case = case_for(tmp_path, ".subckt cell a b vss\nR1 a b 123k\n.ends cell\n")
    assert passives.measure([case])["case"] == pytest.approx(123e3, rel=1e-6)


def test_simple_capacitor_reads_true(tmp_path):
    case = case_for(tmp_path, ".subckt cell top bottom\nC1 top bottom 2p\nC2 top 0 5p\n.ends cell\n", kind="capacitance")
    assert passives.measure([case])["case"] == pytest.approx(2e-12, rel=1e-6)


# reading the kit's models

def test_unknown_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit_passives.KitError, match="nokit"):
        kit_passives.resistor_leg(17.0)


def test_unknown_subcircuit_fails():
    with pytest.raises(kit_passives.ModelError, match="no subcircuit"):
        kit_passives.subcircuit("sky130_fd_pr__res_nokit")


def test_unknown_parameter_fails():
    with pytest.raises(kit_passives.ModelError, match="no parameter"):
        kit_passives.instance_scope(kit_passives.CAPACITOR, {"width": 2.0})


def test_unknown_limit_fails():
    with pytest.raises(kit_passives.ModelError, match="no lmax"):
        kit_passives.device_limit(kit_passives.RESISTOR, "lmax")


@pytest.mark.parametrize("expression, message", [("1 +* 2", "cannot parse"), ("nosuch(1)", "unknown function"), ("1/0", "division"), ("a.b", "unsupported")])
def test_garbled_expression_fails(expression, message):
    scope = kit_passives.Scope(({}, {}), {})
    with pytest.raises(kit_passives.ModelError, match=message):
        kit_passives.evaluate(expression, scope)


def test_expression_units_and_names():
    scope = kit_passives.Scope(({"g": {"2k"}}, {}), {"w": 0.35})
    assert kit_passives.evaluate("{g*w/1meg + 3u}", scope) == pytest.approx(2e3 * 0.35 / 1e6 + 3e-6)


def test_unbalanced_parameters_fail():
    with pytest.raises(kit_passives.ModelError, match="unbalanced"):
        kit_passives._assignments("w = {1 + (2}", "case")
