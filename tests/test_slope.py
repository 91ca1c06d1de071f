import os
import random
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from walp import benches, slope
from walp.waveforms import WaveformError

ROOT = Path(__file__).resolve().parent.parent

VDD = 1.8
LOW, HIGH = 0.65, 1.15
FIRST_EDGE = 30e-6
RAMP = 10e-9
QUIET = 0.9e-6
# charge drawn at each rising edge, so that the power rises by 120 nW/kHz, 12 nW/kHz/pF at 10 pF
CHARGE = 120e-12 / VDD
PULSE = 1e-6
FREQUENCIES = (1, 5, 10, 20)


def record(khz, vdd=VDD, low=LOW, high=HIGH, periods=2, start_up=20e-6, spacing=0.5e-6):
    """Square from rest with a supply pulse of CHARGE after each rising edge, and a large draw in its first period."""
    period = 1e-3 / khz
    end = FIRST_EDGE + periods * period
    source = [(0.0, low), (FIRST_EDGE, low)]
    supply = [(0.0, QUIET)]
    for number in range(periods):
        rise = FIRST_EDGE + number * period
        source += [(rise + RAMP, high), (rise + period / 2, high), (rise + period / 2 + RAMP, low), (rise + period, low)]
        height = CHARGE / (PULSE - RAMP)
        supply += [(rise, QUIET), (rise + RAMP, QUIET + height), (rise + PULSE - RAMP, QUIET + height),
                   (rise + PULSE, QUIET)]
    # start-up draw inside the first period, which the figure must leave out
    supply = sorted(supply + [(FIRST_EDGE + 2 * PULSE, QUIET), (FIRST_EDGE + 2 * PULSE + RAMP, QUIET + 50e-6),
                              (FIRST_EDGE + 2 * PULSE + start_up, QUIET + 50e-6),
                              (FIRST_EDGE + 2 * PULSE + start_up + RAMP, QUIET)])
    corners = [time for time, _ in source + supply]
    # rounded to 1 ps, or grid and corner points a rounding apart print as the same time
    grid = np.union1d(np.round(np.arange(0, end, spacing), 12), np.round(corners, 12))
    grid = grid[grid <= end + 1e-12]
    return {
        "time": grid,
        "v(in)": np.interp(grid, *zip(*source)),
        "v(vdd)": np.full_like(grid, vdd),
        "supply": np.interp(grid, *zip(*supply)),
    }


def expected_power(khz, vdd=VDD):
    return vdd * (QUIET + CHARGE * khz * 1e3)


def write(folder, columns, name):
    rows = [" ".join(columns)]
    for values in zip(*columns.values()):
        rows.append(" ".join(f"{value:.12e}" for value in values))
    path = Path(folder) / name
    path.write_text("\n".join(rows) + "\n")
    return path


def write_records(folder, frequencies=FREQUENCIES, **options):
    for khz in frequencies:
        write(folder, record(khz, **options), slope.record_name(khz))
    return folder


def run(*arguments, signoff_dir=None):
    environment = dict(os.environ)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    result = subprocess.run([sys.executable, "-m", "walp.slope", *map(str, arguments)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name] = float(value)
    return result, figures


# fit and floor

def test_floor_against_hand_value():
    # 10 pF charged by 0.5 V from 1.8 V ten thousand times a second: 90 nW, 0.9 nW/kHz/pF
    assert slope.floor_power(10e-12, 1.8, 0.5, 10e3) == pytest.approx(90e-9, rel=1e-12)
    assert slope.floor_nw(1.8, 0.5) == pytest.approx(0.9, rel=1e-12)
    assert slope.floor_nw(1.71, 0.5) == pytest.approx(0.855, rel=1e-12)


def test_slope_of_a_known_line():
    frequencies = [1, 5, 10, 20]
    powers = [1700 + 118 * f for f in frequencies]
    assert slope.least_squares_slope(frequencies, powers) == pytest.approx(118, rel=1e-12)


def test_slope_fits_scattered_points_by_least_squares():
    # (0, 0), (1, 1), (2, 0): the line through them is flat; (0, 0), (1, 2), (2, 2): slope 1
    assert slope.least_squares_slope([0, 1, 2], [0, 1, 0]) == pytest.approx(0, abs=1e-12)
    assert slope.least_squares_slope([0, 1, 2], [0, 2, 2]) == pytest.approx(1, rel=1e-12)


def test_slope_is_the_same_in_any_order():
    frequencies = [1, 5, 10, 20]
    powers = [1794, 2264, 2847, 4035]
    forward = slope.least_squares_slope(frequencies, powers)
    assert slope.least_squares_slope(frequencies[::-1], powers[::-1]) == pytest.approx(forward, rel=1e-12)
    pairs = list(zip(frequencies, powers))
    random.Random(7).shuffle(pairs)
    assert pairs != list(zip(frequencies, powers))
    assert slope.least_squares_slope(*zip(*pairs)) == pytest.approx(forward, rel=1e-12)


@pytest.mark.parametrize("frequencies, powers", [([10], [2800]), ([10, 10], [2800, 2900]), ([], [])])
def test_slope_needs_two_frequencies(frequencies, powers):
    with pytest.raises(WaveformError, match="two frequencies"):
        slope.least_squares_slope(frequencies, powers)


# records

def test_known_slope_from_records(tmp_path):
    result, figures = run("--load-pf", 10, signoff_dir=write_records(tmp_path))
    assert result.returncode == 0, result.stderr
    for khz in FREQUENCIES:
        assert figures[f"power_{khz}khz_nw"] == pytest.approx(expected_power(khz) * 1e9, rel=1e-3)
    assert figures["slope_nw"] == pytest.approx(12.0, rel=1e-3)
    assert figures["floor_nw"] == pytest.approx(0.9, rel=1e-3)
    assert figures["slope_over_floor"] == pytest.approx(12.0 / 0.9, rel=1e-3)


def test_slope_is_per_pf_of_the_load(tmp_path):
    write_records(tmp_path)
    assert slope.figures(tmp_path, FREQUENCIES, 100)["slope_nw"] == pytest.approx(1.2, rel=1e-3)
    assert slope.figures(tmp_path, FREQUENCIES, 1)["slope_nw"] == pytest.approx(120, rel=1e-3)


def test_records_in_any_order_give_the_same_slope(tmp_path):
    write_records(tmp_path)
    forward = slope.figures(tmp_path, [1, 5, 10, 20], 10)
    assert slope.figures(tmp_path, [20, 10, 5, 1], 10) == pytest.approx(forward, rel=1e-12)
    assert slope.figures(tmp_path, [5, 20, 1, 10], 10) == pytest.approx(forward, rel=1e-12)


def test_first_period_is_left_out(tmp_path):
    # a start-up draw ten times as long changes nothing, as it ends inside the first period
    for name, start_up in (("short", 2e-6), ("long", 20e-6)):
        (tmp_path / name).mkdir()
        write_records(tmp_path / name, start_up=start_up)
    short = slope.figures(tmp_path / "short", FREQUENCIES, 10)
    assert slope.figures(tmp_path / "long", FREQUENCIES, 10) == pytest.approx(short, rel=1e-9)


def test_floor_reads_supply_and_swing_from_the_records(tmp_path):
    write_records(tmp_path, vdd=1.71, low=0.7, high=1.1)
    figures = slope.figures(tmp_path, FREQUENCIES, 10)
    assert figures["floor_nw"] == pytest.approx(1.71 * 0.4, rel=1e-9)
    assert figures["slope_nw"] == pytest.approx(12.0 * 1.71 / VDD, rel=1e-3)


def test_paper_figure_is_text_only(tmp_path):
    result, figures = run("--load-pf", 10, signoff_dir=write_records(tmp_path))
    assert result.returncode == 0, result.stderr
    text = [line for line in result.stdout.splitlines() if "0.0438" in line]
    assert len(text) == 1 and "=" not in text[0]
    assert not any("paper" in name for name in figures)
    assert not any(value == pytest.approx(0.0438) or value == pytest.approx(43.8) for value in figures.values())


def test_missing_record_fails(tmp_path):
    write_records(tmp_path)
    (tmp_path / slope.record_name(5)).unlink()
    result, figures = run("--load-pf", 10, signoff_dir=tmp_path)
    assert result.returncode == 1
    assert figures == {}
    assert "slope_5khz.txt" in result.stderr


@pytest.mark.parametrize("garble", ["word", "nan", "short row", "missing column"])
def test_garbled_record_fails(tmp_path, garble):
    write_records(tmp_path)
    path = tmp_path / slope.record_name(10)
    lines = path.read_text().splitlines()
    if garble == "word":
        lines[40] = lines[40].replace(lines[40].split()[3], "supply")
    elif garble == "nan":
        lines[40] = lines[40].replace(lines[40].split()[3], "nan")
    elif garble == "short row":
        lines[40] = " ".join(lines[40].split()[:3])
    else:
        lines = [" ".join(line.split()[:3]) for line in lines]
    path.write_text("\n".join(lines) + "\n")
    result, figures = run("--load-pf", 10, signoff_dir=tmp_path)
    assert result.returncode == 1
    assert figures == {}
    assert "slope_10khz.txt" in result.stderr


@pytest.mark.parametrize("frequencies", [["10"], ["10", "10"]])
def test_fewer_than_two_frequencies_fail(tmp_path, frequencies):
    result, figures = run("--load-pf", 10, "--frequencies", *frequencies, signoff_dir=write_records(tmp_path))
    assert result.returncode == 1
    assert figures == {}


@pytest.mark.parametrize("load", ["0", "-10", "ten", "inf"])
def test_load_must_be_a_positive_number(tmp_path, load):
    result, figures = run("--load-pf", load, signoff_dir=write_records(tmp_path))
    assert result.returncode == 1
    assert figures == {}


def test_missing_load_fails(tmp_path):
    result, figures = run(signoff_dir=write_records(tmp_path))
    assert result.returncode == 1
    assert figures == {}


@pytest.mark.parametrize("stretch, passes", [(0.9e-3, True), (1.1e-3, False)])
def test_period_just_past_the_tolerance_fails(stretch, passes):
    # a 10 kHz square whose period is off by stretch, read as 10 kHz
    columns = record(10 / (1 + stretch))
    if passes:
        assert slope.second_period(columns, 10e3)["power"] > 0
    else:
        with pytest.raises(WaveformError, match="not a period of 10 kHz"):
            slope.second_period(columns, 10e3)


def test_record_of_another_frequency_fails(tmp_path):
    write_records(tmp_path)
    write(tmp_path, record(5), slope.record_name(10))
    with pytest.raises(WaveformError, match="slope_10khz.txt: .* not a period of 10 kHz"):
        slope.figures(tmp_path, FREQUENCIES, 10)


@pytest.mark.parametrize("cut, passes", [(0.5e-9, True), (2e-9, False)])
def test_record_that_ends_before_the_second_period_fails(cut, passes):
    columns = record(10)
    columns["time"][-1] -= cut
    if passes:
        assert slope.second_period(columns, 10e3)["power"] > 0
    else:
        with pytest.raises(WaveformError, match="before the second period ends"):
            slope.second_period(columns, 10e3)


def test_record_of_one_period_fails():
    with pytest.raises(WaveformError, match="1 rising edge of the input, need two"):
        slope.second_period(record(10, periods=1), 10e3)


@pytest.mark.parametrize("step, passes", [(0.9e-3, True), (1.1e-3, False)])
@pytest.mark.parametrize("which", ["supply", "swing"])
def test_settings_that_differ_between_records_fail(tmp_path, step, passes, which):
    write_records(tmp_path)
    changed = record(20, vdd=VDD + step) if which == "supply" else record(20, high=HIGH + step)
    write(tmp_path, changed, slope.record_name(20))
    if passes:
        assert slope.figures(tmp_path, FREQUENCIES, 10)["floor_nw"] > 0
    else:
        with pytest.raises(WaveformError, match=f"the {which} differs between records"):
            slope.figures(tmp_path, FREQUENCIES, 10)


# decks and configuration

def test_slope_decks_run_each_frequency_from_the_supply_ramp(tmp_path):
    assert benches.main(["--output", str(tmp_path)]) == 0
    first = benches.FIRST_EDGE_US
    for name, load in benches.VARIANTS["slope"].items():
        text = (tmp_path / f"{name}.sp").read_text()
        assert re.search(rf"^Cl out 0 {load}$", text, re.M)
        assert re.search(r"^Vdd vdd 0 pwl\(0 0 10u \{vdd\}\)$", text, re.M)
        stops = re.findall(r"^tran 0\.1u (\S+)u 0 50n$", text, re.M)
        records = re.findall(r"^wrdata (\S+) v\(in\) v\(vdd\) supply$", text, re.M)
        assert records == [slope.record_name(khz) for khz in benches.SLOPE_FREQUENCIES_KHZ]
        assert [float(stop) for stop in stops] == [first + 2000 / khz for khz in benches.SLOPE_FREQUENCIES_KHZ]
        squares = re.findall(r"pulse\((.*)\)|^alter @vin\[pulse\] = \[ (.*) \]$", text, re.M)
        assert len(squares) == len(benches.SLOPE_FREQUENCIES_KHZ)
        for khz, (plain, altered) in zip(benches.SLOPE_FREQUENCIES_KHZ, squares):
            period = 1000 / khz
            assert (plain or altered).split() == ["0.65", "1.15", f"{first}u", "10n", "10n",
                                                  f"{period / 2 - 0.01:g}u", f"{period:g}u"]


def test_slope_benches_pass_their_deck_load_to_the_post():
    config = tomllib.loads((ROOT / "signoff" / "walp.toml").read_text())
    found = {bench["name"]: bench for bench in config["bench"] if bench["name"].startswith("slope")}
    assert set(found) == set(benches.VARIANTS["slope"])
    for name, load in benches.VARIANTS["slope"].items():
        assert found[name]["deck"] == f"build/benches/{name}.sp"
        assert found[name]["post"] == f"python3 -m walp.slope --load-pf {float(load.removesuffix('p')):g}"
