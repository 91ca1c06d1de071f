import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from walp import kit_passives
from walp.primitives import rules as r
from walp.primitives.layout import Drawing, ParameterError, build_all

PORTS = ("top", "bottom")
MODEL = kit_passives.CAPACITOR

# metal 4 plate inside capm, just enclosing the via 3 field
INSET = r.snap(r.CAPM_VIA3_ENCLOSURE - r.MET4_VIA3_ENCLOSURE)

# A strap between two wide plates must be wide metal's halo over its whole length or leave
# a full wide spacing between the two halos (met4.5a), so the plates stand three such spacings apart.
GAP = r.snap(3 * r.MET4_WIDE_SPACE - 2 * INSET)
STRAP = 1.0
PIN_STRIP = 1.0


@dataclass(frozen=True)
class MimArray:
    name: str
    unit_width: float
    unit_length: float
    columns: int
    rows: int

    @property
    def units(self):
        return self.columns * self.rows

    def draw(self):
        return draw(self)

    def netlist(self):
        return netlist(self)


def check(array):
    if not array.name or not array.name.replace("_", "").isalnum():
        raise ParameterError(f"name: {array.name!r} is not a cell name")
    for field in ("columns", "rows"):
        value = getattr(array, field)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ParameterError(f"{field}: {value!r} is not a whole number of at least 1")
    for field, key in (("unit_width", "w"), ("unit_length", "l")):
        value = getattr(array, field)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ParameterError(f"{field}: {value!r} is not a positive size in um")
        if not r.on_grid(value):
            raise ParameterError(f"{field}: {value} um is off the {r.GRID} um grid")
        least = kit_passives.device_limit(MODEL, f"{key}min")
        most = kit_passives.device_limit(MODEL, f"{key}max")
        if not least - 1e-9 <= value <= most + 1e-9:
            raise ParameterError(f"{field}: {value} um is outside the {least:g} um to {most:g} um the kit allows for {MODEL}")


def hand_capacitance(array):
    """The array's plate-to-plate capacitance from the kit model, in F."""
    check(array)
    return array.units * kit_passives.mim_unit(array.unit_width, array.unit_length).capacitance


def unit_origin(array, column, row):
    return (r.snap(column * (array.unit_width + GAP)), r.snap(row * (array.unit_length + GAP)))


def draw(array):
    check(array)
    w, l = array.unit_width, array.unit_length
    d = Drawing(array.name)
    right = r.snap(array.columns * w + (array.columns - 1) * GAP)
    top = r.snap(array.rows * l + (array.rows - 1) * GAP)

    # bottom plate, one sheet of metal 3 with a strip below for the pin
    margin = r.CAPM_MET3_ENCLOSURE
    d.rect("met3", -margin, -margin - PIN_STRIP, right + margin, top + margin)
    d.pin("bottom", "met3", (-margin, -margin - PIN_STRIP, right + margin, -margin))

    # units, each with its own via 3 field under a metal 4 plate
    columns = r.fit(w - 2 * r.CAPM_VIA3_ENCLOSURE, r.VIA3, r.VIA3_SPACE)
    rows = r.fit(l - 2 * r.CAPM_VIA3_ENCLOSURE, r.VIA3, r.VIA3_SPACE)
    span_x = columns * r.VIA3 + (columns - 1) * r.VIA3_SPACE
    span_y = rows * r.VIA3 + (rows - 1) * r.VIA3_SPACE
    plates = {}
    for column in range(array.columns):
        for row in range(array.rows):
            x0, y0 = unit_origin(array, column, row)
            d.rect("capm", x0, y0, x0 + w, y0 + l)
            plates[(column, row)] = d.rect("met4", x0 + INSET, y0 + INSET, x0 + w - INSET, y0 + l - INSET)
            via_x0 = r.snap_down(x0 + (w - span_x) / 2)
            via_y0 = r.snap_down(y0 + (l - span_y) / 2)
            for i in range(columns):
                for j in range(rows):
                    x = via_x0 + i * (r.VIA3 + r.VIA3_SPACE)
                    y = via_y0 + j * (r.VIA3 + r.VIA3_SPACE)
                    d.rect("via3", x, y, x + r.VIA3, y + r.VIA3)

    # top plates joined by metal 4 straps across the gaps
    strap_half = STRAP / 2
    for (column, row), plate in plates.items():
        centre_x = r.snap_down((plate[0] + plate[2]) / 2)
        centre_y = r.snap_down((plate[1] + plate[3]) / 2)
        if column + 1 < array.columns:
            d.rect("met4", plate[2], centre_y - strap_half, plates[(column + 1, row)][0], centre_y + strap_half)
        if row + 1 < array.rows:
            d.rect("met4", centre_x - strap_half, plate[3], centre_x + strap_half, plates[(column, row + 1)][1])
    d.pin("top", "met4", plates[(0, 0)])
    return d


def netlist(array):
    check(array)
    lines = [
        f"* {array.name}: {array.columns} x {array.rows} units of {MODEL} W={array.unit_width:g} L={array.unit_length:g}, "
        "written by python3 -m walp.primitives.mim",
        f".subckt {array.name} {' '.join(PORTS)}",
    ]
    for unit in range(array.units):
        lines.append(f"XC{unit + 1} top bottom {MODEL} W={array.unit_width:g} L={array.unit_length:g}")
    lines.append(f".ends {array.name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m walp.primitives.mim")
    parser.add_argument("name")
    parser.add_argument("--unit-width", type=float, required=True)
    parser.add_argument("--unit-length", type=float, required=True)
    parser.add_argument("--columns", type=int, required=True)
    parser.add_argument("--rows", type=int, required=True)
    parser.add_argument("--gds-folder", default="build/gds")
    parser.add_argument("--netlist-folder", default="build/netlist")
    arguments = parser.parse_args(argv)
    array = MimArray(arguments.name, arguments.unit_width, arguments.unit_length, arguments.columns, arguments.rows)
    return build_all([array], arguments.gds_folder, arguments.netlist_folder)


if __name__ == "__main__":
    sys.exit(main())
