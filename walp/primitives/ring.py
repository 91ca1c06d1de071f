import math

from walp.primitives import rules as r
from walp.primitives.layout import ParameterError

# tap implant and the net each kind ties to
KINDS = {"substrate": ("psdm", "vss"), "nwell": ("nsdm", "vdd")}


def check_ring(kind, inner_box, net, width):
    if kind not in KINDS:
        raise ParameterError(f"kind: {kind!r} is not one of {', '.join(KINDS)}")
    if not isinstance(net, str) or not net.replace("_", "").isalnum():
        raise ParameterError(f"net: {net!r} is not a net name")
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width):
        raise ParameterError(f"width: {width!r} is not a size in um")
    if width < r.RING_WIDTH - 1e-9:
        raise ParameterError(f"width: {width} um is narrower than the {r.RING_WIDTH} um a ring needs")
    if not r.on_grid(width, 2 * r.GRID):
        raise ParameterError(f"width: {width} um is off the {2 * r.GRID} um grid that centres the contacts")
    try:
        x0, y0, x1, y1 = (float(value) for value in inner_box)
    except (TypeError, ValueError):
        raise ParameterError(f"inner_box: {inner_box!r} is not (x0, y0, x1, y1) in um") from None
    if not all(math.isfinite(value) for value in (x0, y0, x1, y1)) or x1 <= x0 or y1 <= y0:
        raise ParameterError(f"inner_box: {inner_box!r} is not (x0, y0, x1, y1) with x0 < x1 and y0 < y1")
    return x0, y0, x1, y1


def loop(drawing, layer, inner, outer):
    """Four rectangles that abut into one closed band between two boxes."""
    drawing.rect(layer, outer[0], outer[1], outer[2], inner[1])
    drawing.rect(layer, outer[0], inner[3], outer[2], outer[3])
    drawing.rect(layer, outer[0], inner[1], inner[0], inner[3])
    drawing.rect(layer, inner[2], inner[1], outer[2], inner[3])


def grown(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def chain(drawing, layer, size, space, centre_line):
    """Cuts along the centre line of the ring, one on each corner, no closer than space."""
    x0, y0, x1, y1 = centre_line
    corners = [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]
    half = size / 2
    for (ax, ay), (bx, by) in zip(corners, corners[1:] + corners[:1]):
        length = abs(bx - ax) + abs(by - ay)
        steps = max(1, int(math.floor(length / (size + space) + 1e-9)))
        for i in range(steps):
            x = r.snap(ax + (bx - ax) * i / steps)
            y = r.snap(ay + (by - ay) * i / steps)
            drawing.rect(layer, x - half, y - half, x + half, y + half)


def draw_ring(drawing, kind, inner_box, net, width=None):
    """Draw a closed guard ring around inner_box and return the box around everything it drew.

    The ring keeps RING_CLEARANCE from inner_box. Tap, li and metal 1 are each one closed
    band of the given width, licon and mcon run all round it, and metal 1 carries a pin of net.
    An nwell ring fills the whole inner box with its n-well, so it guards p-devices only.
    """
    width = r.RING_WIDTH if width is None else width
    x0, y0, x1, y1 = check_ring(kind, inner_box, net, width)
    implant = KINDS[kind][0]
    clearance = r.RING_CLEARANCE
    inner = (
        r.snap_down(x0 - clearance),
        r.snap_down(y0 - clearance),
        r.snap_up(x1 + clearance),
        r.snap_up(y1 + clearance),
    )
    outer = grown(inner, width)

    # tap, li and metal 1 bands
    loop(drawing, "tap", inner, outer)
    loop(drawing, implant, grown(inner, -r.IMPLANT_ENCLOSURE), grown(outer, r.IMPLANT_ENCLOSURE))
    loop(drawing, "li1", inner, outer)
    loop(drawing, "met1", inner, outer)

    # contacts
    centre_line = grown(inner, r.snap(width / 2))
    chain(drawing, "licon1", r.LICON, r.LICON_SPACE, centre_line)
    chain(drawing, "mcon", r.MCON, r.MCON_SPACE, centre_line)

    # well
    extent = grown(outer, r.IMPLANT_ENCLOSURE)
    if kind == "nwell":
        extent = grown(outer, r.NWELL_ENCLOSURE)
        drawing.rect("nwell", *extent)

    drawing.pin(net, "met1", (outer[0], outer[1], outer[2], inner[1]))
    return tuple(r.snap(value) for value in extent)
