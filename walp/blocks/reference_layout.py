import argparse
import sys
from pathlib import Path

from walp import sizing_file
from walp.primitives import rules as r
from walp.primitives.fet import Fet
from walp.primitives.fet import draw as draw_fet
from walp.primitives.footprint import stamp
from walp.primitives.layout import Drawing, ParameterError
from walp.primitives.mim import MimArray
from walp.primitives.ring import draw_ring
from walp.primitives.serpentine import Serpentine

NAME = "walp_reference"
SIZING = Path(__file__).resolve().parent.parent / "sizing.json"

# routing grid: metal 2 tracks across the channel, metal 3 drops between track and pin
WIRE = 0.4
PITCH = 0.8
DEVICE_GAP = 1.0
CHANNEL_MARGIN = 1.5
BLOCK_GAP = 3.0
VIA_PAD = 0.4
VIA1_PAD = 0.33
MIM_CLEARANCE = 2.0   # capm.11 keeps other metal 3 1.34 um from the plate
STUB = 3.2

LAYERS = ("met1", "met2", "met3", "met4")
CUTS = {("met1", "met2"): ("via", r.VIA), ("met2", "met3"): ("via2", r.VIA2), ("met3", "met4"): ("via3", r.VIA3)}


class Router:
    """Metal 3 drops from pins to one metal 2 track per net, every drop at its own x."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.requests = []
        self.drops = []
        self.taken = []

    def free(self, x):
        return all(abs(x - other) >= PITCH - 1e-9 for other in self.taken)

    def drop(self, net, layer, box, x=None):
        if layer not in LAYERS:
            raise ParameterError(f"{net}: no drop from {layer}")
        self.requests.append((net, layer, box, x))

    def place(self, net, layer, box, x):
        """The free x nearest the wanted one over the pin; narrow pins are placed first."""
        x0, y0, x1, y1 = box
        low, high = x0 + VIA_PAD / 2, x1 - VIA_PAD / 2
        if x is None:
            x = (x0 + x1) / 2
        x = r.snap(min(max(x, low), high)) if high >= low else r.snap((x0 + x1) / 2)
        step = 0
        while not self.free(x):
            step += 1
            candidates = [r.snap(x + sign * step * r.GRID * 10) for sign in (1, -1)]
            candidates = [c for c in candidates if low - 1e-9 <= c <= high + 1e-9 and self.free(c)]
            if candidates:
                x = candidates[0]
            elif step * r.GRID * 10 > x1 - x0:
                raise ParameterError(f"{net}: no free drop position over {box}")
        self.taken.append(x)
        self.drops.append((net, layer, x, r.snap((y0 + y1) / 2)))

    def stack(self, x, y, bottom, top="met3"):
        """Cuts and pads from layer bottom up to layer top at (x, y)."""
        d = self.drawing
        first, last = LAYERS.index(bottom), LAYERS.index(top)
        low, high = min(first, last), max(first, last)
        for index in range(low, high):
            lower, upper = LAYERS[index], LAYERS[index + 1]
            cut, size = CUTS[(lower, upper)]
            pad = VIA1_PAD if cut == "via" else VIA_PAD
            for layer in (lower, upper):
                d.rect(layer, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
            d.rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def route(self, tracks):
        d = self.drawing
        for net, layer, box, x in sorted(self.requests, key=lambda request: request[2][2] - request[2][0]):
            self.place(net, layer, box, x)
        spans = {}
        for net, layer, x, y in self.drops:
            if net not in tracks:
                raise ParameterError(f"{net}: no track in the channel")
            self.stack(x, y, layer)
            track_y = tracks[net]
            d.rect("met3", x - WIRE / 2, min(y, track_y) - VIA_PAD / 2, x + WIRE / 2, max(y, track_y) + VIA_PAD / 2)
            self.stack(x, track_y, "met2")
            spans.setdefault(net, []).append(x)
        boxes = {}
        for net, xs in spans.items():
            track_y = tracks[net]
            boxes[net] = d.rect("met2", min(xs) - VIA_PAD / 2, track_y - WIRE / 2, max(xs) + VIA_PAD / 2, track_y + WIRE / 2)
        return boxes


def pin_box(pins, net):
    return pins[net][0]


def band(extent, margin, side):
    """Metal 1 of one side of a ring drawn by draw_ring, from the extent that it returned."""
    x0, y0, x1, y1 = (value + sign * margin for value, sign in zip(extent, (1, 1, -1, -1)))
    width = r.RING_WIDTH
    return (x0, y1 - width, x0 + 4.0, y1) if side == "top" else (x0, y0, x0 + 4.0, y0 + width)


def bounds_of(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def read_sizing(path):
    try:
        get = sizing_file.reader(path)
    except sizing_file.SizingFileError as error:
        raise ParameterError(str(error)) from None

    def checked(*keys):
        try:
            return get(*keys)
        except sizing_file.SizingFileError as error:
            raise ParameterError(str(error)) from None

    return checked


def devices(get):
    """Every transistor of the block as (name, flavour, width, length, fingers, drain, gate, source)."""
    pair, mirror = get("reference", "pair_device"), get("reference", "mirror_device")
    p = (get("units", pair, "width_um"), get("units", pair, "length_um"))
    n = (get("units", mirror, "width_um"), get("units", mirror, "length_um"))
    diode, degenerated = get("reference", "pair_fingers")
    mirror_in, mirror_out = get("reference", "mirror_fingers")
    kick = (get("reference", "startup", "device_width_um"), get("reference", "startup", "device_length_um"))
    ctat, output = ("reference", "ctat"), ("reference", "output")
    if get(*ctat, "device") != pair:
        raise ParameterError(f"reference.ctat.device {get(*ctat, 'device')!r} is not the pair's {pair}")
    sensing = (get(*ctat, "width_um"), get(*ctat, "length_um"))
    long_n = (n[0], get(*ctat, "mirror_length_um"))
    long_p = (p[0], get(*output, "length_um"))

    # The wide side is split over the two rows. The output master sits between its copies in
    # the row nearest the channel; the short MC stays in the outer row, whose taps all reach the
    # ring, and beside MF.
    half = degenerated // 2
    upper = [
        [
            ("pk_a", pair, *p, half, "vn", "vp", "vr"),
            ("px", pair, *long_p, get("devices", "vmax_copy", "fingers"), "v_max", "po", "vdd"),
            ("po", pair, *long_p, get(*output, "master_fingers"), "po", "po", "vdd"),
            ("pn", pair, *long_p, get("devices", "vmin_copy", "fingers"), "v_min", "po", "vdd"),
            ("pi", pair, *long_p, get("devices", "i0_source", "fingers"), "i0", "po", "vdd"),
        ],
        [
            ("pd", pair, *p, diode, "vp", "vp", "vdd"),
            ("pk_b", pair, *p, degenerated - half, "vn", "vp", "vr"),
            ("pf", pair, *p, get(*ctat, "follower_fingers"), "vs", "d", "c"),
            ("pc", pair, *sensing, get(*ctat, "fingers"), "d", "c", "vdd"),
            ("pj", pair, *p, get(*ctat, "injection_fingers"), "vs", "vp", "vdd"),
        ],
    ]

    # the sum diode between its two copies
    lower = [
        ("nd", mirror, *n, mirror_in, "vn", "vn", "vss"),
        ("no", mirror, *n, mirror_out, "vp", "vn", "vss"),
        ("ss", mirror, *n, get("reference", "startup", "sense_fingers"), "st", "vn", "vss"),
        ("st", mirror, *kick, 1, "vp", "st", "vss"),
        ("sg", mirror, *kick, 1, "d", "st", "vss"),
        ("nx", mirror, *n, get("devices", "vmax_diode", "fingers"), "v_max", "v_max", "vss"),
        ("nn", mirror, *n, get("devices", "vmin_diode", "fingers"), "v_min", "v_min", "vss"),
        ("nb", mirror, *long_n, get(*ctat, "loop_fingers"), "d", "vs", "vss"),
        ("ns", mirror, *long_n, get(*ctat, "sum_fingers"), "vs", "vs", "vss"),
        ("nc", mirror, *long_n, get(*output, "copy_fingers"), "po", "vs", "vss"),
    ]
    return upper, lower


def place_row(d, router, row, gate_side, y, rail):
    """Devices left to right with their gates toward the channel; returns the row's box."""
    x = 0.0
    boxes, taps = [], []
    for name, flavour, width, length, fingers, drain, gate, source in row:
        drawing = draw_fet(Fet(f"{NAME}_{name}", flavour, float(width), float(length), int(fingers), gate_side))
        bx0, by0, bx1, by1 = drawing.bounds()
        dx = r.snap(x - bx0)
        dy = r.snap(y - by0)
        pins = stamp(d, drawing, dx, dy)
        box = (bx0 + dx, by0 + dy, bx1 + dx, by1 + dy)
        boxes.append(box)

        # source joined to the body tap where it is the rail
        s, b = pin_box(pins, "s")[1], pin_box(pins, "b")[1]
        if source == rail:
            d.rect("met1", max(s[0], b[0]), min(s[1], b[1]), min(s[2], b[2]), max(s[3], b[3]))
        else:
            router.drop(source, "met1", s)
        # a short drain bus is carried across the whole device, where metal 2 is free
        drain_box = pin_box(pins, "d")[1]
        if drain_box[2] - drain_box[0] < 2 * PITCH:
            drain_box = d.rect("met2", box[0] + 0.2, drain_box[1], box[2] - 0.2, drain_box[3])
        router.drop(drain, "met2", drain_box, x=drain_box[2])

        # a one-finger bar is too short for two drops, so it is carried out to the left
        g = pin_box(pins, "g")[1]
        if g[2] - g[0] < 2 * PITCH:
            g = d.rect("met1", g[0] - PITCH - 0.2, g[1], g[2], g[3])
        router.drop(gate, "met1", g, x=g[0])
        taps.append(pin_box(pins, "b")[1])
        x = box[2] + DEVICE_GAP
    return bounds_of(boxes), boxes, taps


def join_tap_implants(d, row_box, taps, implant, side):
    """One implant from the body taps out to the ring, so that the two never sit closer than psd.2."""
    x0, y0, x1, y1 = row_box
    clearance = r.RING_CLEARANCE
    if side == "low":
        d.rect(implant, x0 - clearance, y0 - clearance, x1 + clearance, min(tap[3] for tap in taps) + r.IMPLANT_ENCLOSURE)
    else:
        d.rect(implant, x0 - clearance, max(tap[1] for tap in taps) - r.IMPLANT_ENCLOSURE, x1 + clearance, y1 + clearance)


def draw(sizing_path=SIZING):
    get = read_sizing(sizing_path)
    upper, lower = devices(get)
    d = Drawing(NAME)
    router = Router(d)

    # lower row: n devices, taps down, gates up
    lower_box, lower_devices, lower_taps = place_row(d, router, lower, "top", 0.0, "vss")
    lower_ring = draw_ring(d, "substrate", lower_box, "vss")
    join_tap_implants(d, lower_box, lower_taps, "psdm", "low")

    # channel
    nets = ["vss", "vn", "st", "v_max", "v_min", "vs", "d", "po", "vp", "i0", "c", "vr", "vdd"]
    channel_y0 = lower_ring[3] + CHANNEL_MARGIN
    tracks = {net: r.snap(channel_y0 + index * PITCH) for index, net in enumerate(nets)}
    channel_y1 = tracks[nets[-1]] + CHANNEL_MARGIN

    # upper rows: p devices, gates down, taps up; the ring's well must clear the lower ring
    y = r.snap(channel_y1 + 2.0)
    upper_rows = []
    for row in upper:
        upper_rows.append(place_row(d, router, row, "bottom", y, "vdd"))
        y = r.snap(upper_rows[-1][0][3] + DEVICE_GAP)
    upper_box = bounds_of([box for box, _, _ in upper_rows])
    upper_ring = draw_ring(d, "nwell", upper_box, "vdd")
    *inner_rows, (top_box, top_devices, top_taps) = upper_rows
    join_tap_implants(d, upper_box, top_taps, "nsdm", "high")

    # An inner row's taps face the next row, so they reach vdd through the channel, and their
    # implant runs across the ring to keep psd.2 from its sides.
    for _, _, taps in inner_rows:
        y0 = max(tap[1] for tap in taps) - r.IMPLANT_ENCLOSURE
        y1 = min(tap[3] for tap in taps) + r.IMPLANT_ENCLOSURE
        if y1 <= y0:
            raise ParameterError("an inner p row holds devices whose taps do not line up")
        d.rect("nsdm", upper_box[0] - r.RING_CLEARANCE, y0, upper_box[2] + r.RING_CLEARANCE, y1)
        for tap in taps:
            router.drop("vdd", "met1", tap)

    # body taps to the rings
    for box in lower_devices:
        middle = r.snap((box[0] + box[2]) / 2)
        d.rect("met1", middle - 0.5, lower_ring[1] + 0.2, middle + 0.5, box[1] + 0.3)
    for box in top_devices:
        middle = r.snap((box[0] + box[2]) / 2)
        d.rect("met1", middle - 0.5, box[3] - 0.3, middle + 0.5, upper_ring[3] - 0.2)
    router.drop("vss", "met1", band(lower_ring, r.IMPLANT_ENCLOSURE, "top"))
    router.drop("vdd", "met1", band(upper_ring, r.NWELL_ENCLOSURE, "bottom"))

    # both strings above the p rows, side by side, the core's over the pair
    strings = [
        ("resistor", get("reference", "legs"), get("reference", "leg_length_um"), "vr"),
        ("ctat_resistor", get("reference", "ctat", "legs"), get("reference", "ctat", "leg_length_um"), "c"),
    ]
    x = upper_ring[0]
    for name, legs, leg, bottom_net in strings:
        resistor = Serpentine(f"{NAME}_{name}", int(legs), float(leg)).draw()
        rx0, ry0, rx1, ry1 = resistor.bounds()
        dx, dy = r.snap(x - rx0), r.snap(upper_ring[3] + BLOCK_GAP - ry0)
        resistor_pins = stamp(d, resistor, dx, dy)
        router.drop("vdd", "met2", pin_box(resistor_pins, "a")[1])
        router.drop(bottom_net, "met2", pin_box(resistor_pins, "b")[1])
        router.drop("vss", "met1", pin_box(resistor_pins, "vss")[1])
        d.pin("vss", "met1", pin_box(resistor_pins, "vss")[1])
        x = r.snap(rx1 + dx + BLOCK_GAP)

    # capacitors in a row below the n row, top plates strapped up toward it
    startup = (float(get("reference", "startup", "cap_width_um")), float(get("reference", "startup", "cap_length_um")))
    side, units = float(get("reference", "decoupling", "unit_um")), int(get("reference", "decoupling", "units"))
    capacitors = [
        (MimArray(f"{NAME}_startup", *startup, 1, 1), "st", "vdd"),
        (MimArray(f"{NAME}_max", side, side, units, 1), "v_max", "vss"),
        (MimArray(f"{NAME}_min", side, side, units, 1), "v_min", "vss"),
    ]
    x = lower_ring[0] + STUB + MIM_CLEARANCE
    for array, top_net, bottom_net in capacitors:
        drawing = array.draw()
        cx0, cy0, cx1, cy1 = drawing.bounds()
        dx, dy = r.snap(x - cx0), r.snap(lower_ring[1] - BLOCK_GAP - cy1)
        pins = stamp(d, drawing, dx, dy)
        top = pin_box(pins, "top")[1]
        bottom = pin_box(pins, "bottom")[1]

        # top plate out past the array's upper edge on metal 4
        strap_y1 = r.snap(cy1 + dy + MIM_CLEARANCE + VIA_PAD)
        d.rect("met4", top[0], top[1], top[2], strap_y1)
        router.drop(top_net, "met4", (top[0], strap_y1 - VIA_PAD, top[2], strap_y1))

        # bottom plate out to the left on metal 3, clear of both neighbours
        stub_x1 = r.snap(cx0 + dx - MIM_CLEARANCE)
        stub_x0 = r.snap(stub_x1 - STUB)
        d.rect("met3", stub_x0, bottom[1], bottom[0] + 0.2, bottom[3])
        router.drop(bottom_net, "met3", (stub_x0, bottom[1], stub_x1, bottom[3]))
        x = r.snap(cx1 + dx + 2 * MIM_CLEARANCE + STUB)

    # channel and ports
    boxes = router.route(tracks)
    for net in ("vdd", "vss", "v_max", "v_min", "i0"):
        d.pin(net, "met2", boxes[net])
    return d


def build(gds_folder="build/gds", sizing=SIZING):
    drawing = draw(sizing)
    path = Path(gds_folder) / f"{NAME}.gds"
    drawing.write_gds(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m walp.blocks.reference_layout")
    parser.add_argument("--sizing", default=str(SIZING))
    parser.add_argument("--gds-folder", default="build/gds")
    arguments = parser.parse_args(argv)
    try:
        print(build(arguments.gds_folder, arguments.sizing))
    except ParameterError as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
