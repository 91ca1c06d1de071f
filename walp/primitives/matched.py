from dataclasses import dataclass

from walp.primitives import rules as r
from walp.primitives.fet import FLAVOURS, Fet
from walp.primitives.fet import check as check_fet
from walp.primitives.fingers import Column, contact_bar
from walp.primitives.layout import Drawing, ParameterError
from walp.primitives.ring import KINDS, draw_ring, grown

TRACK_PITCH = 0.6
TRACK_HALF = 0.15

# Both gate bars sit this far off the diffusion because a bar passes over the end caps of
# the other device's fingers, which need poly.2 (0.21) beyond their 0.13 end cap.
BAR_GAP = r.POLY_ENDCAP + r.POLY_SPACE + r.LICON_POLY_ENCLOSURE


@dataclass(frozen=True)
class Row:
    """Two-finger units on one diffusion that share the source, with a dummy finger at each end.

    units names the device of each unit from left to right (for example "BAAB"). The two
    fingers of a unit share its drain, and every other region is the source.
    """

    flavour: str
    width: float
    length: float
    units: str
    drains: dict
    gates: dict
    sides: dict
    source: str = "s"

    @property
    def pitch(self):
        return r.snap(self.length + r.DIFF_EXTENSION)

    @property
    def fingers(self):
        return 2 * len(self.units) + 2

    def regions(self):
        nets = [self.source, self.source]
        for letter in self.units:
            nets += [self.drains[letter], self.source]
        return nets + [self.source]

    def track_order(self):
        """Drain nets from top to bottom, a diode's drain first because its strap runs up to the top bar."""

        def rank(letter):
            drain = self.drains[letter]
            return (self.sides.get(drain, self.sides[self.gates[letter]]) != "top", drain not in self.sides)

        return [self.drains[letter] for letter in sorted(dict.fromkeys(self.units), key=rank)]


def centroid(count_a, count_b):
    """Units of A and B in a palindrome, the scarcer device spread evenly over each half."""
    if count_a % 2 and count_b % 2:
        raise ParameterError(
            f"fingers: {count_a} and {count_b} units are both odd, which no row places about one centroid"
        )
    (minor, minor_count), (major, _) = sorted((("A", count_a), ("B", count_b)), key=lambda item: item[1])
    half = (count_a + count_b) // 2
    left = [major] * half
    for k in range(minor_count // 2):
        left[int((k + 0.5) * half / (minor_count // 2))] = minor
    middle = [minor if minor_count % 2 else major] if (count_a + count_b) % 2 else []
    return "".join(left + middle + left[::-1])


def draw_row(drawing, row):
    """Draw the row with its origin at the lower left of the diffusion; returns {net: pin box}."""
    d, w, l, sd = drawing, row.width, row.length, r.DIFF_EXTENSION
    pitch = row.pitch
    diff_right = r.snap(row.fingers * pitch + sd)
    polarity, low_vt = FLAVOURS[row.flavour]
    channel = (0.0, 0.0, diff_right, w)

    # diffusion and its implants
    d.rect("diff", *channel)
    d.rect("nsdm" if polarity == "n" else "psdm", *grown(channel, r.IMPLANT_ENCLOSURE))
    if polarity == "p":
        d.rect("nwell", *grown(channel, r.NWELL_ENCLOSURE))
    if low_vt:
        d.rect("lvtn", *grown(channel, r.LVTN_ENCLOSURE))

    # metal 2 tracks over the diffusion, the source in the middle
    column = Column.across(w)
    centre = r.snap_down(w / 2)
    drains = row.track_order()
    track_y = {drains[0]: centre + TRACK_PITCH, row.source: centre}
    if len(drains) > 1:
        track_y[drains[1]] = centre - TRACK_PITCH
    room = r.VIA / 2 + r.MET1_VIA_ENCLOSURE_END - r.MET1_MCON_ENCLOSURE_END
    if max(track_y.values()) + room > column.mcon_y1 or min(track_y.values()) - room < column.mcon_y0:
        raise ParameterError(f"width: W = {w} um leaves no room for {len(track_y)} metal 2 tracks over the fingers")

    # source and drain columns
    strips = []
    vias = {net: [] for net in track_y}
    for region, net in enumerate(row.regions()):
        x0 = region * pitch
        strips.append(d.rect("met1", *column.draw(d, x0)))
        via_x0 = r.snap(x0 + sd / 2 - r.VIA / 2)
        d.rect("via", via_x0, track_y[net] - r.VIA / 2, via_x0 + r.VIA, track_y[net] + r.VIA / 2)
        vias[net].append(via_x0)
    tracks = {}
    for net, xs in vias.items():
        y = track_y[net]
        tracks[net] = d.rect("met2", xs[0] - r.MET2_VIA_ENCLOSURE_END, y - TRACK_HALF, xs[-1] + r.VIA + r.MET2_VIA_ENCLOSURE_END, y + TRACK_HALF)

    # gate fingers and their bars, one bar a gate net
    contact_row = {"top": w + BAR_GAP, "bottom": -BAR_GAP - r.LICON}
    gate_x = [sd + k * pitch for k in range(row.fingers)]
    gated, bars = {}, {}
    for k in range(1, row.fingers - 1):
        gated.setdefault(row.gates[row.units[(k - 1) // 2]], []).append(gate_x[k])

    def finger(x, side):
        y0 = contact_row[side]
        if side == "top":
            d.rect("poly", x, -r.POLY_ENDCAP, x + l, y0 - r.LICON_POLY_ENCLOSURE)
        else:
            d.rect("poly", x, y0 + r.LICON + r.LICON_POLY_ENCLOSURE, x + l, w + r.POLY_ENDCAP)
        return y0

    for net, xs in gated.items():
        side = row.sides[net]
        for x in xs:
            finger(x, side)
        bar = contact_bar(d, xs, l, contact_row[side])
        vias_along = r.fit(bar[2] - bar[0] - 2 * r.MET1_VIA_ENCLOSURE_END, r.VIA, r.VIA_SPACE)
        span = vias_along * r.VIA + (vias_along - 1) * r.VIA_SPACE
        via_x0 = r.snap_down((bar[0] + bar[2] - span) / 2)
        via_y0 = r.snap_down((bar[1] + bar[3] - r.VIA) / 2)
        for i in range(vias_along):
            x = via_x0 + i * (r.VIA + r.VIA_SPACE)
            d.rect("via", x, via_y0, x + r.VIA, via_y0 + r.VIA)
        bars[net] = d.rect("met2", *bar)

    # end dummies, gate tied to the source on the side away from the neighbour's bar
    for k, region, neighbour in ((0, 0, row.units[0]), (row.fingers - 1, row.fingers, row.units[-1])):
        side = "bottom" if row.sides[row.gates[neighbour]] == "top" else "top"
        finger(gate_x[k], side)
        pad = contact_bar(d, [gate_x[k]], l, contact_row[side])
        strip = strips[region]
        if side == "bottom":
            d.rect("met1", strip[0], pad[1], strip[2], strip[3])
        else:
            d.rect("met1", strip[0], strip[1], strip[2], pad[3])
        d.rect("met1", min(strip[0], pad[0]), pad[1], max(strip[2], pad[2]), pad[3])

    # a drain that is also a gate is strapped to its bar on the centre line
    middle = r.snap(diff_right / 2)
    for net in set(tracks) & set(bars):
        track, bar = tracks[net], bars[net]
        y0, y1 = (track[1], bar[3]) if bar[1] > track[3] else (bar[1], track[3])
        d.rect("met2", middle - TRACK_HALF, y0, middle + TRACK_HALF, y1)

    ports = {**tracks, **bars}
    for net, box in ports.items():
        d.pin(net, "met2", box)
    return ports


def check_fingers(field, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 2 or value % 2:
        raise ParameterError(f"{field}: {value!r} is not an even number of fingers of at least 2")


class Guarded:
    """A row inside the guard ring that ties its body: the parts every such cell shares.

    A cell names its drain and gate nets by device letter and gives its finger counts
    and unit order. The netlist comes from the counts alone, never from the drawing.
    """

    DRAINS = {}
    GATES = {}
    SIDES = {}

    @property
    def kind(self):
        return "substrate" if FLAVOURS.get(self.flavour, ("n",))[0] == "n" else "nwell"

    @property
    def body(self):
        return KINDS[self.kind][1]

    @property
    def ports(self):
        return tuple(dict.fromkeys([*self.DRAINS.values(), *self.GATES.values()])) + ("s", self.body)

    def row(self):
        check_fet(Fet(self.name, self.flavour, self.width, self.length, 2))
        return Row(self.flavour, self.width, self.length, self.units(), self.DRAINS, self.GATES, self.SIDES)

    def draw(self):
        drawing = Drawing(self.name)
        draw_row(drawing, self.row())
        draw_ring(drawing, self.kind, drawing.bounds(), self.body)
        return drawing

    def netlist(self):
        self.row()
        lines = [
            f"* {self.name}: {self.about}, {self.flavour} W={self.width:g} L={self.length:g}, written by walp.primitives.matched",
            f".subckt {self.name} {' '.join(self.ports)}",
        ]
        devices = [(letter, self.DRAINS[letter], self.GATES[letter], count) for letter, count in self.counts().items()]
        for letter, drain, gate, count in devices + [("D", "s", "s", 2)]:
            for number in range(1, count + 1):
                lines.append(
                    f"X{letter}{number} {drain} {gate} s {self.body} sky130_fd_pr__{self.flavour} "
                    f"W={self.width:g} L={self.length:g}"
                )
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Mirror(Guarded):
    """Current mirror in common-centroid order: A is the diode, B the output."""

    name: str
    flavour: str
    fingers_in: int
    fingers_out: int
    width: float = 4.0
    length: float = 2.0

    DRAINS = {"A": "in", "B": "out"}
    GATES = {"A": "in", "B": "in"}
    SIDES = {"in": "top"}

    @property
    def about(self):
        return f"{self.fingers_in}:{self.fingers_out} mirror"

    def counts(self):
        check_fingers("fingers_in", self.fingers_in)
        check_fingers("fingers_out", self.fingers_out)
        return {"A": self.fingers_in, "B": self.fingers_out}

    def units(self):
        counts = self.counts()
        return centroid(counts["A"] // 2, counts["B"] // 2)


@dataclass(frozen=True)
class DiffPair(Guarded):
    """Differential pair interdigitated unit by unit (ABAB), gate bars on opposite sides."""

    name: str
    fingers: int
    flavour: str = "nfet_01v8_lvt"
    width: float = 4.0
    length: float = 2.0

    DRAINS = {"A": "d1", "B": "d2"}
    GATES = {"A": "g1", "B": "g2"}
    SIDES = {"g1": "top", "g2": "bottom"}

    @property
    def about(self):
        return f"pair of 2 x {self.fingers} fingers"

    def counts(self):
        check_fingers("fingers", self.fingers)
        return {"A": self.fingers, "B": self.fingers}

    def units(self):
        return "AB" * (self.counts()["A"] // 2)


@dataclass(frozen=True)
class GuardedUnit(Guarded):
    """One unit of two fingers alone in its ring, whose body it ties."""

    name: str
    flavour: str
    width: float = 4.0
    length: float = 2.0

    DRAINS = {"A": "d"}
    GATES = {"A": "g"}
    SIDES = {"g": "top"}
    about = "one unit in its guard ring"

    def counts(self):
        return {"A": 2}

    def units(self):
        return "A"
