import argparse
import os
import sys
from pathlib import Path

import numpy as np

from walp.benches import SLOPE_FREQUENCIES_KHZ
from walp.waveforms import Parser, WaveformError, find_edges, load, positive, window_mean

COLUMNS = ("time", "v(in)", "v(vdd)", "supply")
PERIOD_TOLERANCE = 1e-3     # period between the first two rising edges against the record's frequency, relative
SETTING_TOLERANCE = 1e-3    # supply and swing alike in every record, V
END_TOLERANCE = 1e-9        # record may end this short of its averaged period, s

# printed beside our figure and never compared with anything
PAPER = "the reference paper reports 0.0438 uW/kHz/pF at 3 V, for comparison only and not a bound"


def record_name(khz):
    return f"slope_{khz:g}khz.txt"


def floor_power(load, vdd, swing, frequency):
    """Ideal C Vdd Vsw f of a square into a capacitor charged from the supply, W."""
    return load * vdd * swing * frequency


def floor_nw(vdd, swing):
    """The ideal floor per pF and kHz, nW/kHz/pF."""
    return floor_power(1e-12, vdd, swing, 1e3) * 1e9


def second_period(columns, frequency):
    """Mean supply power, supply and swing over the period that follows the square's first period."""
    time, source = columns["time"], columns["v(in)"]
    edges = find_edges(time, source)
    rising = [time[first] for first, _, up in edges if up]
    if len(rising) < 2:
        raise WaveformError(f"{len(rising)} rising edge{'s' * (len(rising) != 1)} of the input, need two")
    start = rising[1]
    period = start - rising[0]
    if abs(period * frequency - 1) > PERIOD_TOLERANCE:
        raise WaveformError(f"the rising edges at {rising[0] * 1e6:.6g} us and {start * 1e6:.6g} us are"
                            f" {period * 1e6:.6g} us apart, not a period of {frequency / 1e3:g} kHz")
    stop = start + period
    if time[-1] < stop - END_TOLERANCE:
        raise WaveformError(f"the record ends at {time[-1] * 1e6:.6g} us, before the second period ends at"
                            f" {stop * 1e6:.6g} us")
    stop = min(stop, time[-1])
    if not any(start < time[first] < stop for first, _, up in edges if not up):
        raise WaveformError(f"no falling edge of the input between {start * 1e6:.6g} us and {stop * 1e6:.6g} us")

    inside = (time >= start) & (time <= stop)
    return {
        "power": window_mean(time, columns["v(vdd)"] * columns["supply"], start, stop),
        "vdd": window_mean(time, columns["v(vdd)"], start, stop),
        "swing": source[inside].max() - source[inside].min(),
    }


def least_squares_slope(frequencies, powers):
    """Slope of the straight line through (frequency, power) by least squares."""
    frequencies, powers = np.asarray(frequencies, dtype=float), np.asarray(powers, dtype=float)
    if frequencies.shape != powers.shape:
        raise WaveformError(f"{frequencies.size} frequencies against {powers.size} powers")
    if np.unique(frequencies).size < 2:
        raise WaveformError(f"a slope needs two frequencies or more, got {', '.join(f'{f:g}' for f in frequencies)}")
    spread = frequencies - frequencies.mean()
    return float(np.sum(spread * (powers - powers.mean())) / np.sum(spread ** 2))


def alike(values, what, unit="V"):
    low, high = min(values), max(values)
    if high - low > SETTING_TOLERANCE:
        raise WaveformError(f"the {what} differs between records, {low:.6g} {unit} to {high:.6g} {unit}")
    return sum(values) / len(values)


def figures(folder, frequencies_khz, load_pf):
    if len(set(frequencies_khz)) != len(frequencies_khz):
        raise WaveformError(f"a frequency is given twice in {', '.join(f'{f:g}' for f in frequencies_khz)}")
    if len(frequencies_khz) < 2:
        raise WaveformError("a slope needs two frequencies or more")
    records = {}
    for khz in frequencies_khz:
        path = Path(folder) / record_name(khz)
        columns = load(path, COLUMNS)
        try:
            records[khz] = second_period(columns, khz * 1e3)
        except WaveformError as error:
            raise WaveformError(f"{path}: {error}") from None

    vdd = alike([record["vdd"] for record in records.values()], "supply")
    swing = alike([record["swing"] for record in records.values()], "swing")
    powers_nw = [records[khz]["power"] * 1e9 for khz in frequencies_khz]
    slope = least_squares_slope(frequencies_khz, powers_nw) / load_pf
    floor = floor_nw(vdd, swing)
    values = {f"power_{khz:g}khz_nw": power for khz, power in zip(frequencies_khz, powers_nw)}
    return values | {"slope_nw": slope, "floor_nw": floor, "slope_over_floor": slope / floor}


# command line

def main(argv=None):
    parser = Parser(prog="python3 -m walp.slope")
    parser.add_argument("--load-pf", type=positive, required=True, help="the deck's load capacitor, pF")
    parser.add_argument("--frequencies", type=positive, nargs="+", default=list(SLOPE_FREQUENCIES_KHZ),
                        help="square frequencies in kHz, one record slope_FkHz.txt each")
    parser.add_argument("--folder", help="records' folder (default: $SIGNOFF_DIR)")
    try:
        arguments = parser.parse_args(argv)
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR", ".")
        values = figures(folder, arguments.frequencies, arguments.load_pf)
    except WaveformError as error:
        print(f"slope: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    print(PAPER)
    return 0


if __name__ == "__main__":
    sys.exit(main())
