from walp.primitives.rules import snap


def footprint(drawing):
    """The box around every shape of a drawing, and each pin as (layer, box, label point)."""
    if not drawing.shapes:
        raise ValueError(f"{drawing.name}: nothing drawn")
    boxes = [box for _, box in drawing.shapes]
    outline = (
        min(box[0] for box in boxes),
        min(box[1] for box in boxes),
        max(box[2] for box in boxes),
        max(box[3] for box in boxes),
    )
    names = {number: key for key, number in drawing.table.items()}
    pins = {}
    for (number, net, (x, y)) in drawing.labels:
        layer = names[number][0]
        pin_number = drawing.table[(layer, "pin")]
        for shape_number, box in drawing.shapes:
            if shape_number == pin_number and box[0] <= x <= box[2] and box[1] <= y <= box[3]:
                pins[net] = (layer, box, (x, y))
                break
        else:
            raise ValueError(f"{drawing.name}: label {net} has no pin shape under it")
    return tuple(snap(value) for value in outline), pins
