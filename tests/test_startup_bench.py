import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "benches" / "startup.py"
CASES = Path(__file__).parent / "cases" / "startup"

RAMP = 10e-6
FINAL = 100e-9
INPUT = 0.9
I_MAX = 2e-6
I_MIN = 0.2e-6


def write_table(
    path, reference, vdd=1.8, end=40e-6, step=20e-9,
    output=lambda t: INPUT, i_max=lambda t: I_MAX, i_min=lambda t: I_MIN,
):
    rows = ["time v(vdd) v(in) v(out) reference i_max i_min"]
    for index in range(int(round(end / step)) + 1):
        t = index * step
        values = (t, vdd * min(t / RAMP, 1.0), INPUT, output(t), reference(t), i_max(t), i_min(t))
        rows.append(" ".join(f"{value:.6e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def run(path, *extra):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(path), *extra], capture_output=True, text=True, check=False
    )
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def step_at(settle, before):
    """Current at `before` times FINAL until RAMP + settle, then FINAL."""
    return lambda t: FINAL if t >= RAMP + settle else before * FINAL


def test_step_from_below_is_timed(tmp_path):
    result, figures = run(write_table(tmp_path / "t.txt", step_at(3e-6, 0.0)))
    assert result.returncode == 0, result.stderr
    assert figures["reference_us"] == pytest.approx(3.0, abs=0.03)
    assert figures["reference_final_na"] == pytest.approx(100, rel=1e-3)


def test_step_from_above_is_timed(tmp_path):
    result, figures = run(write_table(tmp_path / "t.txt", step_at(4e-6, 3.0)))
    assert result.returncode == 0, result.stderr
    assert figures["reference_us"] == pytest.approx(4.0, abs=0.03)


@pytest.mark.parametrize("first, second", [(0.0, 3.0), (3.0, 0.0)])
def test_last_excursion_counts_in_either_order(tmp_path, first, second):
    # outside the band on one side until 2 us after the ramp, on the other until 5.01 us
    def current(t):
        if t < RAMP + 2e-6:
            return first * FINAL
        if t < RAMP + 5.01e-6:
            return second * FINAL
        return FINAL

    result, figures = run(write_table(tmp_path / "t.txt", current))
    assert result.returncode == 0, result.stderr
    assert figures["reference_us"] == pytest.approx(5.01, abs=0.03)
    assert figures["reference_us"] > 5.0


def test_just_inside_band_is_settled(tmp_path):
    result, figures = run(write_table(tmp_path / "t.txt", lambda t: FINAL * (1.099 if t < RAMP + 6e-6 else 1.0)))
    assert result.returncode == 0, result.stderr
    # 1.099 of the final is inside the band once the final is the record's mean
    assert figures["reference_us"] < 0.1


def test_settled_during_ramp_reads_zero(tmp_path):
    result, figures = run(write_table(tmp_path / "t.txt", step_at(-5e-6, 0.0)))
    assert result.returncode == 0, result.stderr
    assert figures["reference_us"] == 0


def test_still_moving_at_the_end_fails(tmp_path):
    path = write_table(tmp_path / "t.txt", lambda t: FINAL * (1 + 0.5 * math.sin(t / 1e-6)))
    result, _ = run(path)
    assert result.returncode != 0
    assert "still moving" in result.stderr


def test_zero_current_fails(tmp_path):
    result, _ = run(write_table(tmp_path / "t.txt", lambda t: 0.0))
    assert result.returncode != 0
    assert "not positive" in result.stderr


def test_supply_never_settles_fails(tmp_path):
    path = tmp_path / "t.txt"
    rows = ["time v(vdd) v(in) v(out) reference i_max i_min"]
    rows += [f"{i * 1e-6:e} {0.1 * i:e} 0.9 0.9 1e-7 2e-6 2e-7" for i in range(20)]
    path.write_text("\n".join(rows) + "\n")
    result, _ = run(path)
    assert result.returncode != 0
    assert "before the supply settles" in result.stderr


@pytest.mark.parametrize(
    "case, reason",
    [
        ("missing_column.txt", "no column reference"),
        ("garbled_line.txt", "garbled_line.txt:22: not a number"),
        ("short.txt", "only 5 points"),
        ("empty.txt", "empty"),
    ],
)
def test_bad_tables_fail(case, reason):
    result, figures = run(CASES / case)
    assert result.returncode != 0
    assert figures == {}
    assert result.stderr.startswith("startup:")
    assert reason in result.stderr


def test_missing_file_fails(tmp_path):
    result, _ = run(tmp_path / "absent.txt")
    assert result.returncode != 0


def test_reference_only_table(tmp_path):
    # the startup_reference bench writes the reference alone, under the name supply
    path = tmp_path / "t.txt"
    rows = ["time v(vdd) supply"]
    rows += [f"{i * 1e-6:e} {min(0.18 * i, 1.8):e} {1e-7 if i >= 13 else 0.0:e}" for i in range(40)]
    path.write_text("\n".join(rows) + "\n")
    result, figures = run(path, "--reference-only", "--current", "supply")
    assert result.returncode == 0, result.stderr
    assert figures == {"reference_final_na": 100, "reference_us": pytest.approx(2.9, abs=0.01)}


def follower(tau, start=0.5):
    """Output at 0 V until the supply has settled, then first-order toward the input from start volts below."""
    return lambda t: INPUT - start * math.exp(-(t - RAMP) / tau) if t >= RAMP else 0.0


def rise(tau, final):
    """Current at 0 until the supply has settled, then first-order toward final."""
    return lambda t: final * (1 - math.exp(-(t - RAMP) / tau)) if t >= RAMP else 0.0


def test_output_settling_against_hand_value(tmp_path):
    # 0.5 V e^(-t / tau) = 5 mV at t = tau ln 100
    result, figures = run(write_table(tmp_path / "t.txt", lambda t: FINAL, output=follower(2e-6)))
    assert result.returncode == 0, result.stderr
    assert figures["settle_us"] == pytest.approx(2 * math.log(100), rel=1e-3)


@pytest.mark.parametrize("offset, settles", [(4.9e-3, True), (-4.9e-3, True), (5.1e-3, False), (-5.1e-3, False)])
def test_output_error_at_the_last_sample(tmp_path, offset, settles):
    end, step = 40e-6, 20e-9
    settling = follower(2e-6)

    def output(t):
        return settling(t) if t < end - step / 2 else INPUT - offset

    result, figures = run(write_table(tmp_path / "t.txt", lambda t: FINAL, end=end, step=step, output=output))
    if settles:
        assert result.returncode == 0, result.stderr
        assert figures["settle_us"] == pytest.approx(2 * math.log(100), rel=1e-3)
    else:
        assert result.returncode != 0
        assert "mV from the input" in result.stderr


@pytest.mark.parametrize("tau_max, tau_min", [(3e-6, 1e-6), (1e-6, 3e-6)], ids=["i_max slower", "i_min slower"])
def test_bias_currents_against_hand_value(tmp_path, tau_max, tau_min):
    # 1 - e^(-t / tau) = 0.9 at t = tau ln 10
    path = write_table(tmp_path / "t.txt", lambda t: FINAL, i_max=rise(tau_max, I_MAX), i_min=rise(tau_min, I_MIN))
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["i_max_us"] == pytest.approx(tau_max * 1e6 * math.log(10), rel=1e-3)
    assert figures["i_min_us"] == pytest.approx(tau_min * 1e6 * math.log(10), rel=1e-3)
    assert figures["bias_us"] == pytest.approx(3 * math.log(10), rel=1e-3)
    assert figures["i_max_final_ua"] == pytest.approx(2.0, rel=1e-3)
    assert figures["i_min_final_ua"] == pytest.approx(0.2, rel=1e-3)


def test_dip_after_reaching_counts_from_the_last_crossing(tmp_path):
    # at 90 % by 2.3 us, then at half from 8 us to 12 us
    rising = rise(1e-6, I_MAX)

    def i_max(t):
        return 0.5 * I_MAX if RAMP + 8e-6 <= t < RAMP + 12e-6 else rising(t)

    result, figures = run(write_table(tmp_path / "t.txt", lambda t: FINAL, i_max=i_max))
    assert result.returncode == 0, result.stderr
    assert figures["i_max_us"] == pytest.approx(12.0, abs=0.03)
    assert figures["bias_us"] == figures["i_max_us"]


@pytest.mark.parametrize("spread, moving", [(0.025, True), (0.009, False)])
@pytest.mark.parametrize("name, label, final", [("i_max", "I_max", I_MAX), ("i_min", "I_min", I_MIN)])
def test_bias_current_still_moving_fails(tmp_path, name, label, final, spread, moving):
    # a steady slope, spread above and below the mean at the ends of the last tenth, 37 us to 40 us
    def current(t):
        return final * (1 + spread * (t - 38.5e-6) / 1.5e-6)

    result, _ = run(write_table(tmp_path / "t.txt", lambda t: FINAL, **{name: current}))
    if moving:
        assert result.returncode != 0
        assert f"{label} is still moving" in result.stderr
    else:
        assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("final", [0.0, -I_MIN])
@pytest.mark.parametrize("name, label", [("i_max", "I_max"), ("i_min", "I_min")])
def test_bias_current_not_positive_fails(tmp_path, name, label, final):
    result, _ = run(write_table(tmp_path / "t.txt", lambda t: FINAL, **{name: lambda t: final}))
    assert result.returncode != 0
    assert f"final {label}" in result.stderr
    assert "not positive" in result.stderr


def test_bias_reached_during_ramp_reads_zero(tmp_path):
    # below 90 % before the supply settles, above it from then on
    path = write_table(
        tmp_path / "t.txt", lambda t: FINAL,
        i_max=lambda t: I_MAX if t >= RAMP / 2 else 0.0,
        i_min=lambda t: I_MIN * (1 - math.exp(-t / 1e-6)),
    )
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["i_max_us"] == 0
    assert figures["i_min_us"] == 0
    assert figures["bias_us"] == 0


def test_against_an_exponential_in_ngspice(tmp_path):
    # A first-order rise with tau = 2 us enters the 10 % band, and reaches 90 %, at tau ln 10 = 4.605 us.
    deck = tmp_path / "rise.sp"
    table = tmp_path / "startup.txt"
    deck.write_text(
        f"""* first-order rise after a supply ramp
Vdd vdd 0 pwl(0 0 10u 1.8)
Bload vdd 0 i = {{ u(time - 10u) * 100n * (1 - exp(-(time - 10u) / 2u)) }}
Vin in 0 0.9
Vout out 0 0.9
.control
set wr_singlescale
set wr_vecnames
tran 10n 60u
let reference = -i(Vdd)
let i_max = 20 * reference
let i_min = 2 * reference
wrdata {table} v(vdd) v(in) v(out) reference i_max i_min
quit
.endc
.end
"""
    )
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, check=True, env=environment)
    result, figures = run(table)
    assert result.returncode == 0, result.stderr
    assert figures["reference_us"] == pytest.approx(2 * math.log(10), rel=0.02)
    assert figures["i_max_us"] == pytest.approx(2 * math.log(10), rel=0.02)
    assert figures["i_min_us"] == pytest.approx(2 * math.log(10), rel=0.02)
    assert figures["i_max_final_ua"] == pytest.approx(2.0, rel=1e-3)
    assert figures["settle_us"] == 0
