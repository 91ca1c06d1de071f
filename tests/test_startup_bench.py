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


def write_table(path, current, vdd=1.8, end=40e-6, step=20e-9):
    rows = ["time v(vdd) supply"]
    for index in range(int(round(end / step)) + 1):
        t = index * step
        rows.append(f"{t:.6e} {vdd * min(t / RAMP, 1.0):.6e} {current(t):.6e}")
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
    rows = ["time v(vdd) supply"] + [f"{i * 1e-6:e} {0.1 * i:e} 1e-7" for i in range(20)]
    path.write_text("\n".join(rows) + "\n")
    result, _ = run(path)
    assert result.returncode != 0


@pytest.mark.parametrize("case", ["missing_column.txt", "garbled_line.txt", "short.txt", "empty.txt"])
def test_bad_tables_fail(case):
    result, figures = run(CASES / case)
    assert result.returncode != 0
    assert "reference_us" not in figures
    assert result.stderr.startswith("startup:")


def test_missing_file_fails(tmp_path):
    result, _ = run(tmp_path / "absent.txt")
    assert result.returncode != 0


def test_against_an_exponential_in_ngspice(tmp_path):
    # A first-order rise with tau = 2 us enters the 10 % band at tau ln 10 = 4.605 us.
    deck = tmp_path / "rise.sp"
    table = tmp_path / "startup.txt"
    deck.write_text(
        f"""* first-order rise after a supply ramp
Vdd vdd 0 pwl(0 0 10u 1.8)
Bload vdd 0 i = {{ u(time - 10u) * 100n * (1 - exp(-(time - 10u) / 2u)) }}
.control
set wr_singlescale
set wr_vecnames
tran 10n 60u
let supply = -i(Vdd)
wrdata {table} v(vdd) supply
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
