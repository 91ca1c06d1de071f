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


def settle_time(time, signal, start):
    """Time after start until signal stays within BAND of its final value."""
    end = time[-1]
    if end <= start:
        raise StartupError("the record ends before the supply settles")
    window_start = end - FINAL_WINDOW * (end - start)
    window = [value for t, value in zip(time, signal) if t >= window_start]
    final = sum(window) / len(window)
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/startup.py")
    parser.add_argument("table", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/startup.txt)")
    parser.add_argument("--time", default="time")
    parser.add_argument("--supply", default="v(vdd)")
    parser.add_argument("--current", default="supply")
    arguments = parser.parse_args(argv)
    path = arguments.table or Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.txt"
    try:
        columns = read_table(path)
        time = column(columns, arguments.time, path)
        start = supply_settled_at(time, column(columns, arguments.supply, path))
        settle, final = settle_time(time, column(columns, arguments.current, path), start)
    except (StartupError, WaveformError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"reference_final_na = {final * 1e9:.4g}")
    print(f"reference_us = {settle * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
