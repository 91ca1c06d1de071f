import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from walp import loop

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "loop"

FREQUENCY = np.logspace(-1, 9, 501)
OTHER = {"min": "max", "max": "min"}


def two_poles(dc_gain, first, second, frequency=FREQUENCY):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_margin(dc_gain, first, second):
    unity = brentq(lambda f: abs(two_poles(dc_gain, first, second, f)) - 1, first, 1e12)
    return 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second)), unity


def write_loop(path, gains, frequency=FREQUENCY):
    """A table as the deck writes it. Each probe sees equal impedances on both sides, so that a loop
    gain T reads 1 + 2T by either injection alone and only the double injection gives T."""
    columns = {"frequency": frequency}
    for state, gain in gains.items():
        single = 1 + 2 * gain
        one = np.ones_like(single)
        for side, value in (("out", -single), ("fb", one), ("into_out", single), ("into_fb", one)):
            columns[f"{state}_{side}_re"] = value.real
            columns[f"{state}_{side}_im"] = value.imag
    rows = [" ".join(columns)]
    for values in zip(*columns.values()):
        rows.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


STATE = {
    "reference": {"min": 35.1e-9, "max": 35.1e-9},
    "tail": {"min": 277e-9, "max": 6.73e-6},
    "path": {"min": 8e-12, "max": 6.46e-6},
}


def write_state(path, op=None, ramp=None):
    """The state file as the deck writes it; op and ramp replace single values, keyed (state, quantity)."""
    lines = ["* state at the end of the ramp, 300 us"]
    for when, changes in (("ramp", ramp or {}), ("op", op or {})):
        if when == "op":
            lines.append("* operating point, found as for the AC analyses")
        for state in ("min", "max"):
            for quantity in ("reference", "tail", "path"):
                value = changes.get((state, quantity), STATE[quantity][state])
                lines.append(f"{when}_{state}_{quantity}_a = {value:.6E}")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*arguments, signoff_dir=None):
    environment = dict(os.environ)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    result = subprocess.run([sys.executable, "-m", "walp.loop", *map(str, arguments)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def good_gains():
    return {"min": two_poles(3000, 1.0, 2e4), "max": two_poles(5000, 1.0, 1.5e5)}


# two poles

@pytest.mark.parametrize("order", [("min", "max"), ("max", "min")])
def test_two_poles_give_their_margin_in_either_state(tmp_path, order):
    low, high = (3000, 1.0, 2e3), (5000, 1.0, 1.5e5)
    poles = {order[0]: low, order[1]: high}
    result, figures = run(write_loop(tmp_path / "loop.txt", {state: two_poles(*poles[state]) for state in poles}),
                          write_state(tmp_path / "loop_state.txt"))
    assert result.returncode == 0, result.stderr
    for state, values in poles.items():
        margin, unity = two_pole_margin(*values)
        assert figures[f"pm_{state}_deg"] == pytest.approx(margin, abs=0.05)
        assert figures[f"ugf_{state}_khz"] == pytest.approx(unity * 1e-3, rel=1e-3)
        assert figures[f"crossings_{state}"] == 1
    assert abs(figures[f"pm_{order[0]}_deg"] - figures[f"pm_{order[1]}_deg"]) > 20


def test_one_injection_alone_misreads_these_tables():
    # so that the margins above come from the double injection, not from either injection alone
    gain = two_poles(3000, 1.0, 2e3)
    double = loop.crossings(FREQUENCY, gain)[0][1]
    single = loop.crossings(FREQUENCY, 1 + 2 * gain)[0][1]
    assert abs(double - single) > 5


def test_tail_currents_are_printed(tmp_path):
    result, figures = run(write_loop(tmp_path / "loop.txt", good_gains()), write_state(tmp_path / "loop_state.txt"))
    assert result.returncode == 0, result.stderr
    assert figures["tail_min_ua"] == pytest.approx(0.277)
    assert figures["tail_max_ua"] == pytest.approx(6.73)


def test_default_files_from_signoff_dir(tmp_path):
    write_loop(tmp_path / "loop.txt", good_gains())
    write_state(tmp_path / "loop_state.txt")
    result, figures = run(signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"pm_min_deg", "ugf_min_khz", "pm_max_deg", "ugf_max_khz", "crossings_min",
                            "crossings_max", "tail_min_ua", "tail_max_ua"}


# several crossings

def three_crossings(margins):
    """A loop gain crossing unity at 1, 10 and 100 kHz (down, up, down), with the given margins there."""
    x = np.log10(FREQUENCY)
    magnitude = -(x - 3) * (x - 4) * (x - 5) * 0.5
    phase = np.interp(x, [-1, 2, 3, 4, 5, 9], [0, -60, *(margin - 180 for margin in margins), margins[-1] - 180])
    return 10 ** magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("margins, where", [((90, 70, 50), 100.0), ((50, 70, 90), 1.0)])
@pytest.mark.parametrize("state", ["min", "max"])
def test_least_margin_of_several_crossings(tmp_path, margins, where, state):
    gains = {state: three_crossings(margins), OTHER[state]: good_gains()[OTHER[state]]}
    result, figures = run(write_loop(tmp_path / "loop.txt", gains), write_state(tmp_path / "loop_state.txt"))
    assert result.returncode == 0, result.stderr
    assert figures[f"pm_{state}_deg"] == pytest.approx(50, abs=0.2)
    assert figures[f"ugf_{state}_khz"] == pytest.approx(where, rel=0.01)
    assert figures[f"crossings_{state}"] == 3
    assert figures[f"crossings_{OTHER[state]}"] == 1


# no crossing, wrong sense

@pytest.mark.parametrize("state", ["min", "max"])
@pytest.mark.parametrize("gain, message", [
    (lambda: 1e12 / (1 + 1j * FREQUENCY), "not below 1"),
    (lambda: 0.5 / (1 + 1j * FREQUENCY), "not above 1"),
    (lambda: -two_poles(3000, 1.0, 2e4), "not negative feedback"),
])
def test_loop_gain_without_a_crossing_or_sense_fails(tmp_path, state, gain, message):
    gains = {state: gain(), OTHER[state]: good_gains()[OTHER[state]]}
    result, figures = run(write_loop(tmp_path / "loop.txt", gains), write_state(tmp_path / "loop_state.txt"))
    assert result.returncode == 1
    assert f"{state}imum bias" in result.stderr and message in result.stderr
    assert not figures


@pytest.mark.parametrize("degrees, passes", [(44, True), (46, False)])
def test_phase_at_the_lowest_frequency_just_inside_and_past(tmp_path, degrees, passes):
    # a first pole at 100 Hz leaves 0.06 deg of lag at the lowest frequency
    gains = good_gains()
    gains["max"] = two_poles(5000, 100.0, 1.5e6) * np.exp(-1j * np.radians(degrees))
    result, figures = run(write_loop(tmp_path / "loop.txt", gains), write_state(tmp_path / "loop_state.txt"))
    assert (result.returncode == 0) == passes, result.stderr
    if passes:
        margin, _ = two_pole_margin(5000, 100.0, 1.5e6)
        assert figures["pm_max_deg"] == pytest.approx(margin - degrees, abs=0.05)


# operating point against the state after the ramp

@pytest.mark.parametrize("state", ["min", "max"])
@pytest.mark.parametrize("quantity", ["reference", "tail"])
@pytest.mark.parametrize("factor, passes", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_operating_point_just_inside_and_past_the_ramp_state(tmp_path, state, quantity, factor, passes):
    value = STATE[quantity][state] * factor
    changes = {(state, quantity): value}
    if quantity == "tail":
        # the path's share of the tail is held apart below
        changes[(state, "path")] = STATE["path"][state] * factor
    result, _ = run(write_loop(tmp_path / "loop.txt", good_gains()),
                    write_state(tmp_path / "loop_state.txt", op=changes))
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert f"{state}imum bias: the {quantity} current" in result.stderr


@pytest.mark.parametrize("current, passes", [(1.01e-9, True), (0.99e-9, False)])
def test_reference_just_above_and_below_its_zero_state(tmp_path, current, passes):
    same = {(state, "reference"): current for state in ("min", "max")}
    result, _ = run(write_loop(tmp_path / "loop.txt", good_gains()),
                    write_state(tmp_path / "loop_state.txt", op=same, ramp=same))
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert "zero-current state" in result.stderr


@pytest.mark.parametrize("state, share, passes", [
    ("min", 0.049, True), ("min", 0.051, False), ("max", 0.51, True), ("max", 0.49, False),
])
def test_path_share_just_inside_and_past_its_bound(tmp_path, state, share, passes):
    path = {(state, "path"): share * STATE["tail"][state]}
    result, _ = run(write_loop(tmp_path / "loop.txt", good_gains()),
                    write_state(tmp_path / "loop_state.txt", op=path, ramp=path))
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert "adaptive path carries" in result.stderr


def test_ramp_without_current_fails(tmp_path):
    result, _ = run(write_loop(tmp_path / "loop.txt", good_gains()),
                    write_state(tmp_path / "loop_state.txt", ramp={("max", "tail"): 0.0}))
    assert result.returncode == 1
    assert "after the supply ramp" in result.stderr


# missing and garbled input

def test_missing_table_fails(tmp_path):
    result, figures = run(tmp_path / "loop.txt", write_state(tmp_path / "loop_state.txt"))
    assert result.returncode == 1 and "loop.txt" in result.stderr and not figures


def test_missing_state_fails(tmp_path):
    result, figures = run(write_loop(tmp_path / "loop.txt", good_gains()))
    assert result.returncode == 1 and "loop_state.txt" in result.stderr and not figures


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("e-01", "e-0x", 1), "not a number"),
    (lambda text: text.replace(" max_into_fb_im", "", 1), "fields, expected"),
    (lambda text: "\n".join(line.rsplit(" ", 2)[0] for line in text.splitlines()), "no column"),
    (lambda text: "", "empty"),
])
def test_garbled_table_fails(tmp_path, edit, message):
    table = write_loop(tmp_path / "loop.txt", good_gains())
    table.write_text(edit(table.read_text()))
    result, figures = run(table, write_state(tmp_path / "loop_state.txt"))
    assert result.returncode == 1 and message in result.stderr, result.stderr
    assert not figures


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("op_max_tail_a = ", "op_max_tail_a  ", 1), "not a 'name = number' line"),
    (lambda text: text.replace("op_min_reference_a = 3.51", "op_min_reference_a = x3.51", 1), "not a 'name = number'"),
    (lambda text: text.replace("op_min_path_a", "op_max_path_a", 1), "given twice"),
    (lambda text: text.replace("ramp_max_path_a", "ramp_max_path", 1), "no ramp_max_path_a"),
    (lambda text: re.sub(r"op_min_tail_a = \S+", "op_min_tail_a = nan", text), "not a finite number"),
    (lambda text: text + "op_min_gate_v = 0.5\n", "unknown op_min_gate_v"),
])
def test_garbled_state_fails(tmp_path, edit, message):
    state = write_state(tmp_path / "loop_state.txt")
    state.write_text(edit(state.read_text()))
    result, figures = run(write_loop(tmp_path / "loop.txt", good_gains()), state)
    assert result.returncode == 1 and message in result.stderr, result.stderr
    assert not figures


# the probe on a linear circuit in ngspice

def linear_return_ratio(gain, frequency):
    """The linear case's loop by hand: a gain stage with one pole, 10 kOhm into 10 pF, fb loaded by 20 kOhm and 5 pF."""
    s = 2j * np.pi * frequency
    pole = 1 / (1e3 * 159.15e-9)
    output, load = 10e3 / (1 + s * 10e3 * 10e-12), 1 / (1 / 20e3 + s * 5e-12)
    driven = gain / (1 + s / pole) / (1 + s * 10e3 * 10e-12)
    return driven * load / (output + load)


def test_probe_on_a_linear_loop_gives_its_return_ratio(tmp_path):
    shutil.copyfile(CASES / "linear_loop.sp", tmp_path / "linear_loop.sp")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    simulation = subprocess.run(["ngspice", "-b", "linear_loop.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    result, figures = run(tmp_path / "loop.txt", write_state(tmp_path / "loop_state.txt"))
    assert result.returncode == 0, result.stderr
    fine = np.logspace(0, 9, 20001)
    for state, gain in (("min", 1000), ("max", 3000)):
        [(unity, margin)] = loop.crossings(fine, linear_return_ratio(gain, fine))
        assert figures[f"pm_{state}_deg"] == pytest.approx(margin, abs=0.05)
        assert figures[f"ugf_{state}_khz"] == pytest.approx(unity * 1e-3, rel=1e-3)
    assert figures["pm_max_deg"] < figures["pm_min_deg"] - 5


# a second method on the follower, at tt, 1 pF and the maximum bias

def signoff_sim(config, bench, *arguments):
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", "tt", *arguments], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(rf"^{bench} tt(?: \S+)?: (.*)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout
    return {name: float(value) for name, value in (pair.split("=") for pair in found[0].split(", "))}


def test_open_loop_by_an_inductor_agrees_with_the_bench(tmp_path):
    # the deck's tail counts are written out, so they must follow sizing.json
    counts = re.search(r"-i\(Bm3_drain\) \* (\d+) - i\(Bm2_drain\) \* (\d+)",
                       (ROOT / "tests" / "cases" / "loop" / "open_loop.sp").read_text())
    sizing = json.loads((ROOT / "walp" / "sizing.json").read_text())["devices"]
    assert counts and [int(value) for value in counts.groups()] == [sizing["m3"]["fingers"], sizing["m2"]["fingers"]]
    for module in ("walp.blocks.reference_netlist", "walp.blocks.follower_netlist", "walp.benches"):
        built = subprocess.run([sys.executable, "-m", module], cwd=ROOT, capture_output=True, text=True)
        assert built.returncode == 0, built.stdout + built.stderr
    # side by side, each in its own folder
    with ThreadPoolExecutor(2) as pool:
        bench = pool.submit(signoff_sim, "signoff/walp.toml", "loop", "--at", "cload=1p",
                            "--out", str(tmp_path / "loop"))
        broken = pool.submit(signoff_sim, "tests/cases/loop/second_method.toml", "open_loop",
                             "--out", str(tmp_path / "open_loop"))
        bench, broken = bench.result(), broken.result()
    assert broken["tail_ua"] == pytest.approx(bench["tail_max_ua"], rel=1e-3)

    # out drives no fb in the open loop, so its unity crossing is higher and its margin lower
    assert broken["ugf_plain_khz"] > bench["ugf_max_khz"]
    assert abs(broken["pm_plain_deg"] - bench["pm_max_deg"]) < 3
    # with fb's own input capacitance on out, the two agree closely
    assert 0.1 < broken["input_pf"] < 1
    assert broken["pm_loaded_deg"] == pytest.approx(bench["pm_max_deg"], abs=0.5)
    assert broken["ugf_loaded_khz"] == pytest.approx(bench["ugf_max_khz"], rel=0.01)
