import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from walp.waveforms import WaveformError, read_table  # noqa: E402

SUPPLY_SETTLED = 1e-3   # fraction of the final supply that counts as reached
BAND = 0.10             # reference current within 10 % of its final value
FINAL_WINDOW = 0.1      # last tenth of the record gives the final value
REACHED = 0.90          # a bias current has arrived at 90 % of its final value
STILL = 0.02            # every sample of the last tenth within this fraction of its mean
OUTPUT_BAND = 5e-3      # the output within 5 mV of the input, V


class StartupError(Exception):
    pass


def column(columns, name, path):
    if name not in columns:
        raise StartupError(f"{path}: no column {name} (has {', '.join(columns)})")
    return columns[name]


def supply_settled_at(time, supply):
    final = supply[-1]
    if final <= 0:
        raise StartupError(f"supply ends at {final} V")
    for t, v in zip(time, supply):
        if v >= final * (1 - SUPPLY_SETTLED):
            return t
    raise StartupError("supply never reaches its final value")


def final_value(time, signal, start):
    end = time[-1]
    if end <= start:
        raise StartupError("the record ends before the supply settles")
    window_start = end - FINAL_WINDOW * (end - start)
    window = [value for t, value in zip(time, signal) if t >= window_start]
    return sum(window) / len(window), window


def settle_time(time, signal, start):
    """Time after start until signal stays within BAND of its final value."""
    final, window = final_value(time, signal, start)
    if final <= 0:
        raise StartupError(f"final current {final:.3g} A is not positive")
    if any(abs(value - final) > BAND * final for value in window):
        raise StartupError("the current is still moving in the last tenth of the record")
    settled = start
    points = list(zip(time, signal))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t1 > start and abs(v0 - final) > BAND * final >= abs(v1 - final):
            edge = final + math.copysign(BAND * final, v0 - final)
            settled = max(start, t0 + (t1 - t0) * (edge - v0) / (v1 - v0))
    return settled - start, final


def reach_time(time, signal, start, name):
    """Time after start from which signal stays at or above REACHED of its final value, and the final."""
    final, window = final_value(time, signal, start)
    if final <= 0:
        raise StartupError(f"final {name} {final:.3g} A is not positive")
    if any(abs(value - final) > STILL * final for value in window):
        raise StartupError(f"{name} is still moving in the last tenth of the record")
    reached = crossing_after(time, signal, start, REACHED * final, lambda v: v < REACHED * final)
    if reached is None:
        raise StartupError(f"{name} ends below {REACHED:.0%} of its final value")
    return reached, final


def output_settle_time(time, source, output, start):
    """Time after start from which |source - output| stays within OUTPUT_BAND."""
    error = [abs(a - b) for a, b in zip(source, output)]
    settled = crossing_after(time, error, start, OUTPUT_BAND, lambda e: e > OUTPUT_BAND)
    if settled is None:
        raise StartupError(f"the output ends {error[-1] * 1e3:.3g} mV from the input")
    return settled


def crossing_after(time, signal, start, level, outside):
    """Time after start from which no sample is outside, interpolated at level; None if the last one is."""
    points = [(t, v) for t, v in zip(time, signal) if t >= start]
    beyond = [number for number, (_, v) in enumerate(points) if outside(v)]
    if not beyond:
        return 0.0
    last = beyond[-1]
    if last == len(points) - 1:
        return None
    (t0, v0), (t1, v1) = points[last], points[last + 1]
    return t0 + (t1 - t0) * (level - v0) / (v1 - v0) - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/startup.py")
    parser.add_argument("table", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/startup.txt)")
    parser.add_argument("--time", default="time")
    parser.add_argument("--supply", default="v(vdd)")
    parser.add_argument("--current", default="reference")
    parser.add_argument("--reference-only", action="store_true",
                        help="the table holds the reference alone: print its figures only")
    arguments = parser.parse_args(argv)
    path = arguments.table or Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt"
    try:
        columns = read_table(path)
        time = column(columns, arguments.time, path)
        start = supply_settled_at(time, column(columns, arguments.supply, path))
        reference, final = settle_time(time, column(columns, arguments.current, path), start)
        if arguments.reference_only:
            print(f"reference_final_na = {final * 1e9:.4g}")
            print(f"reference_us = {reference * 1e6:.4g}")
            return 0
        settle = output_settle_time(time, column(columns, "v(in)", path), column(columns, "v(out)", path), start)
        maximum, maximum_final = reach_time(time, column(columns, "i_max", path), start, "I_max")
        minimum, minimum_final = reach_time(time, column(columns, "i_min", path), start, "I_min")
    except (StartupError, WaveformError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"reference_final_na = {final * 1e9:.4g}")
    print(f"reference_us = {reference * 1e6:.4g}")
    print(f"settle_us = {settle * 1e6:.4g}")
    print(f"i_max_final_ua = {maximum_final * 1e6:.4g}")
    print(f"i_min_final_ua = {minimum_final * 1e6:.4g}")
    print(f"i_max_us = {maximum * 1e6:.4g}")
    print(f"i_min_us = {minimum * 1e6:.4g}")
    print(f"bias_us = {max(maximum, minimum) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
