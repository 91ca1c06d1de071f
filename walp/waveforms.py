"""Figures of the follower's benches from ngspice waveform tables."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

DEPARTURE = 1e-3        # input away from its initial value, V
COVERAGE = 5e-3         # dc sweep reaches each end of the range within this, V
JUMP = 0.1              # input change that makes an edge, V
FLAT = 1e-6             # input step per sample below which the input is standing, V
GRID = 10e-9            # resampling step of the path median, s
FOLLOWS = 50e-3         # rest: output within this of the input at the end of each hold, V
SETTLED = 50e-6         # offset: the two halves of the window alike within this, V
LEAVES = 0.1            # trip: the switch has left its rail this share of the supply away from it

# An edge still outside the band when its segment ends reads the segment's length, a lower bound on
# its settling time; a switch that never turns on while the load rises reads the ratio at the load's
# peak, a lower bound on ratio_min. Either bound stands only well past the rows' limits (10 us, 0.315),
# so that a short record or a low peak can never pass a row.
SEGMENT_LEAST = 20e-6   # s
PEAK_LEAST = 0.5

COLUMNS = {
    "idle": ("time", "supply"),
    "dc": ("time", "v(in)", "v(out)"),
    "step": ("time", "v(in)", "v(out)", "path", "static", "v(xdut.sw)", "v(vdd)"),
    "sine": ("time", "v(in)", "v(out)"),
    "rest": ("time", "v(in)", "v(out)", "supply", "v(xdut.sw)", "v(vdd)"),
    "offset": ("time", "v(in)", "v(out)"),
    "trip": ("time", "v(fraction)", "source", "sink", "i_min", "path", "v(xdut.sw)", "v(vdd)", "v(in)", "v(out)"),
}


# a ValueError, which walp.blocks.reference_crossings catches around startup.read_table
class WaveformError(ValueError):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None
    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise WaveformError(f"{path}: empty")
    header_number, header = numbered[0]
    names = header.split()
    for name in names:
        if names.count(name) > 1:
            raise WaveformError(f"{path}:{header_number}: column {name} appears twice")
    columns = {name: [] for name in names}
    for number, line in numbered[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        # float() also takes digit groups such as 1_000, which ngspice never writes
        try:
            if any("_" in field for field in fields):
                raise ValueError
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: not a finite number in {line.strip()!r}")
        scale = columns[names[0]]
        if scale and values[0] <= scale[-1]:
            raise WaveformError(f"{path}:{number}: {names[0]} {values[0]:g} does not increase")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns[names[0]]) < 10:
        raise WaveformError(f"{path}: only {len(columns[names[0]])} points")
    return columns


def load(path, names):
    columns = read_table(path)
    missing = [name for name in names if name not in columns]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} (has {', '.join(columns)})")
    return {name: np.array(columns[name]) for name in names}


def departure(signal):
    """Index of the first sample away from the initial value."""
    moved = np.flatnonzero(np.abs(signal - signal[0]) > DEPARTURE)
    if moved.size == 0:
        raise WaveformError(f"the input never moves from {signal[0]:g} V")
    return moved[0]


def crossing(time, signal, index, level):
    """Time the signal passes level between samples index and index + 1."""
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# figures

def idle(columns, window=20e-6):
    time, supply = columns["time"], columns["supply"]
    start = time[-1] - window
    if start < time[0]:
        raise WaveformError(f"the record of {(time[-1] - time[0]) * 1e6:g} us is shorter than the window")
    inside = time > start
    segment_time = np.concatenate([[start], time[inside]])
    segment = np.concatenate([[np.interp(start, time, supply)], supply[inside]])
    mean = np.trapezoid(segment, segment_time) / window
    return {"supply_ua": mean * 1e6}


def dc(columns, low=0.4, high=1.4):
    time, source, output = columns["time"], columns["v(in)"], columns["v(out)"]
    first = departure(source)
    source, output = source[first:], output[first:]
    inside = (source >= low) & (source <= high)
    if not inside.any() or source[inside].min() > low + COVERAGE or source[inside].max() < high - COVERAGE:
        raise WaveformError(f"the input after {time[first] * 1e6:g} us does not cover {low:g} V to {high:g} V")
    error = np.abs(source[inside] - output[inside]).max()
    return {"error_mv": error * 1e3}


def find_edges(time, source):
    """(first sample of the ramp, time at the midpoint, rising) of every edge."""
    steps = np.diff(source)
    direction = np.sign(steps) * (np.abs(steps) > FLAT)
    boundaries = np.flatnonzero(direction[1:] != direction[:-1]) + 1
    starts = np.concatenate([[0], boundaries])
    ends = np.concatenate([boundaries, [len(steps)]])
    edges = []
    for start, end in zip(starts, ends):
        swing = source[end] - source[start]
        if direction[start] == 0 or abs(swing) <= JUMP:
            continue
        middle = (source[start] + source[end]) / 2
        ramp = source[start:end + 1] * np.sign(swing)
        edges.append((start, np.interp(middle * np.sign(swing), ramp, time[start:end + 1]), swing > 0))
    return edges


def settling(time, error, first, last, edge_time, band):
    """(settling time, settled); an unsettled edge gives its segment's length."""
    outside = np.flatnonzero(np.abs(error[first:last + 1]) > band)
    if outside.size == 0:
        return 0.0, True
    index = first + outside[-1]
    if index == last:
        segment = time[last] - edge_time
        if segment < SEGMENT_LEAST:
            raise WaveformError(f"edge at {edge_time * 1e6:.6g} us does not settle within {band * 1e3:g} mV in its"
                                f" {segment * 1e6:.4g} us, too short to bound its settling time")
        return segment, False
    return max(0.0, crossing(time, error, index, math.copysign(band, error[index])) - edge_time), True


def path_median(columns, start):
    time = columns["time"]
    grid = start + GRID * np.arange(int((time[-1] - start) / GRID) + 1)
    switch = np.interp(grid, time, columns["v(xdut.sw)"])
    supply = np.interp(grid, time, columns["v(vdd)"])
    on = switch > supply / 2
    if not on.any():
        return None
    return np.median(np.interp(grid[on], time, columns["path"]))


def window_mean(time, signal, start, stop):
    """Time-weighted mean from start to stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    segment_time = np.concatenate([[start], time[inside], [stop]])
    segment = np.concatenate([[np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]])
    return np.trapezoid(segment, segment_time) / (stop - start)


def mean_after(time, signal, start):
    inside = time > start
    segment_time = np.concatenate([[start], time[inside]])
    segment = np.concatenate([[np.interp(start, time, signal)], signal[inside]])
    if segment_time[-1] <= start:
        raise WaveformError(f"the record ends at {time[-1] * 1e6:.6g} us, before {start * 1e6:.6g} us")
    return np.trapezoid(segment, segment_time) / (segment_time[-1] - start)


def step(columns, band=5e-3):
    time, source, output = columns["time"], columns["v(in)"], columns["v(out)"]
    edges = find_edges(time, source)
    for rising, kind in ((True, "rising"), (False, "falling")):
        if not any(edge[2] == rising for edge in edges):
            raise WaveformError(f"the input has no {kind} edge")

    # each edge up to the ramp of the next
    error = source - output
    rise, fall, unsettled = 0.0, 0.0, 0
    for number, (first, edge_time, rising) in enumerate(edges):
        last = edges[number + 1][0] if number + 1 < len(edges) else len(time) - 1
        settle, settled = settling(time, error, first, last, edge_time, band)
        unsettled += not settled
        if rising:
            rise = max(rise, settle)
        else:
            fall = max(fall, settle)
    figures = {
        "settle_rise_us": rise * 1e6,
        "settle_fall_us": fall * 1e6,
        "settle_us": max(rise, fall) * 1e6,
        "unsettled_edges": unsettled,
    }

    # no tail_ratio without the path, so that the tail_limit row has no value and fails
    path_on = path_median(columns, edges[0][1])
    if path_on is None:
        print(f"waveforms: the adaptive path is never on after the first edge at {edges[0][1] * 1e6:.6g} us,"
              " so tail_ratio is not printed", file=sys.stderr)
        return figures
    static = mean_after(time, columns["static"], edges[0][1])
    if static <= 0:
        raise WaveformError(f"the static I_max {static * 1e6:.4g} uA is not positive")
    figures.update({"path_on_ua": path_on * 1e6, "static_ua": static * 1e6, "tail_ratio": path_on / static})
    return figures


def sine(columns, periods=2.0, frequency=10e3):
    time, source, output = columns["time"], columns["v(in)"], columns["v(out)"]
    first = departure(source)
    begin = crossing(time, source, first - 1, source[0] + math.copysign(DEPARTURE, source[first] - source[0]))
    start = begin + periods / frequency
    if time[-1] - start < 1 / frequency:
        raise WaveformError(
            f"the record ends {(time[-1] - begin) * 1e6:.6g} us after the sine starts at {begin * 1e6:.6g} us,"
            f" short of {periods:g} periods and one more to measure"
        )
    measured = time >= start
    error = np.abs(source[measured] - output[measured]).max()
    return {"error_mv": error * 1e3}


def rest(columns, window=20e-6, after=50e-6):
    """Supply current over the last window before each next edge, and the switch's turn-ons from after on."""
    time, source = columns["time"], columns["v(in)"]
    edges = find_edges(time, source)
    if not edges:
        raise WaveformError("the input has no edge")
    on = columns["v(xdut.sw)"] > columns["v(vdd)"] / 2
    supply, turn_ons = [], 0
    for number, (first, edge_time, _) in enumerate(edges):
        last = edges[number + 1][0] if number + 1 < len(edges) else len(time) - 1
        end = time[last]
        if end - edge_time < max(window, after):
            raise WaveformError(f"the edge at {edge_time * 1e6:.6g} us is followed by only"
                                f" {(end - edge_time) * 1e6:.6g} us, short of {max(window, after) * 1e6:g} us")
        # a rise between the last sample before edge + after and the first one past it counts
        rises = np.flatnonzero(on[1:] & ~on[:-1]) + 1
        turn_ons += int(np.count_nonzero((time[rises] >= edge_time + after) & (time[rises] <= end)))
        difference = window_mean(time, columns["v(out)"] - source, end - window, end)
        if abs(difference) > FOLLOWS:
            raise WaveformError(f"the output sits {difference * 1e3:.4g} mV from the input before"
                                f" {end * 1e6:.6g} us, so the follower does not follow")
        supply.append(window_mean(time, columns["supply"], end - window, end))
    return {"supply_ua": max(supply) * 1e6, "turn_ons": turn_ons}


def offset(columns, window=20e-6):
    """Mean of out - in over the last window of a DC run."""
    time, source = columns["time"], columns["v(in)"]
    stop = time[-1]
    start = stop - window
    if start < time[0]:
        raise WaveformError(f"the record of {(stop - time[0]) * 1e6:g} us is shorter than the window")
    inside = time >= start
    if np.ptp(source[inside]) > DEPARTURE:
        raise WaveformError(f"the input moves by {np.ptp(source[inside]) * 1e3:.4g} mV over the last"
                            f" {window * 1e6:g} us, so it is not held")
    difference = columns["v(out)"] - source
    middle = start + window / 2
    halves = window_mean(time, difference, start, middle), window_mean(time, difference, middle, stop)
    if abs(halves[1] - halves[0]) > SETTLED:
        raise WaveformError(f"out - in moves from {halves[0] * 1e3:.4g} mV to {halves[1] * 1e3:.4g} mV over the last"
                            f" {window * 1e6:g} us, so it has not settled")
    return {"offset_mv": window_mean(time, difference, start, stop) * 1e3}


def leaves_rail(time, switch, supply, change, rising):
    """Time before the state change at index change at which the switch last left its rail."""
    level = supply * (LEAVES if rising else 1 - LEAVES)
    away = switch > level if rising else switch < level
    before = np.flatnonzero(~away[:change + 1])
    if before.size == 0:
        raise WaveformError(f"the switch is off its rail from the start of the record to {time[change] * 1e6:.6g} us")
    index = before[-1]
    if index == change:
        raise WaveformError(f"the switch changes state at {time[change] * 1e6:.6g} us without leaving its rail")
    return crossing(time, switch - level, index, 0.0)


def trip_point(columns, change, rising):
    """|i_out| over the tail current, the tail current and |in - out| as the switch leaves its rail."""
    time = columns["time"]
    return ratio_at(columns, leaves_rail(time, columns["v(xdut.sw)"], columns["v(vdd)"], change, rising))


def ratio_at(columns, moment):
    time = columns["time"]
    at = {name: np.interp(moment, time, columns[name]) for name in ("source", "sink", "i_min", "path", "v(in)", "v(out)")}
    tail = at["i_min"] + at["path"]
    if tail <= 0:
        raise WaveformError(f"the tail current {tail * 1e9:.4g} nA at {moment * 1e6:.6g} us is not positive")
    return abs(at["source"] - at["sink"]) / tail, tail, abs(at["v(in)"] - at["v(out)"])


def trip(columns):
    """Switching ratio at the first turn-on while the load rises and at the first turn-off once it falls."""
    time, fraction = columns["time"], columns["v(fraction)"]
    moved = np.flatnonzero(fraction > DEPARTURE)
    if moved.size == 0:
        raise WaveformError("the load fraction never rises")
    start = moved[0]
    peak = int(np.argmax(fraction))
    if fraction[-1] > fraction[peak] / 2:
        raise WaveformError(f"the load fraction falls only from {fraction[peak]:.4g} to {fraction[-1]:.4g}")

    on = columns["v(xdut.sw)"] > columns["v(vdd)"] / 2
    if on[start]:
        raise WaveformError(f"the switch is on when the load starts at {time[start] * 1e6:.6g} us")
    rises = np.flatnonzero(on[1:] & ~on[:-1]) + 1
    rises = rises[(rises > start) & (rises <= peak)]
    if rises.size == 0:
        return untripped(columns, peak)
    if not on[peak]:
        raise WaveformError(f"the switch is off when the load starts to fall at {time[peak] * 1e6:.6g} us")
    falls = np.flatnonzero(~on[1:] & on[:-1]) + 1
    falls = falls[falls > peak]
    if falls.size == 0:
        raise WaveformError("the switch never turns off while the load falls")

    # the first change of each counts; later ones follow from the load jumping with the tail
    ratio_min, tail_min, error_min = trip_point(columns, rises[0], rising=True)
    ratio_max, tail_max, error_max = trip_point(columns, falls[0], rising=False)
    return {
        "ratio_min": ratio_min,
        "ratio_max": ratio_max,
        "tail_min_na": tail_min * 1e9,
        "tail_max_ua": tail_max * 1e6,
        "error_min_mv": error_min * 1e3,
        "error_max_mv": error_max * 1e3,
        "turned_on": 1,
    }


def untripped(columns, peak):
    """ratio_min's lower bound at the load's peak; no ratio_max, so that its row has no value and fails."""
    time = columns["time"]
    ratio, tail, error = ratio_at(columns, time[peak])
    if ratio < PEAK_LEAST:
        raise WaveformError(f"the switch never turns on while the load rises, and the ratio at the peak,"
                            f" {ratio:.4g}, is too low to bound ratio_min")
    print(f"waveforms: the switch never turns on while the load rises to a ratio of {ratio:.4g} at"
          f" {time[peak] * 1e6:.6g} us; ratio_min reads that bound, and ratio_max is not printed", file=sys.stderr)
    return {"ratio_min": ratio, "tail_min_na": tail * 1e9, "error_min_mv": error * 1e3, "turned_on": 0}


# command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise WaveformError(message)


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


def positive(text):
    value = number(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not positive")
    return value


def figures(arguments):
    path = arguments.table or Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{arguments.bench}.txt"
    columns = load(path, COLUMNS[arguments.bench])
    if arguments.bench == "idle":
        return idle(columns, arguments.window)
    if arguments.bench == "dc":
        if arguments.low >= arguments.high:
            raise WaveformError(f"--low {arguments.low:g} is not below --high {arguments.high:g}")
        return dc(columns, arguments.low, arguments.high)
    if arguments.bench == "step":
        return step(columns, arguments.band)
    if arguments.bench == "rest":
        return rest(columns, arguments.window, arguments.after)
    if arguments.bench == "offset":
        return offset(columns, arguments.window)
    if arguments.bench == "trip":
        return trip(columns)
    if arguments.periods < 0:
        raise WaveformError(f"--periods {arguments.periods:g} is negative")
    return sine(columns, arguments.periods, arguments.frequency)


def main(argv=None):
    parser = Parser(prog="python3 -m walp.waveforms")
    parser.add_argument("bench", choices=sorted(COLUMNS))
    parser.add_argument("table", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/BENCH.txt)")
    parser.add_argument("--window", type=positive, default=20e-6,
                        help="idle and offset: averaged end of the record; rest: averaged end of each edge's record, s")
    parser.add_argument("--low", type=number, default=0.4, help="dc: lowest input counted, V")
    parser.add_argument("--high", type=number, default=1.4, help="dc: highest input counted, V")
    parser.add_argument("--band", type=positive, default=5e-3, help="step: settling band, V")
    parser.add_argument("--after", type=positive, default=50e-6,
                        help="rest: time after each edge from which the switch's turn-ons count, s")
    parser.add_argument("--periods", type=number, default=2.0, help="sine: periods skipped, from the sine's start")
    parser.add_argument("--frequency", type=positive, default=10e3, help="sine: frequency, Hz")
    try:
        values = figures(parser.parse_args(argv))
    except WaveformError as error:
        print(f"waveforms: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
