from dataclasses import dataclass

import gdstk

from walp.primitives.layout import ParameterError
from walp.primitives.rules import on_grid, snap


@dataclass(frozen=True)
class Placed:
    outline: tuple
    pins: dict


def shifted(box, origin):
    return tuple(snap(value + origin[index % 2]) for index, value in enumerate(box))


def place(cell_description, target, origin=(0.0, 0.0), labels=False):
    """Draw a primitive into the gdstk cell target with its own (0, 0) at origin.

    Returns its outline and its pins as net -> [(layer, box)] in target's coordinates.
    Labels stay out unless asked for, so that the larger cell names its own nets.
    """
    if not isinstance(target, gdstk.Cell):
        raise ParameterError(f"target: {target!r} is not a gdstk cell")
    try:
        origin = (float(origin[0]), float(origin[1]))
    except (TypeError, ValueError, IndexError):
        raise ParameterError(f"origin: {origin!r} is not (x, y) in um") from None
    if not all(on_grid(value) for value in origin):
        raise ParameterError(f"origin: {origin} is off the manufacturing grid")

    drawing = cell_description.draw()
    for (layer, datatype), box in drawing.shapes:
        x0, y0, x1, y1 = shifted(box, origin)
        target.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    if labels:
        for (layer, texttype), net, (x, y) in drawing.labels:
            target.add(gdstk.Label(net, (snap(x + origin[0]), snap(y + origin[1])), layer=layer, texttype=texttype))

    pins = {net: [(layer, shifted(box, origin)) for layer, box in boxes] for net, boxes in drawing.pins.items()}
    return Placed(shifted(drawing.bounds(), origin), pins)


def stamp(target, source, dx, dy):
    """Copy a drawing's shapes into another drawing moved by (dx, dy), leaving out pin shapes and labels.

    Returns the source's pins as net -> [(layer, box)] in the target's coordinates.
    """
    origin = (dx, dy)
    pin_numbers = {number for (layer, purpose), number in target.table.items() if purpose == "pin"}
    for number, box in source.shapes:
        if number not in pin_numbers:
            target.shapes.append((number, shifted(box, origin)))
    return {net: [(layer, shifted(box, origin)) for layer, box in boxes] for net, boxes in source.pins.items()}
