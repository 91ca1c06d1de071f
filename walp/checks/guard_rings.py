import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from walp.layermap import TABLE, LayerMapError, load_table
from walp.primitives import rules as r

PRECISION = 1e-3

# A tap opening up to twice BRIDGE still shows the ring, which is then reported open.
BRIDGE = 1.0

# how far a ring's contacts, li and metal 1 may stand outside its tap
MARGIN = 0.3

LOOPS = ("tap", "licon1", "li1", "mcon", "met1")

# Cuts count as one closed chain while no gap between neighbours exceeds twice the minimum
# space. A missing cut leaves at least a cut plus two spaces, so it opens the chain.
CUT_GAPS = {"licon1": 2 * r.LICON_SPACE, "mcon": 2 * r.MCON_SPACE}

CONDUCTORS = ("tap", "li1", "met1", "met2", "met3", "met4", "met5")
CUTS = (
    ("licon1", "tap", "li1"),
    ("mcon", "li1", "met1"),
    ("via", "met1", "met2"),
    ("via2", "met2", "met3"),
    ("via3", "met3", "met4"),
    ("via4", "met4", "met5"),
)
KINDS = {"psdm": ("substrate", "vss"), "nsdm": ("nwell", "vdd")}


class CheckError(Exception):
    pass


@dataclass
class Ring:
    cell: str
    kind: str
    box: tuple
    net: str = "-"
    devices: int = 0
    cuts: dict = field(default_factory=dict)
    loose: bool = False
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    def line(self):
        verdict = "pass" if self.passed else "FAIL " + "; ".join(self.problems)
        x0, y0, x1, y1 = self.box
        where = f"{x0:g} {y0:g} {x1:g} {y1:g}"
        if self.loose:
            return f"{self.cell} {self.kind} {self.net} {verdict} (tap {where})"
        cuts = "".join(f", {count} {layer}" for layer, count in self.cuts.items())
        return f"{self.cell} {self.kind} {self.net} {verdict} ({self.devices} devices inside{cuts}, ring {where})"


def check_stream(path):
    """Walk the GDS records, so that a cut or damaged file fails instead of reading short."""
    data = Path(path).read_bytes()
    position, kinds = 0, []
    while position < len(data):
        if position + 4 > len(data):
            raise CheckError(f"{path}: record header cut off at byte {position}")
        length = int.from_bytes(data[position : position + 2], "big")
        if length < 4 or length % 2 or position + length > len(data):
            raise CheckError(f"{path}: bad record length {length} at byte {position}")
        kinds.append(data[position + 2])
        position += length
        if kinds[-1] == 0x04:
            break
    if not kinds or kinds[0] != 0x00 or kinds[-1] != 0x04:
        raise CheckError(f"{path}: not a GDS stream from HEADER to ENDLIB")
    if data[position:].strip(b"\0"):
        raise CheckError(f"{path}: data after ENDLIB")


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS file")
    check_stream(path)
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError) as error:
        raise CheckError(f"{path}: unreadable GDS ({error})") from None
    cells = library.top_level()
    if not cells:
        raise CheckError(f"{path}: no top cell")
    return cells


def union(polygons):
    return gdstk.boolean(polygons, [], "or", precision=PRECISION) if polygons else []


def touches_frame(polygon, frame):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    slack = PRECISION
    return x0 <= frame[0] + slack or y0 <= frame[1] + slack or x1 >= frame[2] - slack or y1 >= frame[3] - slack


def frame_around(polygons):
    boxes = [polygon.bounding_box() for polygon in polygons]
    return (
        min(box[0][0] for box in boxes) - 1,
        min(box[0][1] for box in boxes) - 1,
        max(box[1][0] for box in boxes) + 1,
        max(box[1][1] for box in boxes) + 1,
    )


def outside(polygons, frame):
    """The part of the frame that can be reached from its edge without crossing polygons."""
    rest = gdstk.boolean(gdstk.rectangle(frame[:2], frame[2:]), polygons, "not", precision=PRECISION)
    reached = [group for group in groups(rest) if any(touches_frame(piece, frame) for piece in group)]
    return [piece for group in reached for piece in group]


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def encloses(polygons, interior, frame):
    if not polygons:
        return False
    leaks = gdstk.boolean(interior, outside(polygons, frame), "and", precision=PRECISION)
    return area(leaks) < PRECISION**2


def along_edge(overlap):
    """Whether an overlap of a piece grown by PRECISION runs along an edge: a touch at one
    corner leaves a square of PRECISION or so, an edge on the 5 nm grid at least 5 PRECISION."""
    for polygon in overlap:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if max(x1 - x0, y1 - y0) > 3 * PRECISION:
            return True
    return False


def touching(pieces, corners=True):
    """Pairs of pieces that touch or overlap, since a boolean result can split one connected
    shape into pieces that only share an edge. Without corners, pieces that meet only at a
    corner are not a pair."""
    boxes = [piece.bounding_box() for piece in pieces]
    grown = [gdstk.offset(piece, PRECISION, join="miter", precision=PRECISION) for piece in pieces]
    for i, ((ax0, ay0), (ax1, ay1)) in enumerate(boxes):
        for j in range(i + 1, len(pieces)):
            (bx0, by0), (bx1, by1) = boxes[j]
            if bx0 > ax1 + PRECISION or ax0 > bx1 + PRECISION or by0 > ay1 + PRECISION or ay0 > by1 + PRECISION:
                continue
            overlap = gdstk.boolean(grown[i], pieces[j], "and", precision=PRECISION)
            if overlap and (corners or along_edge(overlap)):
                yield i, j


def groups(pieces):
    """The pieces gathered into shapes that touch, corners included."""
    parent = list(range(len(pieces)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, j in touching(pieces):
        parent[root(i)] = root(j)
    gathered = {}
    for i, piece in enumerate(pieces):
        gathered.setdefault(root(i), []).append(piece)
    return list(gathered.values())


def centre(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return ((x0 + x1) / 2, (y0 + y1) / 2)


class Layout:
    """One top cell, flattened, with its shapes merged by layer name."""

    def __init__(self, cell, table):
        self.cell = cell
        self.table = table
        self.shapes = {}
        for polygon in cell.get_polygons():
            self.shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
        self.labels = cell.get_labels()
        self.merged = {}

    def number(self, layer, purpose="drawing"):
        try:
            return self.table[(layer, purpose)]
        except KeyError:
            raise CheckError(f"layer {layer}.{purpose} is not in the layer table") from None

    def drawn(self, layer):
        return self.shapes.get(self.number(layer), [])

    def merge(self, layer):
        if layer not in self.merged:
            self.merged[layer] = union(self.drawn(layer))
        return self.merged[layer]

    def nets(self):
        """Label names reached from each merged conductor, through the cut layers."""
        parent = {}

        def root(node):
            while parent.setdefault(node, node) != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        def holding(layer, point):
            for index, polygon in enumerate(self.merge(layer)):
                if polygon.contain(point):
                    return (layer, index)
            return None

        # A corner touch is no connection in silicon.
        for layer in CONDUCTORS:
            for i, j in touching(self.merge(layer), corners=False):
                parent[root((layer, i))] = root((layer, j))

        for cut, lower, upper in CUTS:
            for polygon in self.drawn(cut):
                point = centre(polygon)
                # via 3 over capm lands on the MIM's top plate, not on the bottom plate's metal 3
                if cut == "via3" and holding("capm", point):
                    continue
                below, above = holding(lower, point), holding(upper, point)
                if below and above:
                    parent[root(below)] = root(above)

        purposes = {}
        for layer in CONDUCTORS:
            for purpose in ("label", "pin", "drawing"):
                if (layer, purpose) in self.table:
                    purposes[self.table[(layer, purpose)]] = layer
        names = {}
        for label in self.labels:
            layer = purposes.get((label.layer, label.texttype))
            node = holding(layer, tuple(label.origin)) if layer else None
            if node:
                names.setdefault(root(node), set()).add(label.text)
        return lambda node: names.get(root(node), set())

    def gates(self):
        return gdstk.boolean(self.merge("poly"), self.merge("diff"), "and", precision=PRECISION)


def holes(polygon):
    """Each hole of the polygon, as the pieces that make it up."""
    frame = frame_around([polygon])
    rest = gdstk.boolean(gdstk.rectangle(frame[:2], frame[2:]), polygon, "not", precision=PRECISION)
    return [group for group in groups(rest) if not any(touches_frame(piece, frame) for piece in group)]


def close(polygons):
    closed = gdstk.offset(polygons, BRIDGE, join="miter", use_union=True, precision=PRECISION)
    return gdstk.offset(closed, -BRIDGE, join="miter", use_union=True, precision=PRECISION)


def overlaps(first, second):
    return area(gdstk.boolean(first, second, "and", precision=PRECISION)) > PRECISION**2


def split_rings(outline, inner, implanted):
    """Loops that closing has joined because they stand less than twice BRIDGE apart, told
    apart by their tap. Holes bordered by one connected tap are one ring (a ring with a bar
    across it), and each ring is closed again from its own tap alone."""
    if len(inner) == 1:
        return [(outline, inner[0], implanted)]
    pieces = [group for group in groups(implanted) if overlaps(group, [outline])]

    # holes gathered by the tap around them
    clusters = []
    for hole in inner:
        rim = gdstk.offset(hole, PRECISION, join="miter", use_union=True, precision=PRECISION)
        members = [hole]
        taken = {i for i, group in enumerate(pieces) if gdstk.boolean(group, rim, "and", precision=PRECISION)}
        for cluster in [cluster for cluster in clusters if cluster[1] & taken]:
            clusters.remove(cluster)
            members += cluster[0]
            taken |= cluster[1]
        clusters.append((members, taken))
    if len(clusters) == 1:
        return [(outline, [piece for hole in inner for piece in hole], implanted)]

    # each ring closed from its own tap
    rings = []
    for members, taken in clusters:
        tap = [piece for i in sorted(taken) for piece in pieces[i]]
        wanted = [piece for hole in members for piece in hole]
        own = []
        for polygon in close(tap) if tap else []:
            found = [piece for hole in holes(polygon) if overlaps(hole, wanted) for piece in hole]
            if found:
                own.append((polygon, found, tap))
        # Where its tap alone does not close round its holes, the ring keeps the shared outline.
        rings += own if len(own) == 1 else [(outline, wanted, implanted)]
    return rings


def find_rings(layout):
    """Each tap loop of one implant, found after closing openings up to twice BRIDGE, and
    every piece of implanted tap that is neither in a loop nor inside one."""
    taps = layout.merge("tap")
    found, loose = [], []
    for implant, (kind, _) in KINDS.items():
        implanted = gdstk.boolean(taps, layout.merge(implant), "and", precision=PRECISION)
        if not implanted:
            continue
        covered = []
        for outline in close(implanted):
            inner = holes(outline)
            if inner:
                found += [(implant, kind, *ring) for ring in split_rings(outline, inner, implanted)]
                covered += [outline, *(piece for hole in inner for piece in hole)]
        for pieces in groups(implanted):
            if area(gdstk.boolean(pieces, covered, "not", precision=PRECISION)) > PRECISION**2:
                loose.append((kind, pieces))
    return found, loose


def check_ring(layout, name_of, gates, implant, kind, outline, inner, implanted):
    band = gdstk.offset(outline, MARGIN, join="miter", precision=PRECISION)
    interior = gdstk.boolean(inner, band, "not", precision=PRECISION)
    (x0, y0), (x1, y1) = outline.bounding_box()
    ring = Ring(layout.cell.name, kind, (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    ring.devices = sum(1 for gate in gates if gdstk.inside([centre(gate)], inner)[0])
    if not interior:
        ring.problems.append("no room inside the ring")
        return ring

    # A resistor ring holds poly and no transistor, so only a ring around no diffusion, poly or
    # MIM plate at all is empty.
    contents = [polygon for layer in ("diff", "poly", "capm") for polygon in layout.merge(layer)]
    if not overlaps(contents, inner):
        ring.problems.append("nothing inside")

    # one closed loop on each layer
    frame = frame_around(band)
    banded = {"tap": gdstk.boolean(implanted, band, "and", precision=PRECISION)}
    for layer in ("li1", "met1"):
        banded[layer] = gdstk.boolean(layout.merge(layer), band, "and", precision=PRECISION)
    landings = {cut: (lower, upper) for cut, lower, upper in CUTS}
    for layer in LOOPS:
        if layer in CUT_GAPS:
            # only cuts that land on the ring's layers both below and above
            lower, upper = (banded[name] for name in landings[layer])
            cuts = [
                cut
                for cut in layout.drawn(layer)
                if lower and upper and gdstk.inside([centre(cut)], lower)[0] and gdstk.inside([centre(cut)], upper)[0]
            ]
            ring.cuts[layer] = len(cuts)
            reach = CUT_GAPS[layer] / 2 + PRECISION
            shapes = gdstk.offset(cuts, reach, join="miter", use_union=True, precision=PRECISION) if cuts else []
        else:
            shapes = banded[layer]
        if not encloses(shapes, interior, frame):
            ring.problems.append(f"open in {layer}")

    # well
    tap = banded["tap"]
    in_well = area(gdstk.boolean(tap, layout.merge("nwell"), "and", precision=PRECISION))
    if kind == "substrate" and in_well > PRECISION**2:
        ring.problems.append("p-tap in an n-well")
    if kind == "nwell" and area(tap) - in_well > PRECISION**2:
        ring.problems.append("n-tap outside its n-well")

    # tie
    names = set()
    for index, polygon in enumerate(layout.merge("tap")):
        if gdstk.boolean(polygon, tap, "and", precision=PRECISION):
            names |= name_of(("tap", index))
    expected = KINDS[implant][1]
    if not names:
        ring.problems.append("untied")
    elif len(names) > 1:
        ring.net = ",".join(sorted(names))
        ring.problems.append(f"labels {', '.join(sorted(names))} on one ring")
    else:
        (ring.net,) = names
        if ring.net.lower() != expected:
            ring.problems.append(f"tied to {ring.net}, not {expected}")
    return ring


def check_cell(cell, table):
    layout = Layout(cell, table)
    name_of = layout.nets()
    gates = layout.gates()
    found, loose = find_rings(layout)
    rings = [check_ring(layout, name_of, gates, *ring) for ring in found]

    # A ring opened wider than the search closes shows up only as loose tap.
    for kind, pieces in loose:
        boxes = [piece.bounding_box() for piece in pieces]
        x0, y0 = min(box[0][0] for box in boxes), min(box[0][1] for box in boxes)
        x1, y1 = max(box[1][0] for box in boxes), max(box[1][1] for box in boxes)
        box = (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))
        rings.append(Ring(cell.name, kind, box, loose=True, problems=["tap outside every ring"]))
    return sorted(rings, key=lambda ring: (ring.box[0], ring.box[1], ring.kind))


def check_file(path, table):
    return {cell.name: check_cell(cell, table) for cell in read_layout(path)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m walp.checks.guard_rings")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--layers", default=str(TABLE), help="layer table (default: walp/layers.tsv)")
    parser.add_argument("--rings", type=int, help="rings each top cell must hold")
    arguments = parser.parse_args(argv)
    try:
        table = load_table(arguments.layers)
    except LayerMapError as error:
        print(f"guard_rings: {error}", file=sys.stderr)
        return 2

    status = 0
    for path in arguments.gds:
        try:
            cells = check_file(path, table)
        except CheckError as error:
            print(f"guard_rings: {error}", file=sys.stderr)
            status = 2
            continue
        for name, rings in cells.items():
            count = sum(1 for ring in rings if not ring.loose)
            if not count:
                print(f"{name} - - FAIL no guard ring found")
                status = max(status, 1)
            elif arguments.rings is not None and count != arguments.rings:
                print(f"{name} - - FAIL {count} rings found, {arguments.rings} expected")
                status = max(status, 1)
            for ring in rings:
                print(ring.line())
                if not ring.passed:
                    status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
