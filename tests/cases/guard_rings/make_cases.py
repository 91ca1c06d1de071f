"""Writes the guard ring test layouts: python3 tests/cases/guard_rings/make_cases.py [folder]"""

import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from walp.layermap import load_table  # noqa: E402

# Every ring is 10 um by 8 um with a 0.5 um band. Cuts sit on the band's centre line at a
# 0.5 um pitch from each corner, so a ring holds 2 x (19 + 15) = 68 licon and 68 mcon.
SIZE = (10.0, 8.0)
BAND = 0.5
PITCH = 0.5
CUT = 0.17
IMPLANT = 0.125
WELL = 0.18
SLIT = 0.005
SLIT_X = 6.0
MOVED_CUT = 8
SHIFT = 0.4
CORNER_X = 6.0
CORNER_STEP = 0.3
CORNER_NOTCH = 0.1
NEAR = 1.0

TABLE = load_table()


def layer(name, purpose="drawing"):
    number, datatype = TABLE[(name, purpose)]
    return {"layer": number, "datatype": datatype}


def rect(cell, name, x0, y0, x1, y1, purpose="drawing"):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), **layer(name, purpose)))


def band(cell, name, x0, y0, x1, y1, width, gap=None, corner=None):
    """Four abutting sides; gap (x, width) cuts the bottom side open, and corner (x) breaks the
    bottom and top sides into two pieces that meet only at one corner on each side."""
    if gap:
        rect(cell, name, x0, y0, gap[0], y0 + width)
        rect(cell, name, gap[0] + gap[1], y0, x1, y0 + width)
    elif corner:
        step(cell, name, x0, x1, corner, y0, y0 + CORNER_STEP, y0 + width)
    else:
        rect(cell, name, x0, y0, x1, y0 + width)
    if corner:
        step(cell, name, x0, x1, corner, y1, y1 - CORNER_STEP, y1 - width)
    else:
        rect(cell, name, x0, y1 - width, x1, y1)
    rect(cell, name, x0, y0 + width, x0 + width, y1 - width)
    rect(cell, name, x1 - width, y0 + width, x1, y1 - width)


def step(cell, name, x0, x1, x, outer, middle, inner):
    """One side split at x: the left piece's outer part and the right piece's inner part
    reach x, and the other parts stop a notch short of it. The step lies off the cut line, so
    every cut stays on the band."""
    rect(cell, name, x0, outer, x, middle)
    rect(cell, name, x0, middle, x - CORNER_NOTCH, inner)
    rect(cell, name, x + CORNER_NOTCH, outer, x1, middle)
    rect(cell, name, x, middle, x1, inner)


def chain(cell, name, x0, y0, x1, y1, moved=0.0, missing=False):
    """Cuts on the centre line, side by side from each corner; the bottom side's cut MOVED_CUT can move or go."""
    corners = [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]
    for side, ((ax, ay), (bx, by)) in enumerate(zip(corners, corners[1:] + corners[:1])):
        steps = round((abs(bx - ax) + abs(by - ay)) / PITCH)
        for k in range(steps):
            x = ax + (bx - ax) * k / steps
            y = ay + (by - ay) * k / steps
            if side == 0 and k == MOVED_CUT:
                if missing:
                    continue
                x += moved
            rect(cell, name, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def ring(
    cell,
    origin=(0.0, 0.0),
    kind="substrate",
    net="vss",
    slit=None,
    corner=None,
    tap_gap=None,
    moved=None,
    missing=None,
    shifted=None,
    well=None,
    devices=1,
):
    ox, oy = origin
    x0, y0, x1, y1 = ox, oy, ox + SIZE[0], oy + SIZE[1]
    implant = "psdm" if kind == "substrate" else "nsdm"
    well = kind == "nwell" if well is None else well

    # band layers
    for name in ("tap", "li1", "met1"):
        gap = None
        if name == slit:
            gap = (ox + SLIT_X, SLIT)
        if name == "tap" and tap_gap:
            gap = (ox + SLIT_X, tap_gap)
        band(cell, name, x0, y0, x1, y1, BAND, gap, ox + CORNER_X if name == corner else None)
    band(cell, implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT, BAND + 2 * IMPLANT)
    if well:
        rect(cell, "nwell", x0 - WELL, y0 - WELL, x1 + WELL, y1 + WELL)

    # contacts
    for name in ("licon1", "mcon"):
        line = BAND / 2 - (SHIFT if name == shifted else 0.0)
        chain(
            cell,
            name,
            x0 + line,
            y0 + line,
            x1 - line,
            y1 - line,
            moved=(moved or {}).get(name, 0.0),
            missing=name == missing,
        )

    # devices, one gate each
    for index in range(devices):
        dx = ox + 2.0 + 3.0 * index
        rect(cell, "diff", dx, oy + 3.0, dx + 2.0, oy + 5.0)
        rect(cell, "poly", dx + 0.8, oy + 2.7, dx + 1.2, oy + 5.3)

    # tie label on the bottom side
    if net:
        cell.add(gdstk.Label(net, (ox + 4.0, oy + BAND / 2), **label("met1")))


def label(name):
    number, texttype = TABLE[(name, "label")]
    return {"layer": number, "texttype": texttype}


def single(name, **options):
    cell = gdstk.Cell(name)
    ring(cell, **options)
    return [cell]


def two(name, first, second, spacing=5.0):
    cell = gdstk.Cell(name)
    ring(cell, (0.0, 0.0), **first, devices=2)
    ring(cell, (SIZE[0] + spacing, 0.0), **second, devices=1)
    return [cell]


def holding(name, layers):
    """A ring around plain shapes and no transistor."""
    cell = gdstk.Cell(name)
    ring(cell, devices=0)
    for layer in layers:
        rect(cell, layer, 3.0, 3.0, 7.0, 5.0)
    return [cell]


def outside_label(name, overlap):
    """vss labelled on a metal 1 square below the ring's outer corner, reaching overlap past it."""
    cell = gdstk.Cell(name)
    ring(cell, net=None)
    rect(cell, "met1", -1.0, -1.0, overlap, 0.0)
    cell.add(gdstk.Label("vss", (-0.5, -0.5), **label("met1")))
    return [cell]


def diff_outside(name):
    cell = gdstk.Cell(name)
    ring(cell, devices=0)
    rect(cell, "diff", SIZE[0] + 1.0, 3.0, SIZE[0] + 3.0, 5.0)
    return [cell]


def nested(name):
    """The ring in a child cell, placed twice with an offset, as the follower places its rings."""
    child = gdstk.Cell(f"{name}_ring")
    ring(child)
    top = gdstk.Cell(name)
    top.add(gdstk.Reference(child, (3.0, 2.0)))
    top.add(gdstk.Reference(child, (3.0, 22.0)))
    return [top, child]


def island_label(name):
    """vss labelled on a metal 1 island inside the ring, which ties nothing."""
    cell = gdstk.Cell(name)
    ring(cell, net=None)
    rect(cell, "met1", 6.0, 6.0, 7.0, 7.0)
    cell.add(gdstk.Label("vss", (6.5, 6.5), **label("met1")))
    return [cell]


def two_labels(name):
    cell = gdstk.Cell(name)
    ring(cell)
    cell.add(gdstk.Label("out", (3.0, 7.75), **label("met1")))
    return [cell]


def cases():
    yield "closed", single("closed")
    yield "closed_nwell", single("closed_nwell", kind="nwell", net="vdd")
    yield "nested", nested("nested")
    for layer in ("tap", "li1", "met1"):
        yield f"slit_{layer}", single(f"slit_{layer}", slit=layer)

    # cut chains at and one grid step past twice the minimum space
    yield "licon1_at_limit", single("licon1_at_limit", moved={"licon1": 0.01})
    yield "licon1_past_limit", single("licon1_past_limit", moved={"licon1": 0.015})
    yield "mcon_at_limit", single("mcon_at_limit", moved={"mcon": 0.05})
    yield "mcon_past_limit", single("mcon_past_limit", moved={"mcon": 0.055})
    yield "licon1_missing", single("licon1_missing", missing="licon1")
    yield "mcon_missing", single("mcon_missing", missing="mcon")
    yield "licon1_off_tap", single("licon1_off_tap", shifted="licon1")
    yield "mcon_off_li", single("mcon_off_li", shifted="mcon")

    # a tap opening just inside and just past the widest the search still closes
    yield "tap_gap_found", single("tap_gap_found", tap_gap=1.995)
    yield "tap_gap_lost", single("tap_gap_lost", tap_gap=2.005)

    # ties and wells
    yield "untied", single("untied", net=None)
    yield "island_label", island_label("island_label")
    yield "other_net", single("other_net", net="out")
    yield "two_labels", two_labels("two_labels")
    yield "nwell_as_vss", single("nwell_as_vss", kind="nwell", net="vss")
    yield "ntap_no_well", single("ntap_no_well", kind="nwell", net="vdd", well=False)
    yield "ptap_in_well", single("ptap_in_well", well=True)
    yield "no_ring", no_ring("no_ring")

    # two rings, one open, both ways round
    yield "two_closed", two("two_closed", {}, {})
    yield "two_open_left", two("two_open_left", {"slit": "li1"}, {})
    yield "two_open_right", two("two_open_right", {}, {"slit": "li1"})
    yield "two_one_lost", two("two_one_lost", {}, {"tap_gap": 3.0})

    # two rings closer than the widest opening the search closes
    yield "two_near", two("two_near", {}, {}, NEAR)
    yield "two_near_open_left", two("two_near_open_left", {"slit": "li1"}, {}, NEAR)
    yield "two_near_open_right", two("two_near_open_right", {}, {"slit": "li1"}, NEAR)
    yield "two_near_other_net", two("two_near_other_net", {}, {"net": "out"}, NEAR)
    yield "two_near_tap_gap", two("two_near_tap_gap", {}, {"tap_gap": 1.5}, NEAR)
    yield "shared_side", two("shared_side", {}, {}, -BAND)

    # rings around nothing, a resistor's poly and a MIM plate
    yield "nothing_inside", holding("nothing_inside", [])
    yield "poly_only", holding("poly_only", ["poly"])
    yield "capm_only", holding("capm_only", ["capm"])
    yield "diff_only", holding("diff_only", ["diff"])
    yield "diff_outside", diff_outside("diff_outside")

    # pieces that meet only at a corner
    for layer in ("tap", "li1", "met1"):
        yield f"corner_{layer}", single(f"corner_{layer}", corner=layer)
    yield "corner_label", outside_label("corner_label", 0.0)
    yield "edge_label", outside_label("edge_label", 0.005)


def no_ring(name):
    cell = gdstk.Cell(name)
    rect(cell, "diff", 0.0, 0.0, 2.0, 2.0)
    rect(cell, "poly", 0.8, -0.3, 1.2, 2.3)
    return [cell]


def write_garbled(folder, closed):
    data = closed.read_bytes()
    (folder / "truncated.gds").write_bytes(data[: len(data) // 2])
    (folder / "empty.gds").write_bytes(b"")
    (folder / "text.gds").write_text("this is not a GDS stream\n")
    corrupted = bytearray(data)
    corrupted[0:2] = (7).to_bytes(2, "big")
    (folder / "bad_header.gds").write_bytes(bytes(corrupted))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(__file__).parent
    folder.mkdir(parents=True, exist_ok=True)
    for name, cells in cases():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        for cell in cells:
            library.add(cell)
        library.write_gds(str(folder / f"{name}.gds"))
    write_garbled(folder, folder / "closed.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
