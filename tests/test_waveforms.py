import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from walp import waveforms

ROOT = Path(__file__).resolve().parent.parent

LOW, HIGH = 0.6, 1.1
RAMP = 10e-9
VDD = 1.8


def write_table(path, columns):
    rows = [" ".join(columns)]
    for values in zip(*columns.values()):
        rows.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def run(*arguments, signoff_dir=None):
    environment = dict(os.environ)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    result = subprocess.run(
        [sys.executable, "-m", "walp.waveforms", *map(str, arguments)],
        cwd=ROOT, env=environment, capture_output=True, text=True, check=False,
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


# step bench

def square(edges, end, spacing=20e-9):
    """Time grid and input with a RAMP-long edge starting at each of edges, low first."""
    ramps = np.concatenate([edge + np.linspace(0, RAMP, 5) for edge in edges])
    # rounded to 1 ps, or grid and ramp points a rounding apart print as the same time
    time = np.union1d(np.round(np.arange(0, end, spacing), 12), np.round(ramps, 12))
    corners, levels = [0.0], [LOW]
    for number, edge in enumerate(edges):
        corners += [edge, edge + RAMP]
        levels += [levels[-1], HIGH if number % 2 == 0 else LOW]
    return time, np.interp(time, corners, levels)


def first_order(time, edges, taus):
    """Output of a first-order follower, time constant taus[0] rising and taus[1] falling."""
    output = np.full_like(time, LOW)
    previous = LOW
    for number, edge in enumerate(edges):
        middle = edge + RAMP / 2
        target = HIGH if number % 2 == 0 else LOW
        after = time >= middle
        output[after] = target - (target - previous) * np.exp(-(time[after] - middle) / taus[number % 2])
        previous = target
    return output


def step_columns(taus=(1e-6, 0.5e-6), edges=(5e-6, 25e-6, 45e-6, 65e-6), end=80e-6):
    time, source = square(edges, end)
    return {
        "time": time,
        "v(in)": source,
        "v(out)": first_order(time, edges, taus),
        "path": np.full_like(time, 2e-6),
        "static": np.full_like(time, 1.6e-6),
        "v(xdut.sw)": np.full_like(time, VDD),
        "v(vdd)": np.full_like(time, VDD),
    }


def test_exponential_settling_against_hand_value(tmp_path):
    # 0.5 V step, tau e^(-t / tau) = 5 mV at t = tau ln 100
    result, figures = run("step", write_table(tmp_path / "step.txt", step_columns()))
    assert result.returncode == 0, result.stderr
    assert figures["settle_rise_us"] == pytest.approx(1.0 * math.log(100), rel=1e-3)
    assert figures["settle_fall_us"] == pytest.approx(0.5 * math.log(100), rel=1e-3)
    assert figures["settle_us"] == figures["settle_rise_us"]
    assert figures["path_on_ua"] == pytest.approx(2.0)


def test_worse_falling_edge_is_picked():
    figures = waveforms.step(step_columns(taus=(0.3e-6, 0.8e-6)))
    assert figures["settle_fall_us"] == pytest.approx(0.8 * math.log(100), rel=1e-3)
    assert figures["settle_rise_us"] == pytest.approx(0.3 * math.log(100), rel=1e-3)
    assert figures["settle_us"] == figures["settle_fall_us"]


def test_wider_band_settles_sooner():
    figures = waveforms.step(step_columns(), band=50e-3)
    assert figures["settle_rise_us"] == pytest.approx(1.0 * math.log(10), rel=1e-3)


def test_output_on_the_input_settles_in_zero():
    columns = step_columns()
    columns["v(out)"] = columns["v(in)"].copy()
    assert waveforms.step(columns)["settle_us"] == 0


@pytest.mark.parametrize("offset, settles", [(4.9e-3, True), (5.1e-3, False)])
@pytest.mark.parametrize("where", ["end", "next edge"])
def test_error_just_outside_the_band_reads_the_segment(offset, settles, where):
    # segments of 40 us; the second edge's ramp starts at 45 us, the record ends at 90 us
    columns = step_columns(edges=(5e-6, 45e-6), end=90e-6)
    index = -1 if where == "end" else np.flatnonzero(columns["time"] == 45e-6)[0]
    columns["v(out)"][index] = columns["v(in)"][index] - offset
    figures = waveforms.step(columns)
    if settles:
        assert figures["settle_us"] == pytest.approx(math.log(100), rel=1e-3)
        assert figures["unsettled_edges"] == 0
    else:
        segment = columns["time"][index] - (45e-6 if where == "end" else 5e-6) - RAMP / 2
        assert figures["settle_us"] == pytest.approx(segment * 1e6, rel=1e-6)
        assert figures["settle_us"] > 39
        assert figures["unsettled_edges"] == 1


@pytest.mark.parametrize("end, bounded", [(35.05e-6, True), (34.99e-6, False)])
def test_unsettled_edge_in_a_short_segment_fails(end, bounded):
    # the second edge's midpoint is at 15.005 us; its segment is 20 us only if the record (sampled every 20 ns) reaches 35.005 us
    columns = step_columns(edges=(1e-6, 15e-6), end=end)
    columns["v(out)"][-1] = columns["v(in)"][-1] - 0.1
    if bounded:
        assert waveforms.step(columns)["settle_us"] >= 20
    else:
        with pytest.raises(waveforms.WaveformError, match="too short to bound"):
            waveforms.step(columns)


@pytest.mark.parametrize("late, other", [("rise", "fall"), ("fall", "rise")])
def test_unsettled_edge_of_either_sense_sets_its_side(late, other):
    columns = step_columns(edges=(5e-6, 45e-6), end=90e-6)
    # 20 mV off from 1 us after the edge to the last sample of its segment
    time = columns["time"]
    inside = (time > 6e-6) & (time < 45.001e-6) if late == "rise" else time > 46e-6
    columns["v(out)"][inside] = columns["v(in)"][inside] - 0.02
    figures = waveforms.step(columns)
    assert figures[f"settle_{late}_us"] > 39
    assert figures[f"settle_{other}_us"] < 5
    assert figures["settle_us"] == figures[f"settle_{late}_us"]
    assert figures["unsettled_edges"] == 1


def test_no_falling_edge_fails(tmp_path):
    result, figures = run("step", write_table(tmp_path / "step.txt", step_columns(edges=(5e-6,), end=20e-6)))
    assert result.returncode == 1
    assert figures == {}
    assert "no falling edge" in result.stderr


@pytest.mark.parametrize("switch_on, median", [(0.0, 1.0), (12e-6, 3.0)])
def test_path_median_is_weighted_by_time(switch_on, median):
    # path at 1 uA on a 1 us grid until 15 us, then at 3 uA on a 10 ns grid: most samples read 3 uA
    edges = (1e-6, 10e-6)
    coarse, source = square(edges, 15.001e-6, spacing=1e-6)
    dense = np.arange(15.01e-6, 20e-6, 10e-9)
    time = np.concatenate([np.union1d(coarse, [11.99e-6]), dense])
    source = np.interp(time, coarse, source)
    columns = {
        "time": time,
        "v(in)": source,
        "v(out)": source,
        "path": np.where(time < 15.005e-6, 1e-6, 3e-6),
        "static": np.full_like(time, 1e-6),
        "v(xdut.sw)": np.where(time >= switch_on, VDD, 0.0),
        "v(vdd)": np.full_like(time, VDD),
    }
    assert np.median(columns["path"][time > edges[0]]) == 3e-6
    assert waveforms.step(columns)["path_on_ua"] == pytest.approx(median, rel=1e-3)


def test_switch_never_on_prints_settling_without_tail_ratio(tmp_path):
    columns = step_columns()
    columns["v(xdut.sw)"] = np.full_like(columns["time"], 0.1)
    result, figures = run("step", write_table(tmp_path / "step.txt", columns))
    assert result.returncode == 0, result.stderr
    assert figures["settle_us"] == pytest.approx(1.0 * math.log(100), rel=1e-3)
    assert "tail_ratio" not in figures and "path_on_ua" not in figures
    assert "never on" in result.stderr


def test_static_mean_is_weighted_by_time_from_the_first_edge(tmp_path):
    # 9 uA until the first edge, 1 uA to 20 us on a 1 us grid, then 3 uA to 30 us on a 10 ns grid
    edges = (1e-6, 10e-6)
    coarse, source = square(edges, 20.0001e-6, spacing=1e-6)
    dense = np.linspace(20.001e-6, 30e-6, 1000)
    time = np.concatenate([coarse, dense])
    source = np.concatenate([source, np.full_like(dense, LOW)])
    columns = {
        "time": time,
        "v(in)": source,
        "v(out)": source,
        "path": np.full_like(time, 2e-6),
        "static": np.where(time < edges[0] + RAMP / 4, 9e-6, np.where(time <= 20e-6, 1e-6, 3e-6)),
        "v(xdut.sw)": np.full_like(time, VDD),
        "v(vdd)": np.full_like(time, VDD),
    }
    static = (1.0 * (20 - 1.005) + 3.0 * (30 - 20)) / (30 - 1.005)
    result, figures = run("step", write_table(tmp_path / "step.txt", columns))
    assert result.returncode == 0, result.stderr
    assert figures["static_ua"] == pytest.approx(static, rel=1e-3)
    assert figures["tail_ratio"] == pytest.approx(2.0 / static, rel=1e-3)


@pytest.mark.parametrize("static", [0.0, -0.5e-6])
def test_static_not_positive_fails(static):
    columns = step_columns()
    columns["static"] = np.full_like(columns["time"], static)
    with pytest.raises(waveforms.WaveformError, match="not positive"):
        waveforms.step(columns)


def test_missing_static_column_fails(tmp_path):
    columns = step_columns()
    del columns["static"]
    result, figures = run("step", write_table(tmp_path / "step.txt", columns))
    assert result.returncode == 1
    assert figures == {}
    assert "no column static" in result.stderr


# rest bench

REST_EDGES = (10e-6, 110e-6, 210e-6)
REST_LEVELS = (0.65, 0.9, 1.15, 0.9)
QUIET = 1e-6
DECAY = 20e-6


def rest_columns(extras=(10e-6, 10e-6, 10e-6), pulses=(), tau=1e-6, end=310e-6, spacing=20e-9):
    """Input held 100 us at each level, supply QUIET + extras[n] e^(-t / DECAY) after edge n, switch on over pulses."""
    ramps = np.concatenate([edge + np.linspace(0, RAMP, 5) for edge in REST_EDGES])
    time = np.union1d(np.round(np.arange(0, end + spacing / 2, spacing), 12), np.round(ramps, 12))
    corners, levels = [0.0], [REST_LEVELS[0]]
    for edge, level in zip(REST_EDGES, REST_LEVELS[1:]):
        corners += [edge, edge + RAMP]
        levels += [levels[-1], level]
    source = np.interp(time, corners, levels)

    # output and supply from each edge's midpoint, so the sample at the next ramp's start is still this edge's
    output = np.full_like(time, REST_LEVELS[0])
    supply = np.full_like(time, QUIET)
    for edge, before, after, extra in zip(REST_EDGES, REST_LEVELS, REST_LEVELS[1:], extras):
        middle = edge + RAMP / 2
        later = time >= middle
        output[later] = after - (after - before) * np.exp(-(time[later] - middle) / tau)
        supply[later] = QUIET + extra * np.exp(-(time[later] - edge) / DECAY)
    switch = np.zeros_like(time)
    for start, stop in pulses:
        switch[(time >= start) & (time < stop)] = VDD
    return {
        "time": time,
        "v(in)": source,
        "v(out)": output,
        "supply": supply,
        "v(xdut.sw)": switch,
        "v(vdd)": np.full_like(time, VDD),
    }


def window_mean(extra):
    """Mean of QUIET + extra e^(-t / DECAY) from 80 us to 100 us after the edge."""
    return QUIET + extra * DECAY / 20e-6 * (math.exp(-80e-6 / DECAY) - math.exp(-100e-6 / DECAY))


def test_rest_supply_against_hand_value(tmp_path):
    write_table(tmp_path / "rest.txt", rest_columns())
    result, figures = run("rest", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["supply_ua"] == pytest.approx(window_mean(10e-6) * 1e6, rel=1e-3)
    assert figures["turn_ons"] == 0


@pytest.mark.parametrize("extras", [(30e-6, 10e-6, 10e-6), (10e-6, 30e-6, 10e-6), (10e-6, 10e-6, 30e-6)])
def test_rest_picks_the_highest_supply(extras):
    figures = waveforms.rest(rest_columns(extras=extras))
    assert figures["supply_ua"] == pytest.approx(window_mean(30e-6) * 1e6, rel=1e-3)


@pytest.mark.parametrize(
    "pulses, turn_ons",
    [
        ([(5e-6, 6e-6)], 0),
        ([(59.9e-6, 61e-6)], 0),
        ([(60.1e-6, 61e-6)], 1),
        ([(105e-6, 115e-6)], 1),
        ([(110.004e-6, 111e-6)], 0),
        ([(30e-6, 31e-6), (61e-6, 62e-6), (100e-6, 101e-6), (170e-6, 171e-6), (290e-6, 291e-6)], 4),
    ],
    ids=["before the first edge", "49.9 us after", "50.1 us after", "on across the next edge",
         "during the next edge", "several edges"],
)
def test_rest_counts_turn_ons_from_after_to_the_next_edge(pulses, turn_ons):
    # the first edge is at 10 us, so its turn-ons count from 60 us to the next ramp at 110 us
    assert waveforms.rest(rest_columns(pulses=pulses))["turn_ons"] == turn_ons


@pytest.mark.parametrize(
    "start, turn_ons",
    [
        (59.5e-6, 0),
        (60.5e-6, 1),
    ],
)
def test_rest_turn_on_between_the_samples_around_after(start, turn_ons):
    # 1 us samples: the switch crosses mid-supply at start, between 59 and 60 us or between 60 and 61 us
    columns = rest_columns(pulses=[(start, 62e-6)], spacing=1e-6)
    assert waveforms.rest(columns)["turn_ons"] == turn_ons


@pytest.mark.parametrize("after, turn_ons", [(None, 0), (35e-6, 0), (25e-6, 1)])
def test_rest_after_option_moves_the_count(tmp_path, after, turn_ons):
    # one turn-on 30 us after the first edge
    path = write_table(tmp_path / "rest.txt", rest_columns(pulses=[(40e-6, 41e-6)]))
    options = () if after is None else ("--after", after)
    result, figures = run("rest", path, *options)
    assert result.returncode == 0, result.stderr
    assert figures["turn_ons"] == turn_ons


@pytest.mark.parametrize(
    "window, after, end, reason",
    [
        (20e-6, 99.99e-6, 310e-6, None),
        (20e-6, 100e-6, 310e-6, "edge at 10.005 us is followed by only 99.995 us, short of 100 us"),
        (99.99e-6, 50e-6, 310e-6, None),
        (100e-6, 50e-6, 310e-6, "edge at 10.005 us is followed by only 99.995 us, short of 100 us"),
        (20e-6, 50e-6, 260.02e-6, None),
        (20e-6, 50e-6, 260e-6, "edge at 210.005 us is followed by only 49.995 us, short of 50 us"),
    ],
)
def test_rest_hold_shorter_than_window_or_after_fails(window, after, end, reason):
    # each hold runs from its edge's midpoint, 5 ns into the ramp; the last one ends with the record
    columns = rest_columns(end=end)
    if reason is None:
        assert math.isfinite(waveforms.rest(columns, window=window, after=after)["supply_ua"])
    else:
        with pytest.raises(waveforms.WaveformError, match=reason):
            waveforms.rest(columns, window=window, after=after)


@pytest.mark.parametrize("offset, follows", [(49e-3, True), (-49e-3, True), (51e-3, False), (-51e-3, False)])
@pytest.mark.parametrize("hold", [0, 2], ids=["first hold", "last hold"])
def test_rest_output_away_from_the_input_does_not_follow(offset, follows, hold):
    columns = rest_columns()
    time = columns["time"]
    end = REST_EDGES[hold + 1] if hold + 1 < len(REST_EDGES) else time[-1]
    # whole window, up to and with the next ramp's first sample
    columns["v(out)"][(time > end - 21e-6) & (time < end + 1e-9)] += offset
    if follows:
        assert waveforms.rest(columns)["supply_ua"] == pytest.approx(window_mean(10e-6) * 1e6, rel=1e-3)
    else:
        with pytest.raises(waveforms.WaveformError, match=f"sits {offset * 1e3:g} mV .* does not follow"):
            waveforms.rest(columns)


@pytest.mark.parametrize("offset", [10e-3, -10e-3])
def test_rest_output_offset_of_10_mv_is_fine(offset):
    pulses = [(61e-6, 62e-6), (170e-6, 171e-6)]
    columns = rest_columns(pulses=pulses)
    columns["v(out)"] += offset
    figures = waveforms.rest(columns)
    assert figures == waveforms.rest(rest_columns(pulses=pulses))
    assert figures["turn_ons"] == 2


def test_rest_window_shorter_than_a_sample_step():
    # 1 us samples, supply from QUIET at 109 us to QUIET + 10 uA at 110 us: QUIET + 8 uA over 109.6 us to 110 us
    columns = rest_columns(extras=(0.0, 0.0, 0.0), spacing=1e-6)
    columns["supply"][np.argmin(np.abs(columns["time"] - REST_EDGES[1]))] += 10e-6
    supply = waveforms.rest(columns, window=0.4e-6)["supply_ua"]
    assert math.isfinite(supply)
    assert supply == pytest.approx((QUIET + 8e-6) * 1e6, rel=1e-6)


def test_rest_without_an_edge_fails():
    columns = rest_columns()
    columns["v(in)"] = np.full_like(columns["time"], 0.9)
    columns["v(out)"] = columns["v(in)"].copy()
    with pytest.raises(waveforms.WaveformError, match="no edge"):
        waveforms.rest(columns)


@pytest.mark.parametrize("name", ["supply", "v(xdut.sw)"])
def test_rest_missing_column_fails(tmp_path, name):
    columns = rest_columns()
    del columns[name]
    result, figures = run("rest", write_table(tmp_path / "rest.txt", columns))
    assert result.returncode == 1
    assert figures == {}
    assert f"no column {name}" in result.stderr


# offset bench

def offset_columns(offset, end=120e-6, spacing=50e-9):
    """Input held at 0.9 V, output starting at 0 and settling to 0.9 V + offset with a 5 us time constant."""
    time = np.round(np.arange(0, end + spacing / 2, spacing), 12)
    source = np.full_like(time, 0.9)
    return {"time": time, "v(in)": source, "v(out)": (0.9 + offset) * (1 - np.exp(-time / 5e-6))}


@pytest.mark.parametrize("offset", [3e-3, -3e-3, 0.25e-3, -7.5e-3])
def test_offset_is_out_minus_in(tmp_path, offset):
    write_table(tmp_path / "offset.txt", offset_columns(offset))
    result, figures = run("offset", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, rel=1e-3)


def test_offset_input_above_the_output_is_negative():
    columns = offset_columns(0.0)
    columns["v(in)"] = columns["v(in)"] + 2e-3
    assert waveforms.offset(columns)["offset_mv"] == pytest.approx(-2.0, rel=1e-3)


def test_offset_is_the_mean_of_the_last_window_only():
    # 10 mV until 100 us, then 2 mV on a ten times finer grid: the last 20 us read 2 mV
    coarse = np.round(np.arange(0, 100e-6, 1e-6), 12)
    fine = np.round(np.arange(100e-6, 120e-6 + 5e-9, 0.1e-6), 12)
    time = np.concatenate([coarse, fine])
    columns = {"time": time, "v(in)": np.full_like(time, 0.9), "v(out)": np.where(time < 99.5e-6, 0.91, 0.902)}
    assert waveforms.offset(columns)["offset_mv"] == pytest.approx(2.0, rel=1e-3)
    with pytest.raises(waveforms.WaveformError, match="moves from 9.8 mV to 2 mV .* has not settled"):
        waveforms.offset(columns, window=40e-6)


@pytest.mark.parametrize("drift, settled", [(45e-6, True), (55e-6, False)])
def test_offset_still_moving_fails(drift, settled):
    # out - in ramps by twice drift over the last 20 us, so the halves' means differ by drift
    columns = offset_columns(1e-3)
    time = columns["time"]
    columns["v(out)"] = columns["v(out)"] + np.clip((time - 100e-6) / 20e-6, 0, 1) * 2 * drift
    if settled:
        assert waveforms.offset(columns)["offset_mv"] == pytest.approx(1.0 + drift * 1e3, rel=1e-3)
    else:
        with pytest.raises(waveforms.WaveformError, match="has not settled"):
            waveforms.offset(columns)


@pytest.mark.parametrize("step, held", [(0.9e-3, True), (1.1e-3, False)])
def test_offset_input_that_moves_fails(step, held):
    columns = offset_columns(0.0)
    moved = columns["time"] > 110e-6
    columns["v(in)"][moved] += step
    columns["v(out)"][moved] += step
    if held:
        assert waveforms.offset(columns)["offset_mv"] == pytest.approx(0.0, abs=1e-3)
    else:
        with pytest.raises(waveforms.WaveformError, match="not held"):
            waveforms.offset(columns)


def test_offset_record_shorter_than_the_window_fails():
    with pytest.raises(waveforms.WaveformError, match="shorter than the window"):
        waveforms.offset(offset_columns(0.0, end=15e-6))


def test_offset_missing_table_fails(tmp_path):
    result, figures = run("offset", signoff_dir=tmp_path)
    assert result.returncode == 1
    assert figures == {}
    assert "offset.txt" in result.stderr


@pytest.mark.parametrize("garble", ["word", "missing column", "empty"])
def test_offset_garbled_table_fails(tmp_path, garble):
    path = write_table(tmp_path / "offset.txt", offset_columns(1e-3))
    lines = path.read_text().splitlines()
    if garble == "word":
        lines[-5] = lines[-5].replace(lines[-5].split()[2], "v(out)")
    elif garble == "missing column":
        lines = [" ".join(line.split()[:2]) for line in lines]
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    result, figures = run("offset", signoff_dir=tmp_path)
    assert result.returncode == 1
    assert figures == {}
    assert result.stderr.startswith("waveforms: ")


def test_offset_deck_is_a_short_dc_run_from_the_supply_ramp():
    text = (ROOT / "benches" / "offset.sp").read_text()
    assert re.search(r"^Vdd vdd 0 pwl\(0 0 10u \{vdd\}\)$", text, re.M)
    assert re.search(r"^Vin in 0 0\.9$", text, re.M)
    assert re.search(r"^Xdut in out out vdd 0 walp_follower$", text, re.M)
    assert re.search(r"^tran 0\.1u 120u 0 50n$", text, re.M)
    assert re.search(r"^wrdata offset\.txt v\(in\) v\(out\)$", text, re.M)
    assert ".ic" not in text.lower()
# trip bench

TRIP_MIN = 250e-9       # tail current at the minimum bias
TRIP_PATH = 6e-6        # adaptive path while on
SWITCH_RAMP = 0.2e-6    # the switch's edge, rail to rail
ACTS = 0.1e-6           # the path follows the switch this long after the edge starts


def trip_columns(ons=(30e-6,), offs=(150e-6,), output=None, sign=1, spacing=0.05e-6, ramp=SWITCH_RAMP):
    """Load fraction up from 10 us to 100 us and down to 190 us, the switch rising at each of ons and
    falling at each of offs over ramp; output(time) is the OTA's output current, 1 nA/us from 10 us
    unless given."""
    edges = np.concatenate([[]] + [edge + np.linspace(0, ramp, 5) for edge in (*ons, *offs)])
    time = np.union1d(np.round(np.arange(0, 200e-6, spacing), 12), np.round(edges, 12))
    fraction = np.interp(time, [0, 10e-6, 100e-6, 190e-6], [0, 0, 0.8, 0.05])
    switch = np.zeros_like(time)
    for edge in sorted([(edge, 1) for edge in ons] + [(edge, 0) for edge in offs]):
        start, level = edge
        share = np.clip((time - start) / ramp, 0, 1)
        switch = np.where(time >= start, VDD * (share if level else 1 - share), switch)
    on = np.zeros_like(time, dtype=bool)
    for start, level in sorted([(edge + ACTS, 1) for edge in ons] + [(edge + ACTS, 0) for edge in offs]):
        on = np.where(time >= start, bool(level), on)
    current = output(time) if output else np.clip(time - 10e-6, 0, None) * 1e-3
    return {
        "time": time,
        "v(fraction)": fraction,
        "source": 100e-9 + sign * current,
        "sink": np.full_like(time, 100e-9),
        "i_min": np.full_like(time, TRIP_MIN),
        "path": np.where(on, TRIP_PATH, 0.0),
        "v(xdut.sw)": switch,
        "v(vdd)": np.full_like(time, VDD),
        "v(in)": np.full_like(time, 0.9),
        "v(out)": 0.9 - 20e-3 * np.where(on, 0.5, 1.0),
    }


@pytest.mark.parametrize("sign", [1, -1])
def test_trip_ratios_against_hand_values(tmp_path, sign):
    # the switch leaves vss at 30.02 us and vdd at 150.02 us, 10 % of its 0.2 us edge, before the path moves
    write_table(tmp_path / "trip.txt", trip_columns(sign=sign))
    result, figures = run("trip", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ratio_min"] == pytest.approx(20.02e-9 / TRIP_MIN, rel=1e-3)
    assert figures["ratio_max"] == pytest.approx(140.02e-9 / (TRIP_MIN + TRIP_PATH), rel=1e-3)
    assert figures["tail_min_na"] == pytest.approx(250, rel=1e-3)
    assert figures["tail_max_ua"] == pytest.approx(6.25, rel=1e-3)
    assert figures["error_min_mv"] == pytest.approx(20, rel=1e-3)
    assert figures["error_max_mv"] == pytest.approx(10, rel=1e-3)


def step_current(first, second, at):
    return lambda time: np.where(time < at, first, second)


@pytest.mark.parametrize("first, second", [(60e-9, 40e-9), (40e-9, 60e-9)])
def test_trip_first_turn_on_counts(first, second):
    # on at 30 us, off at 31 us, on again at 40 us while the load still rises
    columns = trip_columns(ons=(30e-6, 40e-6), offs=(31e-6, 150e-6), output=step_current(first, second, 35e-6))
    assert waveforms.trip(columns)["ratio_min"] == pytest.approx(first / TRIP_MIN, rel=1e-6)


@pytest.mark.parametrize("first, second", [(1.5e-6, 1e-6), (1e-6, 1.5e-6)])
def test_trip_first_turn_off_after_the_peak_counts(first, second):
    # off at 120 us, on at 121 us, off again at 150 us while the load falls
    columns = trip_columns(ons=(30e-6, 121e-6), offs=(120e-6, 150e-6), output=step_current(first, second, 130e-6))
    assert waveforms.trip(columns)["ratio_max"] == pytest.approx(first / (TRIP_MIN + TRIP_PATH), rel=1e-6)


def test_trip_turn_off_before_the_peak_does_not_count():
    # cycling while the load rises: off at 31 us and on at 40 us, then the real turn-off at 150 us
    columns = trip_columns(ons=(30e-6, 40e-6), offs=(31e-6, 150e-6))
    assert waveforms.trip(columns)["ratio_max"] == pytest.approx(140.02e-9 / (TRIP_MIN + TRIP_PATH), rel=1e-3)


@pytest.mark.parametrize("dip, ratio_max", [(1.0, 140.02e-9), (0.8, 120.02e-9)])
def test_trip_dip_of_the_switch_counts_only_past_mid_supply(dip, ratio_max):
    # the switch dips from vdd to dip at 130 us and comes back; below vdd / 2 it is a turn-off
    columns = trip_columns(offs=(150e-6,))
    time = columns["time"]
    inside = (time > 130e-6) & (time < 131e-6)
    columns["v(xdut.sw)"][inside] = dip
    if dip < VDD / 2:
        columns["path"][(time > 130e-6 + ACTS) & (time < 131e-6)] = 0.0
    figures = waveforms.trip(columns)
    assert figures["ratio_max"] == pytest.approx(ratio_max / (TRIP_MIN + TRIP_PATH), rel=1e-3)


def test_trip_reads_where_the_switch_leaves_its_rail():
    # a slower edge, 0.5 us rail to rail: the reading is 0.05 us into it, before the path follows
    figures = waveforms.trip(trip_columns(ramp=0.5e-6))
    assert figures["ratio_min"] == pytest.approx(20.05e-9 / TRIP_MIN, rel=1e-3)
    assert figures["ratio_max"] == pytest.approx(140.05e-9 / (TRIP_MIN + TRIP_PATH), rel=1e-3)


def rising_to(ratio):
    """Output current that reaches ratio times the minimum tail at the load's peak, 100 us."""
    return lambda time: np.clip(time - 10e-6, 0, None) * ratio * TRIP_MIN / 90e-6


@pytest.mark.parametrize("ons, offs", [((), ()), ((101e-6,), (150e-6,))], ids=["no edge", "on only after the peak"])
def test_trip_without_turn_on_reads_the_peak(tmp_path, ons, offs):
    write_table(tmp_path / "trip.txt", trip_columns(ons=ons, offs=offs, output=rising_to(0.8)))
    result, figures = run("trip", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["ratio_min"] == pytest.approx(0.8, rel=1e-3)
    assert figures["turned_on"] == 0
    assert "ratio_max" not in figures
    assert "never turns on" in result.stderr


@pytest.mark.parametrize("ratio, bounded", [(0.51, True), (0.49, False)])
def test_trip_without_turn_on_needs_a_high_peak(ratio, bounded):
    columns = trip_columns(ons=(), offs=(), output=rising_to(ratio))
    if bounded:
        assert waveforms.trip(columns)["ratio_min"] == pytest.approx(ratio, rel=1e-3)
    else:
        with pytest.raises(waveforms.WaveformError, match="too low to bound"):
            waveforms.trip(columns)


@pytest.mark.parametrize(
    "ons, offs, reason",
    [
        ((30e-6,), (60e-6,), "is off when the load starts to fall"),
        ((30e-6,), (), "never turns off while the load falls"),
        ((5e-6,), (150e-6,), "is on when the load starts"),
    ],
    ids=["off before the peak", "no turn-off", "on from the start"],
)
def test_trip_missing_edge_fails(ons, offs, reason):
    with pytest.raises(waveforms.WaveformError, match=reason):
        waveforms.trip(trip_columns(ons=ons, offs=offs))


def test_trip_switch_never_at_its_rail_fails():
    columns = trip_columns()
    columns["v(xdut.sw)"] = np.maximum(columns["v(xdut.sw)"], 0.2)
    with pytest.raises(waveforms.WaveformError, match="off its rail from the start"):
        waveforms.trip(columns)


@pytest.mark.parametrize("fraction, reason", [(0.0, "never rises"), (0.5, "falls only")])
def test_trip_load_that_does_not_move_fails(fraction, reason):
    columns = trip_columns()
    if fraction:
        columns["v(fraction)"] = np.minimum(columns["v(fraction)"], fraction)
        columns["v(fraction)"][columns["time"] > 100e-6] = fraction
    else:
        columns["v(fraction)"] = np.zeros_like(columns["time"])
    with pytest.raises(waveforms.WaveformError, match=reason):
        waveforms.trip(columns)


@pytest.mark.parametrize("tail, passes", [(1e-12, True), (0.0, False), (-1e-9, False)])
def test_trip_tail_not_positive_fails(tail, passes):
    columns = trip_columns()
    columns["i_min"] = np.full_like(columns["time"], tail)
    if passes:
        assert waveforms.trip(columns)["ratio_min"] > 1
    else:
        with pytest.raises(waveforms.WaveformError, match="not positive"):
            waveforms.trip(columns)


@pytest.mark.parametrize("name", ["source", "path", "v(fraction)", "v(xdut.sw)"])
def test_trip_missing_column_fails(tmp_path, name):
    columns = trip_columns()
    del columns[name]
    result, figures = run("trip", write_table(tmp_path / "trip.txt", columns))
    assert result.returncode == 1
    assert figures == {}
    assert f"no column {name}" in result.stderr


def test_trip_garbled_table_fails(tmp_path):
    path = write_table(tmp_path / "trip.txt", trip_columns())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")
    result, figures = run("trip", path)
    assert result.returncode == 1
    assert figures == {}
    assert "trip.txt:501: not a number" in result.stderr


def test_trip_missing_table_fails(tmp_path):
    result, figures = run("trip", signoff_dir=tmp_path)
    assert result.returncode == 1
    assert figures == {}
    assert "trip.txt" in result.stderr


# idle, dc and sine benches

def test_idle_mean_is_weighted_by_time(tmp_path):
    # 2 uA for 10 us on two samples, then 4 uA for 10 us on a thousand
    time = np.concatenate([[0, 19e-6, 20e-6, 30e-6], np.linspace(30.001e-6, 40e-6, 1000)])
    supply = np.where(time < 20e-6, 10e-6, np.where(time <= 30e-6, 2e-6, 4e-6))
    write_table(tmp_path / "idle.txt", {"time": time, "supply": supply})
    result, figures = run("idle", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["supply_ua"] == pytest.approx(3.0, rel=1e-3)


def test_idle_record_shorter_than_the_window_fails():
    columns = {"time": np.linspace(0, 10e-6, 20), "supply": np.full(20, 1e-6)}
    with pytest.raises(waveforms.WaveformError, match="shorter than the window"):
        waveforms.idle(columns)


def dc_columns(probe=None):
    # held at 0.5 V while the supply comes up and the output reads 0, then swept to 0.3 V and up to 1.5 V
    held = np.full(20, 0.5)
    upward = np.linspace(0.3, 1.5, 121)[1:]
    if probe is not None:
        upward = np.sort(np.append(upward, probe))
    source = np.concatenate([held, np.linspace(0.5, 0.3, 21), upward])
    output = source - 2e-3
    output[:20] = 0.0
    if probe is not None:
        output[np.flatnonzero(source == probe)] = probe - 7e-3
    return {"time": np.arange(len(source)) * 1e-6, "v(in)": source, "v(out)": output}


@pytest.mark.parametrize(
    "probe, error_mv", [(None, 2.0), (1.3999, 7.0), (1.4001, 2.0), (0.4001, 7.0), (0.3999, 2.0)]
)
def test_dc_error_inside_the_input_range(tmp_path, probe, error_mv):
    result, figures = run("dc", write_table(tmp_path / "dc.txt", dc_columns(probe)))
    assert result.returncode == 0, result.stderr
    assert figures["error_mv"] == pytest.approx(error_mv, rel=1e-3)


def test_dc_sweep_short_of_the_range_fails():
    with pytest.raises(waveforms.WaveformError, match="does not cover"):
        waveforms.dc(dc_columns(), high=1.6)


def sine_columns(end_periods):
    # 10 kHz from 10 us, output 3 mV behind after a 100 mV start-up error that dies within the first period
    start, period = 10e-6, 100e-6
    time = np.arange(0, start + end_periods * period, 0.5e-6)
    phase = 2 * np.pi * np.clip(time - start, 0, None) / period
    settling = np.where(time > start, 0.1 * np.exp(-(time - start) / 5e-6), 0.0)
    source = 0.9 + 0.5 * np.sin(phase)
    return {"time": time, "v(in)": source, "v(out)": source - 3e-3 * np.sin(phase) - settling}


def test_sine_peak_error_after_two_periods(tmp_path):
    result, figures = run("sine", write_table(tmp_path / "sine.txt", sine_columns(3.5)))
    assert result.returncode == 0, result.stderr
    assert figures["error_mv"] == pytest.approx(3.0, rel=1e-3)


def test_sine_record_too_short_fails(tmp_path):
    result, figures = run("sine", write_table(tmp_path / "sine.txt", sine_columns(2.5)))
    assert result.returncode == 1
    assert figures == {}
    assert "short of 2 periods" in result.stderr


# bad tables

GOOD = "time v(in) v(out)\n" + "".join(f"{index}e-6 {0.3 + 0.1 * index:.1f} 0.9\n" for index in range(13))


@pytest.mark.parametrize(
    "text, reason",
    [
        (GOOD.replace("v(out)", "v(output)"), "no column v(out)"),
        (GOOD.replace("5e-6 0.8", "5e-6 0,8"), "dc.txt:7: not a number"),
        (GOOD.replace("5e-6 0.8", "5e-6 nan"), "dc.txt:7: not a finite number"),
        (GOOD.replace("5e-6", "3e-6"), "dc.txt:7: time 3e-06 does not increase"),
        (GOOD.replace(" 0.9\n", "\n", 1), "dc.txt:2: 2 fields"),
        ("".join(GOOD.splitlines(keepends=True)[:9]), "only 8 points"),
        ("", "empty"),
    ],
)
def test_bad_tables_fail(tmp_path, text, reason):
    path = tmp_path / "dc.txt"
    path.write_text(text)
    result, figures = run("dc", path)
    assert result.returncode == 1
    assert figures == {}
    assert result.stderr.startswith("waveforms: ")
    assert reason in result.stderr


def test_the_good_table_passes(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(GOOD)
    result, figures = run("dc", path)
    assert result.returncode == 0, result.stderr
    assert figures == {"error_mv": 500}


def test_missing_file_fails(tmp_path):
    result, figures = run("idle", signoff_dir=tmp_path)
    assert result.returncode == 1
    assert figures == {}
    assert "idle.txt" in result.stderr


def test_bad_option_fails(tmp_path):
    result, _ = run("step", tmp_path / "step.txt", "--band", "0")
    assert result.returncode == 1
    assert result.stderr.startswith("waveforms: ")
