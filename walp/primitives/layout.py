import os
import sys
import tempfile
from pathlib import Path

import gdstk

from walp import kit
from walp.layermap import LayerMapError, load_table
from walp.primitives.rules import GRID, snap


class ParameterError(ValueError):
    pass


class Drawing:
    """Rectangles and labels by layer name, written out through the layer table."""

    def __init__(self, name):
        self.name = name
        self.table = load_table()
        self.shapes = []
        self.labels = []
        self.pins = {}

    def number(self, layer, purpose="drawing"):
        try:
            return self.table[(layer, purpose)]
        except KeyError:
            raise ParameterError(f"layer {layer}.{purpose} is not in the layer table") from None

    def rect(self, layer, x0, y0, x1, y1, purpose="drawing"):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise ParameterError(f"{self.name}: empty {layer} rectangle at ({x0}, {y0})")
        self.shapes.append((self.number(layer, purpose), (x0, y0, x1, y1)))
        return (x0, y0, x1, y1)

    def pin(self, net, layer, box):
        box = self.rect(layer, *box, purpose="pin")
        x = snap((box[0] + box[2]) / 2)
        y = snap((box[1] + box[3]) / 2)
        self.labels.append((self.number(layer, "label"), net, (x, y)))
        self.pins.setdefault(net, []).append((layer, box))

    def bounds(self):
        """Box around every shape drawn so far, or None for an empty drawing."""
        if not self.shapes:
            return None
        boxes = [box for _, box in self.shapes]
        return (
            min(box[0] for box in boxes),
            min(box[1] for box in boxes),
            max(box[2] for box in boxes),
            max(box[3] for box in boxes),
        )

    def mirrored(self):
        """The same drawing flipped about y = 0."""
        copy = Drawing.__new__(Drawing)
        copy.name, copy.table = self.name, self.table
        copy.shapes = [(number, (x0, -y1, x1, -y0)) for number, (x0, y0, x1, y1) in self.shapes]
        copy.labels = [(number, net, (x, -y)) for number, net, (x, y) in self.labels]
        copy.pins = {
            net: [(layer, (x0, -y1, x1, -y0)) for layer, (x0, y0, x1, y1) in boxes] for net, boxes in self.pins.items()
        }
        return copy

    def cell(self):
        cell = gdstk.Cell(self.name)
        for (layer, datatype), (x0, y0, x1, y1) in self.shapes:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
        for (layer, texttype), net, origin in self.labels:
            cell.add(gdstk.Label(net, origin, layer=layer, texttype=texttype))
        return cell

    def write_gds(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell())
        write_atomically(path, library.write_gds)


def write_atomically(path, writer):
    """Call writer(temporary) and move the result into place, so a failure leaves nothing behind."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    os.close(handle)
    try:
        writer(temporary)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


def write_text(path, text):
    def writer(temporary):
        Path(temporary).write_text(text)

    write_atomically(path, writer)


def build(cell, gds_folder="build/gds", netlist_folder="build/netlist"):
    """Write the GDS and netlist of one cell description (anything with name, draw() and netlist())."""
    drawing = cell.draw()
    text = cell.netlist()
    gds = Path(gds_folder) / f"{cell.name}.gds"
    spice = Path(netlist_folder) / f"{cell.name}.spice"
    drawing.write_gds(gds)
    write_text(spice, text)
    return gds, spice


def build_all(cells, gds_folder="build/gds", netlist_folder="build/netlist"):
    """Build each cell and print its files; returns a shell exit code."""
    for cell in cells:
        try:
            paths = build(cell, gds_folder, netlist_folder)
        except (ParameterError, kit.KitError, LayerMapError) as error:
            print(f"{cell.name}: {error}", file=sys.stderr)
            return 1
        for path in paths:
            print(path)
    return 0
