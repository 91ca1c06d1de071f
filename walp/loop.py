import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from walp.waveforms import WaveformError, read_table

STATES = ("min", "max")
SIDES = ("out", "fb", "into_out", "into_fb")
COLUMNS = ("frequency", *(f"{state}_{side}_{part}" for state in STATES for side in SIDES for part in ("re", "im")))
QUANTITIES = ("reference", "tail", "path")

# the operating point of the AC analyses against the state at the end of the supply ramp
STATE_TOLERANCE = 0.05
REFERENCE_FLOOR = 1e-9      # reference branch current below this is the zero-current state, A
PATH_OFF = 0.05             # adaptive path's share of the tail with the switch held off, at most
PATH_ON = 0.5               # and with it held on, at least
DC_PHASE = 45.0             # the loop gain's phase at the lowest frequency, within this of 0, deg


class LoopError(ValueError):
    pass


def complex_column(columns, name):
    return columns[f"{name}_re"] + 1j * columns[f"{name}_im"]


def loop_gain(columns, state):
    """Return ratio from Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    out, fb = complex_column(columns, f"{state}_out"), complex_column(columns, f"{state}_fb")
    into_out, into_fb = complex_column(columns, f"{state}_into_out"), complex_column(columns, f"{state}_into_fb")
    if np.any(fb == 0) or np.any(into_fb == 0):
        raise LoopError("fb's voltage or current is zero at some frequency")
    voltage = -out / fb
    current = into_out / into_fb
    denominator = voltage + current + 2
    if np.any(denominator == 0):
        raise LoopError("the two injections cancel at some frequency")
    return (voltage * current - 1) / denominator


def crossings(frequency, gain):
    """Frequency and phase margin at every unity crossing of |gain|, interpolated in log f."""
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > DC_PHASE:
        raise LoopError(f"the loop gain's phase at {frequency[0]:g} Hz is {phase[0]:.1f} deg, not negative feedback")
    if magnitude[0] <= 0:
        raise LoopError(f"the loop gain at {frequency[0]:g} Hz is {np.abs(gain[0]):.4g}, not above 1")
    if magnitude[-1] >= 0:
        raise LoopError(f"the loop gain at {frequency[-1]:g} Hz is {np.abs(gain[-1]):.4g}, not below 1")
    above = magnitude > 0
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        log_frequency = np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index])
        margin = 180.0 + phase[index] + fraction * (phase[index + 1] - phase[index])
        found.append((math.exp(log_frequency), margin))
    return found


def read_state(path):
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LoopError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("*"):
            continue
        name, separator, text = line.partition("=")
        try:
            if not separator or "_" in text:
                raise ValueError
            value = float(text)
        except ValueError:
            raise LoopError(f"{path}:{number}: not a 'name = number' line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise LoopError(f"{path}:{number}: not a finite number in {line.strip()!r}")
        if name.strip() in values:
            raise LoopError(f"{path}:{number}: {name.strip()} given twice")
        values[name.strip()] = value
    names = [f"{when}_{state}_{quantity}_a" for when in ("ramp", "op") for state in STATES for quantity in QUANTITIES]
    missing = [name for name in names if name not in values]
    if missing:
        raise LoopError(f"{path}: no {', '.join(missing)}")
    unknown = [name for name in values if name not in names]
    if unknown:
        raise LoopError(f"{path}: unknown {', '.join(unknown)}")
    return values


def check_state(values):
    """The operating point must be the state that the supply ramp reached, with the switch where forced."""
    for state in STATES:
        for quantity in ("reference", "tail"):
            ramp, point = values[f"ramp_{state}_{quantity}_a"], values[f"op_{state}_{quantity}_a"]
            if ramp <= 0 or abs(point / ramp - 1) > STATE_TOLERANCE:
                raise LoopError(f"{state}imum bias: the {quantity} current is {point:.4g} A at the operating point"
                                f" and {ramp:.4g} A after the supply ramp")
        reference = values[f"op_{state}_reference_a"]
        if reference < REFERENCE_FLOOR:
            raise LoopError(f"{state}imum bias: the reference carries {reference:.4g} A, its zero-current state")
        share = values[f"op_{state}_path_a"] / values[f"op_{state}_tail_a"]
        if state == "min" and share > PATH_OFF:
            raise LoopError(f"minimum bias: the adaptive path carries {share:.1%} of the tail with the switch held off")
        if state == "max" and share < PATH_ON:
            raise LoopError(f"maximum bias: the adaptive path carries {share:.1%} of the tail with the switch held on")


def figures(table, state_file):
    state_values = read_state(state_file)
    check_state(state_values)
    columns = read_table(table)
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise LoopError(f"{table}: no column {', '.join(missing)}")
    frequency = np.array(columns["frequency"])
    if frequency[0] <= 0:
        raise LoopError(f"{table}: the sweep starts at {frequency[0]:g} Hz")
    columns = {name: np.array(values) for name, values in columns.items()}
    values, counts = {}, {}
    for state in STATES:
        try:
            found = crossings(frequency, loop_gain(columns, state))
        except LoopError as error:
            raise LoopError(f"{state}imum bias: {error}") from None
        # several crossings: the least margin, at its own frequency
        unity, margin = min(found, key=lambda crossing: crossing[1])
        values[f"pm_{state}_deg"] = margin
        values[f"ugf_{state}_khz"] = unity * 1e-3
        counts[f"crossings_{state}"] = len(found)
    tails = {f"tail_{state}_ua": state_values[f"op_{state}_tail_a"] * 1e6 for state in STATES}
    return {**values, **counts, **tails}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m walp.loop")
    parser.add_argument("table", nargs="?", help="AC table (default: $SIGNOFF_DIR/loop.txt)")
    parser.add_argument("state", nargs="?", help="state file (default: loop_state.txt beside the table)")
    arguments = parser.parse_args(argv)
    table = Path(arguments.table or Path(os.environ.get("SIGNOFF_DIR", ".")) / "loop.txt")
    state = Path(arguments.state or table.parent / "loop_state.txt")
    try:
        values = figures(table, state)
    except (LoopError, WaveformError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
