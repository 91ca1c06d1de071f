import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from walp.primitives.fet import Fet  # noqa: E402

# one minimum gate of 0.42 um by 0.15 um, whose metal 1 gate bar is extended by a strap
GATE = Fet("antenna_gate", "nfet_01v8_lvt", width=0.42, length=0.15, fingers=1, gate_side="top")
STRAP_WIDTH = 0.3
# Metal 1 is 0.36 um thick, so the kit's sidewall ratio of 400 on a gate of 0.063 um2 allows 70 um
# of strap perimeter, about 34 um of run; Magic fails the strap from 34.26 um on (found by halving).
STRAPS = {"long_strap": 300.0, "strap_past_limit": 35.0, "strap_at_limit": 33.5}


def strapped(length):
    drawing = GATE.draw()
    layer, (x0, y0, x1, y1) = drawing.pins["g"][0]
    if layer != "met1":
        raise SystemExit(f"the gate's pin is on {layer}, not met1")
    middle = (y0 + y1) / 2
    drawing.rect("met1", x1 - 0.1, middle - STRAP_WIDTH / 2, x1 + length, middle + STRAP_WIDTH / 2)
    return drawing


def main(folder):
    for name, length in STRAPS.items():
        strapped(length).write_gds(Path(folder) / f"{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1])
