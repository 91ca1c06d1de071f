import argparse
import math
import sys
from dataclasses import dataclass

from walp import kit
from walp.primitives import rules as r
from walp.primitives.fingers import Column, contact_bar
from walp.primitives.layout import Drawing, ParameterError, build_all

FLAVOURS = {
    "nfet_01v8": ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False),
    "pfet_01v8_lvt": ("p", True),
}
GATE_SIDES = ("top", "bottom")
PORTS = ("d", "g", "s", "b")


@dataclass(frozen=True)
class Fet:
    name: str
    flavour: str
    width: float
    length: float
    fingers: int
    gate_side: str = "top"

    @property
    def model(self):
        return f"sky130_fd_pr__{self.flavour}"

    @property
    def polarity(self):
        return FLAVOURS[self.flavour][0]

    def draw(self):
        return draw(self)

    def netlist(self):
        return netlist(self)


def check(fet):
    if not fet.name or not fet.name.replace("_", "").isalnum():
        raise ParameterError(f"name: {fet.name!r} is not a cell name")
    if fet.flavour not in FLAVOURS:
        raise ParameterError(f"flavour: {fet.flavour!r} is not one of {', '.join(FLAVOURS)}")
    if fet.gate_side not in GATE_SIDES:
        raise ParameterError(f"gate_side: {fet.gate_side!r} is not one of {', '.join(GATE_SIDES)}")
    if isinstance(fet.fingers, bool) or not isinstance(fet.fingers, int) or fet.fingers < 1:
        raise ParameterError(f"fingers: {fet.fingers!r} is not a whole number of at least 1")
    for field in ("width", "length"):
        value = getattr(fet, field)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ParameterError(f"{field}: {value!r} is not a positive size in um")
        if not r.on_grid(value):
            raise ParameterError(f"{field}: {value} um is off the {r.GRID} um grid")
    parameter = kit.out_of_range(fet.flavour, fet.width, fet.length)
    if parameter:
        wmin, lmin = kit.minimum_size(fet.flavour)
        raise ParameterError(
            f"{parameter}: W = {fet.width} um, L = {fet.length} um is outside every bin of "
            f"{fet.model} (smallest W {wmin:g} um, smallest L {lmin:g} um)"
        )


def draw(fet):
    check(fet)
    w, l, n = fet.width, fet.length, fet.fingers
    d = Drawing(fet.name)
    sd = r.DIFF_EXTENSION
    pitch = r.snap(l + sd)
    diff_right = r.snap(n * pitch + sd)
    implant, tap_implant = ("nsdm", "psdm") if fet.polarity == "n" else ("psdm", "nsdm")

    # channel and implant
    d.rect("diff", 0, 0, diff_right, w)
    d.rect(implant, -r.IMPLANT_ENCLOSURE, -r.IMPLANT_ENCLOSURE, diff_right + r.IMPLANT_ENCLOSURE, w + r.IMPLANT_ENCLOSURE)

    # source and drain contacts, one column a region
    column = Column.across(w)
    centre = r.snap_down(w / 2)
    strip_half = r.snap((r.VIA + 2 * r.MET1_VIA_ENCLOSURE_END) / 2)
    strip_width = r.VIA + 2 * r.MET1_VIA_ENCLOSURE

    # rows below the diffusion
    source_bus = (-0.54, -0.24)
    tap = (-1.05, -0.76)
    bus_half = 0.15
    drains = []
    for region in range(n + 1):
        x0 = region * pitch
        strip_x0, strip_y0, strip_x1, strip_y1 = column.draw(d, x0)
        if region % 2 == 0:
            d.rect("met1", strip_x0, source_bus[0], strip_x1, strip_y1)
        else:
            strip_y0 = min(strip_y0, centre - strip_half)
            strip_y1 = max(strip_y1, centre + strip_half)
            d.rect("met1", strip_x0, strip_y0, strip_x1, strip_y1)
            via_x0 = r.snap(x0 + sd / 2 - r.VIA / 2)
            d.rect("via", via_x0, centre - r.VIA / 2, via_x0 + r.VIA, centre + r.VIA / 2)
            drains.append(via_x0)

    # drain bus on metal 2
    drain_bus = d.rect(
        "met2",
        drains[0] - r.MET2_VIA_ENCLOSURE_END,
        centre - bus_half,
        drains[-1] + r.VIA + r.MET2_VIA_ENCLOSURE_END,
        centre + bus_half,
    )
    d.pin("d", "met2", drain_bus)

    # source bus
    source_x0 = r.snap((sd - strip_width) / 2)
    source = d.rect("met1", source_x0, source_bus[0], n * pitch + source_x0 + strip_width, source_bus[1])
    d.pin("s", "met1", source)

    # gates and the poly contact bar
    contact_y0 = w + r.POLY_CONTACT_DIFF_SPACE
    gate_x = [sd + i * pitch for i in range(n)]
    for x in gate_x:
        d.rect("poly", x, -r.POLY_ENDCAP, x + l, contact_y0 - r.LICON_POLY_ENCLOSURE)
    d.pin("g", "met1", contact_bar(d, gate_x, l, contact_y0))

    # body tap row
    d.rect("tap", 0, tap[0], diff_right, tap[1])
    d.rect(tap_implant, -r.IMPLANT_ENCLOSURE, tap[0] - r.IMPLANT_ENCLOSURE, diff_right + r.IMPLANT_ENCLOSURE, tap[1] + r.IMPLANT_ENCLOSURE)
    tap_contacts = r.fit(diff_right - 2 * r.LICON_TAP_ENCLOSURE, r.LICON, r.LICON_SPACE)
    tap_span = tap_contacts * r.LICON + (tap_contacts - 1) * r.LICON_SPACE
    tap_x0 = r.snap_down((diff_right - tap_span) / 2)
    tap_contact_y0 = r.snap((tap[0] + tap[1] - r.LICON) / 2)
    for i in range(tap_contacts):
        x = tap_x0 + i * (r.LICON + r.LICON_SPACE)
        d.rect("licon1", x, tap_contact_y0, x + r.LICON, tap_contact_y0 + r.LICON)
    d.rect("li1", tap_x0 - r.LI_ENCLOSURE_END, tap_contact_y0, tap_x0 + tap_span + r.LI_ENCLOSURE_END, tap_contact_y0 + r.LICON)
    tap_mcons = r.fit(tap_span + 2 * r.LI_ENCLOSURE_END, r.MCON, r.MCON_SPACE)
    tap_mcon_span = tap_mcons * r.MCON + (tap_mcons - 1) * r.MCON_SPACE
    tap_mcon_x0 = r.snap_down((diff_right - tap_mcon_span) / 2)
    for i in range(tap_mcons):
        x = tap_mcon_x0 + i * (r.MCON + r.MCON_SPACE)
        d.rect("mcon", x, tap_contact_y0, x + r.MCON, tap_contact_y0 + r.MCON)
    body = d.rect(
        "met1",
        min(tap_x0 - r.LI_ENCLOSURE_END, tap_mcon_x0) - r.MET1_MCON_ENCLOSURE,
        tap_contact_y0 - r.MET1_MCON_ENCLOSURE_END,
        max(tap_x0 + tap_span + r.LI_ENCLOSURE_END, tap_mcon_x0 + tap_mcon_span) + r.MET1_MCON_ENCLOSURE,
        tap_contact_y0 + r.LICON + r.MET1_MCON_ENCLOSURE_END,
    )
    d.pin("b", "met1", body)

    # wells and threshold implant
    if fet.polarity == "p":
        d.rect("nwell", -r.NWELL_ENCLOSURE, tap[0] - r.NWELL_ENCLOSURE, diff_right + r.NWELL_ENCLOSURE, w + r.NWELL_ENCLOSURE)
    if FLAVOURS[fet.flavour][1]:
        d.rect("lvtn", -r.LVTN_ENCLOSURE, -r.LVTN_ENCLOSURE, diff_right + r.LVTN_ENCLOSURE, w + r.LVTN_ENCLOSURE)

    return d.mirrored() if fet.gate_side == "bottom" else d


def netlist(fet):
    check(fet)
    lines = [
        f"* {fet.name}: {fet.fingers} x {fet.flavour} W={fet.width:g} L={fet.length:g}, "
        "written by python3 -m walp.primitives.fet",
        f".subckt {fet.name} {' '.join(PORTS)}",
    ]
    for finger in range(fet.fingers):
        drain, source = ("d", "s") if finger % 2 == 0 else ("s", "d")
        lines.append(f"XM{finger + 1} {drain} g {source} b {fet.model} W={fet.width:g} L={fet.length:g}")
    lines.append(f".ends {fet.name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m walp.primitives.fet")
    parser.add_argument("name")
    parser.add_argument("--flavour", required=True)
    parser.add_argument("--width", type=float, required=True)
    parser.add_argument("--length", type=float, required=True)
    parser.add_argument("--fingers", type=int, required=True)
    parser.add_argument("--gate-side", default="top")
    parser.add_argument("--gds-folder", default="build/gds")
    parser.add_argument("--netlist-folder", default="build/netlist")
    arguments = parser.parse_args(argv)
    fet = Fet(arguments.name, arguments.flavour, arguments.width, arguments.length, arguments.fingers, arguments.gate_side)
    return build_all([fet], arguments.gds_folder, arguments.netlist_folder)


if __name__ == "__main__":
    sys.exit(main())
