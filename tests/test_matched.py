import re

import gdstk
import pytest

from walp.cells import EDGE_MATCHED, MATCHED, RINGS
from walp.layermap import load_table
from walp.primitives.layout import Drawing, ParameterError, build
from walp.primitives.matched import DiffPair, Mirror, centroid
from walp.primitives.ring import draw_ring

DEVICE_LINE = re.compile(r"^X([A-Z])\d+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+) W=(\S+) L=(\S+)$")


def positions(order, letter):
    return [i for i, unit in enumerate(order) if unit == letter]


@pytest.mark.parametrize("count_a", range(1, 7))
@pytest.mark.parametrize("count_b", range(1, 13))
def test_centroid_order(count_a, count_b):
    if count_a % 2 and count_b % 2:
        with pytest.raises(ParameterError, match="both odd"):
            centroid(count_a, count_b)
        return
    order = centroid(count_a, count_b)
    assert order == order[::-1]
    assert (order.count("A"), order.count("B")) == (count_a, count_b)
    middle = (len(order) - 1) / 2
    assert sum(positions(order, "A")) / count_a == pytest.approx(middle)
    assert sum(positions(order, "B")) / count_b == pytest.approx(middle)


@pytest.mark.parametrize(
    "counts, order",
    [((2, 2), "BAAB"), ((1, 4), "BBABB"), ((4, 1), "AABAA"), ((2, 10), "BBBABBBBABBB"), ((10, 2), "AAABAAAABAAA")],
)
def test_centroid_examples(counts, order):
    assert centroid(*counts) == order


def devices(text):
    found = []
    for line in text.splitlines():
        match = DEVICE_LINE.match(line)
        if match:
            found.append(match.groups())
        else:
            assert not line.startswith("X"), line
    return found


def gates(path, name):
    table = load_table()
    (cell,) = [cell for cell in gdstk.read_gds(str(path)).top_level() if cell.name == name]

    def layer(key):
        number, datatype = table[(key, "drawing")]
        return [polygon for polygon in cell.get_polygons() if (polygon.layer, polygon.datatype) == (number, datatype)]

    sizes = []
    for gate in gdstk.boolean(layer("poly"), layer("diff"), "and"):
        (x0, y0), (x1, y1) = gate.bounding_box()
        sizes.append((round(y1 - y0, 4), round(x1 - x0, 4)))
    return sizes


@pytest.mark.parametrize("cell", MATCHED + EDGE_MATCHED + RINGS, ids=lambda cell: cell.name)
def test_netlist_and_gates_agree(cell, tmp_path):
    gds, spice = build(cell, tmp_path, tmp_path)
    listed = devices(spice.read_text())
    counts = cell.counts()
    for letter, count in counts.items():
        assert sum(1 for device in listed if device[0] == letter) == count
    dummies = [device for device in listed if device[0] == "D"]
    assert [device[1:5] for device in dummies] == [("s", "s", "s", cell.body)] * 2
    assert len(listed) == sum(counts.values()) + 2
    assert {device[5] for device in listed} == {cell.flavour}
    assert sorted(gates(gds, cell.name)) == [(cell.width, cell.length)] * len(listed)


def test_mirror_ports_and_body():
    n_mirror = Mirror("case_n", "nfet_01v8_lvt", 2, 8)
    p_mirror = Mirror("case_p", "pfet_01v8_lvt", 4, 20)
    assert n_mirror.netlist().splitlines()[1] == ".subckt case_n in out s vss"
    assert p_mirror.netlist().splitlines()[1] == ".subckt case_p in out s vdd"
    assert (n_mirror.kind, p_mirror.kind) == ("substrate", "nwell")


@pytest.mark.parametrize("fingers", [0, 1, 3, -2, True, 2.0])
def test_mirror_fingers_must_be_even(fingers):
    with pytest.raises(ParameterError, match="fingers_out"):
        Mirror("case", "nfet_01v8_lvt", 2, fingers).netlist()
    with pytest.raises(ParameterError, match="fingers"):
        DiffPair("case", fingers).draw()


def test_mirror_with_both_unit_counts_odd_fails():
    with pytest.raises(ParameterError, match="both odd"):
        Mirror("case", "nfet_01v8_lvt", 2, 6).draw()


@pytest.mark.parametrize("cell", [Mirror("case", "nfet_01v8_lvt", 4, 4, width=1.99), DiffPair("case", 4, width=1.99)])
def test_narrowest_fingers_with_three_tracks(cell):
    cell.draw()
    narrower = type(cell)(**{**cell.__dict__, "width": 1.985})
    with pytest.raises(ParameterError, match="no room for 3 metal 2 tracks"):
        narrower.draw()


def test_size_outside_the_model_fails():
    with pytest.raises(ParameterError, match="length"):
        Mirror("case", "pfet_01v8_lvt", 2, 2, length=0.15).draw()


def ring_drawing(kind="substrate", box=(0, 0, 5, 3), net="vss", width=None):
    drawing = Drawing("case")
    outer = draw_ring(drawing, kind, box, net, width)
    return drawing, outer


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_ring_returns_the_box_around_it(kind):
    drawing, outer = ring_drawing(kind)
    assert outer == drawing.bounds()
    assert outer[0] < -0.3 - 0.41 and outer[2] > 5 + 0.3 + 0.41


def test_ring_clears_the_inner_box():
    drawing, _ = ring_drawing()
    tap = drawing.number("tap")
    for number, (x0, y0, x1, y1) in drawing.shapes:
        if number == tap:
            assert x1 <= -0.3 or x0 >= 5.3 or y1 <= -0.3 or y0 >= 3.3


@pytest.mark.parametrize("width", [0.41, 0.42, 1.0])
def test_ring_widths(width):
    ring_drawing(width=width)


@pytest.mark.parametrize(
    "options, field",
    [
        ({"width": 0.4}, "width"),
        ({"width": 0.415}, "width"),
        ({"width": float("nan")}, "width"),
        ({"width": True}, "width"),
        ({"kind": "deep"}, "kind"),
        ({"net": "v ss"}, "net"),
        ({"net": None}, "net"),
        ({"box": (5, 0, 0, 3)}, "inner_box"),
        ({"box": (0, 0, 5, 0)}, "inner_box"),
        ({"box": "abcd"}, "inner_box"),
        ({"box": None}, "inner_box"),
    ],
)
def test_ring_parameters(options, field):
    with pytest.raises(ParameterError, match=field):
        ring_drawing(**options)
