import copy
import re
from pathlib import Path

import pytest

from walp import ci_budget

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ci_budget"
TOY = CASES / "toy.toml"
TOY_TIMES = CASES / "toy_times.toml"


@pytest.fixture
def toy():
    return ci_budget.read_config(TOY), ci_budget.read_table(TOY_TIMES)


def row(name, figure, **keys):
    return {"name": name, "figure": figure, "max": 1, **keys}


def points(config, name):
    _, runs, _ = ci_budget.plan(config)
    return runs.get(name, {})


# per-finger netlist

def test_fingers_split_into_named_instances():
    text, counts = ci_budget.per_finger((CASES / "two_line.spice").read_text())
    names = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert names == ["XM1_1", "XM1_2", "XM1_3", "XM2"]
    assert len(set(names)) == len(names)
    assert (counts["instances"], counts["fingers"]) == (4, 4)
    assert not re.search(r"(?i)\b(m|mult)=", text)


def test_own_cells_are_kept_whole():
    text, counts = ci_budget.per_finger("Xreference vdd vss v_max v_min i0 walp_reference\n")
    assert text.split() == "Xreference vdd vss v_max v_min i0 walp_reference".split()
    assert (counts["instances"], counts["own_instances"]) == (0, 1)


@pytest.mark.parametrize("line", [
    "XM1 a b c d sky130_fd_pr__nfet_01v8_lvt W=3 L=1.5 mult=3 m=4",
    "XM1 a b c d sky130_fd_pr__nfet_01v8_lvt W=3 L=1.5 m=4 mult=3",
    "XM1 a b c d sky130_fd_pr__nfet_01v8_lvt W=3 L=1.5 m=0",
    "XM1 a b c d sky130_fd_pr__nfet_01v8_lvt W=3 L=1.5 m=2.5",
    "Xreference vdd vss v_max v_min i0 walp_reference m=2",
    "XM1 a b c d sky130_fd_pr__nfet_01v8_lvt W = 3",
])
def test_netlists_that_cannot_be_split_fail(line):
    with pytest.raises(ci_budget.BudgetError):
        ci_budget.per_finger(line + "\n")


def test_a_finger_name_taken_already_fails():
    text = ("XM1 a b c d sky130_fd_pr__nfet_01v8_lvt W=3 L=1.5 m=2\n"
            "XM1_2 a b c d sky130_fd_pr__nfet_01v8_lvt W=3 L=1.5\n")
    with pytest.raises(ci_budget.BudgetError, match="twice"):
        ci_budget.per_finger(text)


# runs

def test_runs_of_a_row_with_corners_at_and_samples(toy):
    config, _ = toy
    config["spec"] = [row("r", "alpha.x", corners=["ss", "tt"], at={"cload": ["1p", "10p", "100p"]}, samples=4)]
    # samples replace a row's plain runs, at each of its corners and conditions
    assert len(points(config, "alpha")) == 2 * 3 * 4


def test_samples_without_corners_run_at_the_typical_corner_in_either_order(toy):
    config, _ = toy
    config["spec"] = [row("r", "alpha.x", samples=3)]
    assert {corner for corner, _, _ in points(config, "alpha")} == {"tt"}
    config["corner"] = config["corner"][::-1]
    assert {corner for corner, _, _ in points(config, "alpha")} == {"tt"}


def test_rows_of_one_bench_share_their_runs(toy):
    config, _ = toy
    config["spec"] = [row("a", "alpha.x", at={"cload": ["1p", "10p"]}),
                      row("b", "alpha.y", at={"cload": ["10p"]}, corners=["tt"]),
                      row("c", "alpha.z", samples=2)]
    runs = points(config, "alpha")
    # a: 2 corners x 2 loads; b is a's tt 10p; c's samples are runs of their own
    assert len(runs) == 4 + 2
    assert runs[("tt", (("cload", "10p"),), None)] == ["a", "b"]


def test_a_fault_simulates_its_row_alone(toy):
    config, table = toy
    config["fault"] = [{"name": "f", "patch": "f.patch", "build": "python3 -m walp.cells", "fails": "spec:alpha_row"}]
    result = ci_budget.predict(config, table)
    assert result["cpu_seconds"] == 2 * 102 + 3 * 50 + 2 * 102
    assert result["seconds"] == 477 + 2 * 102 / 2 + 60


@pytest.mark.parametrize("fails", ["drc", "spec:no_such_row"])
def test_a_fault_that_is_no_row_fails(toy, fails):
    config, table = toy
    config["fault"] = [{"name": "f", "patch": "f.patch", "fails": fails}]
    with pytest.raises(ci_budget.BudgetError, match="fails"):
        ci_budget.predict(config, table)


def test_a_row_at_an_unknown_corner_fails(toy):
    config, table = toy
    config["spec"][0]["corners"] = ["ff"]
    with pytest.raises(ci_budget.BudgetError, match="no corner ff"):
        ci_budget.predict(config, table)


# table

def test_a_bench_without_a_time_fails(toy):
    config, table = toy
    del table["bench"]["beta"]
    with pytest.raises(ci_budget.BudgetError, match="beta .*no time"):
        ci_budget.predict(config, table)


def test_a_row_of_an_unknown_bench_fails(toy):
    config, table = toy
    config["spec"].append(row("gamma_row", "gamma.x"))
    with pytest.raises(ci_budget.BudgetError, match="gamma"):
        ci_budget.predict(config, table)


def test_a_bench_not_written_is_counted_from_its_estimate(toy):
    config, table = toy
    config["spec"].append(row("gamma_row", "gamma.x"))
    table["bench"]["gamma"] = {"seconds": 10.0, "post_seconds": 0.0, "estimate": "test case"}
    result = ci_budget.predict(config, table)
    assert result["per_bench"]["gamma"] == 2 * 10
    assert any(line.startswith("* not written yet") and "gamma" in line for line in result["lines"])


def test_a_measured_time_for_a_bench_not_written_fails(toy):
    config, table = toy
    config["spec"].append(row("gamma_row", "gamma.x"))
    table["bench"]["gamma"] = {"seconds": 10.0, "post_seconds": 0.0, "measured": "test case"}
    with pytest.raises(ci_budget.BudgetError, match="no estimate"):
        ci_budget.predict(config, table)


def test_a_missing_step_fails(toy):
    config, table = toy
    del table["step"]["make_test"]
    with pytest.raises(ci_budget.BudgetError, match="make_test"):
        ci_budget.predict(config, table)


@pytest.mark.parametrize("path", [CASES / "garbled_times.toml", CASES / "no_such_table.toml"])
def test_a_garbled_or_missing_table_fails(path):
    with pytest.raises(ci_budget.BudgetError):
        ci_budget.read_table(path)
    assert ci_budget.main(["--config", str(TOY), "--table", str(path)]) == 2


@pytest.mark.parametrize("change", [
    lambda entry: entry.pop("seconds"),
    lambda entry: entry.update(seconds=-1.0),
    lambda entry: entry.update(seconds=float("nan")),
    lambda entry: entry.update(post_seconds="two"),
    lambda entry: entry.pop("measured"),
    lambda entry: entry.update(estimate="both"),
    lambda entry: entry.update(minutes=3),
])
def test_a_wrong_table_entry_fails(tmp_path, change):
    table = ci_budget.read_table(TOY_TIMES)
    change(table["bench"]["alpha"])
    path = tmp_path / "times.toml"
    ci_budget.write_table(path, table)
    with pytest.raises(ci_budget.BudgetError):
        ci_budget.read_table(path)


def test_the_table_reads_back_as_written(tmp_path):
    table = ci_budget.read_table(TOY_TIMES)
    path = tmp_path / "times.toml"
    ci_budget.write_table(path, table)
    assert ci_budget.read_table(path) == table
    assert path.read_text().startswith("# Written by python3 -m walp.ci_budget")


@pytest.mark.parametrize("path", [CASES / "garbled_config.toml", CASES / "no_such_config.toml"])
def test_a_garbled_or_missing_config_fails(path):
    with pytest.raises(ci_budget.BudgetError):
        ci_budget.read_config(path)
    assert ci_budget.main(["--config", str(path), "--table", str(TOY_TIMES)]) == 2


# prediction

def test_minutes_by_hand(toy):
    config, table = toy
    # alpha at both corners, 102 s a run; beta's 3 samples at tt, 50 s; two cores
    simulated = (2 * 102 + 3 * 50) / 2
    # venv, make test, cells and benches one after another; the six tool steps over two cores
    steps = 4 * 60 + 6 * 20 / 2
    result = ci_budget.predict(config, table)
    assert round(result["seconds"]) == round(simulated + steps) == 477
    assert "total: 8.0 min on 2 cores, within 45 min" in result["lines"][-1]


@pytest.mark.parametrize("margin, within", [(-1.0, True), (1.0, False)])
def test_just_under_the_limit_is_within_and_just_over_is_over(toy, margin, within):
    config, table = toy
    # alpha's runs and the steps stay; beta's three samples over two cores take the rest of 45 minutes, and the margin
    others = 2 * 102 / 2 + 4 * 60 + 6 * 20 / 2
    table["bench"]["beta"]["seconds"] = (45 * 60 - others + margin) * 2 / 3
    result = ci_budget.predict(config, table)
    assert result["within"] is within
    assert (" within 45 min" if within else " over 45 min") in result["lines"][-1]


@pytest.mark.parametrize("margin, within", [(-1.0, True), (1.0, False)])
def test_a_run_past_signoffs_time_out_is_over(toy, margin, within):
    config, table = toy
    config["spec"] = [row("a", "alpha.x", corners=["tt"])]
    table["bench"]["alpha"]["seconds"] = 30 * 60 + margin
    assert ci_budget.predict(config, table)["within"] is within


def test_main_exits_one_when_over(tmp_path):
    table = ci_budget.read_table(TOY_TIMES)
    table["bench"]["alpha"]["seconds"] = 45 * 60.0
    path = tmp_path / "times.toml"
    ci_budget.write_table(path, table)
    assert ci_budget.main(["--config", str(TOY), "--table", str(TOY_TIMES)]) == 0
    assert ci_budget.main(["--config", str(TOY), "--table", str(path)]) == 1



def test_an_estimate_that_no_row_names_is_said_and_not_counted(toy):
    config, table = toy
    table["bench"]["gamma"] = {"seconds": 10.0, "post_seconds": 0.0, "estimate": "test case"}
    result = ci_budget.predict(config, table)
    assert "gamma" not in result["per_bench"]
    assert any(line.startswith("estimated in the table but named by no row") and "gamma" in line for line in result["lines"])


@pytest.mark.parametrize("lines, span", [
    (["tran 0.1u 300u 0 50n"], 300),
    ([".tran 0.1u 2.3m"], 2300),
    (["tran 0.1u 2300u 0 50n", "alter @vin[pulse] = [ 0.65 1.15 300u 10n 10n 99.99u 200u ]", "tran 0.1u 700u 0 50n"], 3000),
    (["op", "wrdata x.txt v(out)"], None),
])
def test_simulated_span_adds_the_transients(lines, span):
    assert ci_budget.simulated_span(lines) == (pytest.approx(span) if span is not None else None)


def test_the_committed_table_covers_every_row():
    config = ci_budget.read_config(ci_budget.CONFIG)
    result = ci_budget.predict(config, ci_budget.read_table(ci_budget.TABLE))
    assert result["cpu_seconds"] > 0
