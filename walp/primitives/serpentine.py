import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from walp import kit_passives
from walp.primitives import rules as r
from walp.primitives.layout import Drawing, ParameterError, build_all
from walp.primitives.ring import draw_ring

PORTS = ("a", "b", "vss")
MODEL = kit_passives.RESISTOR

# leg pitch set by the contact slots, which face each other along their long sides
PITCH = r.snap(r.XPOLY_CONTACT_WIDTH + r.XPOLY_CONTACT_SPACE)
HEAD = r.snap(r.XPOLY_CONTACT_LENGTH + r.XPOLY_CONTACT_ENCLOSURE)

# The drawn length runs between the two slots, and Magic takes 0.08 um of it at each end into
# the contact head, so the body it checks is 0.16 um shorter and must still be 0.35 um long.
SHORTEST = r.snap(r.XPOLY_WIDTH + 2 * r.XPOLY_CONTACT_ENCLOSURE)


@dataclass(frozen=True)
class Serpentine:
    name: str
    legs: int
    leg_length: float

    @property
    def body_length(self):
        return r.snap(self.legs * self.leg_length)

    def draw(self):
        return draw(self)

    def netlist(self):
        return netlist(self)


def check(serpentine):
    if not serpentine.name or not serpentine.name.replace("_", "").isalnum():
        raise ParameterError(f"name: {serpentine.name!r} is not a cell name")
    legs = serpentine.legs
    if isinstance(legs, bool) or not isinstance(legs, int) or legs < 1:
        raise ParameterError(f"legs: {legs!r} is not a whole number of at least 1")
    length = serpentine.leg_length
    if isinstance(length, bool) or not isinstance(length, (int, float)) or not math.isfinite(length) or length <= 0:
        raise ParameterError(f"leg_length: {length!r} is not a positive length in um")
    if not r.on_grid(length):
        raise ParameterError(f"leg_length: {length} um is off the {r.GRID} um grid")
    kit_shortest = kit_passives.device_limit(MODEL, "lmin")
    if length < kit_shortest - 1e-9:
        raise ParameterError(f"leg_length: {length} um is shorter than the {kit_shortest:g} um the kit allows for {MODEL}")
    if length < SHORTEST - 1e-9:
        raise ParameterError(
            f"leg_length: {length} um is shorter than {SHORTEST:g} um, which leaves a body "
            f"under the {r.XPOLY_WIDTH:g} um that Magic's P+poly.1a check needs between the contact heads"
        )
    kit_passives.resistor_leg(length)


def hand_resistance(serpentine):
    """The string's resistance at zero bias from the kit model, in ohm."""
    check(serpentine)
    return serpentine.legs * kit_passives.resistor_leg(serpentine.leg_length).resistance


def _head(d, x0, contact_y0):
    """One contact head above contact_y0, the slot's lower edge; returns its metal 1 strip."""
    centre = x0 + r.XPOLY_WIDTH / 2
    slot_x0 = x0 + r.XPOLY_CONTACT_ENCLOSURE
    contact_y1 = contact_y0 + r.XPOLY_CONTACT_LENGTH
    d.rect("licon1", slot_x0, contact_y0, slot_x0 + r.XPOLY_CONTACT_WIDTH, contact_y1)

    # li over the whole terminal, which reaches 0.08 um into the body as the kit extracts it
    d.rect("li1", x0, contact_y0 - r.XPOLY_CONTACT_ENCLOSURE, x0 + r.XPOLY_WIDTH, contact_y1 + r.XPOLY_CONTACT_ENCLOSURE)

    count = r.fit(r.XPOLY_CONTACT_LENGTH, r.MCON, r.MCON_SPACE)
    span = count * r.MCON + (count - 1) * r.MCON_SPACE
    mcon_y0 = r.snap_down(contact_y0 + (r.XPOLY_CONTACT_LENGTH - span) / 2)
    mcon_x0 = r.snap_down(centre - r.MCON / 2)
    for i in range(count):
        y = mcon_y0 + i * (r.MCON + r.MCON_SPACE)
        d.rect("mcon", mcon_x0, y, mcon_x0 + r.MCON, y + r.MCON)
    strip = (
        mcon_x0 - r.MET1_MCON_ENCLOSURE,
        mcon_y0 - r.MET1_MCON_ENCLOSURE_END,
        mcon_x0 + r.MCON + r.MET1_MCON_ENCLOSURE,
        r.snap(mcon_y0 + span + r.MET1_MCON_ENCLOSURE_END),
    )
    return strip


def _terminal(d, x0, strip, net):
    """Two vias from the head's metal 1 up to a metal 2 pin."""
    d.rect("met1", x0, strip[1], x0 + r.XPOLY_WIDTH, strip[3])
    middle = (strip[1] + strip[3]) / 2
    span = 2 * r.VIA + r.VIA_SPACE
    via_x0 = r.snap_down(x0 + (r.XPOLY_WIDTH - r.VIA) / 2)
    via_y0 = r.snap_down(middle - span / 2)
    for i in range(2):
        y = via_y0 + i * (r.VIA + r.VIA_SPACE)
        d.rect("via", via_x0, y, via_x0 + r.VIA, y + r.VIA)
    pad = d.rect(
        "met2",
        x0,
        via_y0 - r.MET2_VIA_ENCLOSURE_END,
        x0 + r.XPOLY_WIDTH,
        r.snap(via_y0 + span + r.MET2_VIA_ENCLOSURE_END),
    )
    d.pin(net, "met2", pad)


def draw(serpentine):
    check(serpentine)
    n, length = serpentine.legs, serpentine.leg_length
    d = Drawing(serpentine.name)
    width = r.XPOLY_WIDTH
    right = r.snap((n - 1) * PITCH + width)

    # legs, with the marker between the two contact slots
    heads = []
    for leg in range(n):
        x0 = r.snap(leg * PITCH)
        d.rect("poly", x0, -HEAD, x0 + width, length + HEAD)
        d.rect("poly", x0, 0, x0 + width, length, purpose="res")
        bottom = _head(d, x0, -r.XPOLY_CONTACT_LENGTH)
        top = _head(d, x0, length)
        heads.append((x0, bottom, top))

    # metal 1 joins the legs at alternate ends
    for leg in range(n - 1):
        end = 2 if leg % 2 == 0 else 1
        first, second = heads[leg][end], heads[leg + 1][end]
        d.rect("met1", first[0], first[1], second[2], first[3])
    last_free = 1 if n % 2 == 0 else 2
    _terminal(d, heads[0][0], heads[0][1], "a")
    _terminal(d, heads[-1][0], heads[-1][last_free], "b")

    # implants and markers over the whole resistor
    extent = (0, -HEAD, right, length + HEAD)
    d.rect("npc", *grown(extent, r.NPC_RESISTOR_ENCLOSURE))
    psdm = d.rect("psdm", *grown(extent, r.PSDM_RESISTOR_ENCLOSURE))
    urpm = grown(extent, r.URPM_ENCLOSURE)
    urpm = widened(urpm, r.URPM_WIDTH)
    d.rect("urpm", *urpm)

    # Keep the ring's own p implant a full implant space from ours, so the two never need merging.
    keep_out = (min(psdm[0], urpm[0]), min(psdm[1], urpm[1]), max(psdm[2], urpm[2]), max(psdm[3], urpm[3]))
    inner = grown(keep_out, r.IMPLANT_SPACE + r.IMPLANT_ENCLOSURE)
    draw_ring(d, "substrate", inner, "vss")
    return d


def grown(box, margin):
    return tuple(r.snap(value) for value in (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin))


def widened(box, least):
    """The box grown about its centre to at least the given width and height."""
    x0, y0, x1, y1 = box
    extra_x = max(0.0, least - (x1 - x0)) / 2
    extra_y = max(0.0, least - (y1 - y0)) / 2
    extra_x = math.ceil(extra_x / r.GRID - 1e-6) * r.GRID
    extra_y = math.ceil(extra_y / r.GRID - 1e-6) * r.GRID
    return tuple(r.snap(value) for value in (x0 - extra_x, y0 - extra_y, x1 + extra_x, y1 + extra_y))


def netlist(serpentine):
    check(serpentine)
    n = serpentine.legs
    nodes = ["a"] + [f"n{i}" for i in range(1, n)] + ["b"]
    lines = [
        f"* {serpentine.name}: {n} x {MODEL} L={serpentine.leg_length:g} in series, "
        "written by python3 -m walp.primitives.serpentine",
        f".subckt {serpentine.name} {' '.join(PORTS)}",
    ]
    for leg in range(n):
        lines.append(f"XR{leg + 1} {nodes[leg]} {nodes[leg + 1]} vss {MODEL} L={serpentine.leg_length:g}")
    lines.append(f".ends {serpentine.name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m walp.primitives.serpentine")
    parser.add_argument("name")
    parser.add_argument("--legs", type=int, required=True)
    parser.add_argument("--leg-length", type=float, required=True)
    parser.add_argument("--gds-folder", default="build/gds")
    parser.add_argument("--netlist-folder", default="build/netlist")
    arguments = parser.parse_args(argv)
    serpentine = Serpentine(arguments.name, arguments.legs, arguments.leg_length)
    return build_all([serpentine], arguments.gds_folder, arguments.netlist_folder)


if __name__ == "__main__":
    sys.exit(main())
