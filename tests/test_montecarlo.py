from pathlib import Path

import pytest

from walp import montecarlo

CASES = Path(__file__).parent / "cases" / "montecarlo"
MAX = {"max": 40.0}


def test_samples_of_one_corner_and_row():
    found = montecarlo.read_samples(CASES / "values.csv", "mismatch_sine", "ss_cold")
    assert found == [(10001, 38.2), (10002, 40.01), (10003, 33.5)]


def test_value_just_past_the_limit_is_counted():
    found = montecarlo.summarise(montecarlo.read_samples(CASES / "values.csv", "mismatch_sine", "ss_cold"), MAX)
    assert found["past_limit"] == 1
    assert (found["worst_sample"], found["worst"]) == (10002, 40.01)
    at_limit = montecarlo.summarise([(1, 40.0), (2, 39.0)], MAX)
    assert at_limit["past_limit"] == 0


@pytest.mark.parametrize("samples", [[(1, 31.0), (2, 36.0), (3, 33.0)], [(3, 33.0), (2, 36.0), (1, 31.0)]])
def test_least_greatest_and_worst_in_both_orders(samples):
    found = montecarlo.summarise(samples, MAX)
    assert (found["least"], found["median"], found["greatest"]) == (31.0, 33.0, 36.0)
    assert (found["worst_sample"], found["worst"]) == (2, 36.0)
    assert found["sigma"] == pytest.approx(2.5166, abs=1e-4)


@pytest.mark.parametrize("samples", [[(1, 0.2), (2, 0.1)], [(2, 0.1), (1, 0.2)]])
def test_lower_bound_counts_and_picks_the_least(samples):
    found = montecarlo.summarise(samples, {"min": 0.15})
    assert found["past_limit"] == 1
    assert (found["worst_sample"], found["worst"]) == (2, 0.1)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(montecarlo.MonteCarloError, match="missing"):
        montecarlo.read_samples(tmp_path / "values.csv", "mismatch_sine", "ss_cold")


@pytest.mark.parametrize("name, match", [("garbled.csv", "not a number"), ("bad_where.csv", "sample N'"),
                                         ("bad_header.csv", "header")])
def test_garbled_values_file_fails(name, match):
    with pytest.raises(montecarlo.MonteCarloError, match=match):
        montecarlo.read_samples(CASES / name, "mismatch_sine", "ss_cold")


def test_samples_of_a_row_with_settings():
    found = montecarlo.read_samples(CASES / "values.csv", "mismatch_rest", "tt")
    assert found == [(1, 0.8787), (2, 1.015)]


def test_samples_under_two_settings_fail():
    with pytest.raises(montecarlo.MonteCarloError, match="2 settings"):
        montecarlo.read_samples(CASES / "two_settings.csv", "mismatch_rest", "tt")


def test_own_rows_are_read():
    names = [row["name"] for row in montecarlo.rows()["spec"]]
    assert "mismatch_sine" in names and "mismatch_rest" in names
    assert montecarlo.sampled_row(montecarlo.rows(), "rest")[0] == "mismatch_rest"


def test_no_sample_at_the_corner_fails():
    with pytest.raises(montecarlo.MonteCarloError, match="no sample"):
        montecarlo.read_samples(CASES / "values.csv", "mismatch_sine", "ff_cold")


def test_one_sample_gives_no_spread():
    with pytest.raises(montecarlo.MonteCarloError, match="no spread"):
        montecarlo.summarise([(1, 30.0)], MAX)


def test_row_of_the_bench_from_the_limits():
    limits = {"spec": [{"name": "sine_error", "figure": "sine.error_mv", "max": 40},
                       {"name": "mismatch_sine", "figure": "sine.error_mv", "max": 40, "samples": 20, "unit": "mV"}]}
    assert montecarlo.sampled_row(limits, "sine") == ("mismatch_sine", {"max": 40}, "mV")
    with pytest.raises(montecarlo.MonteCarloError, match="0 rows"):
        montecarlo.sampled_row(limits, "step")


def test_locked_limits_give_the_sine_row():
    import tomllib
    with montecarlo.LIMITS.open("rb") as handle:
        limits = tomllib.load(handle)
    assert montecarlo.sampled_row(limits, "sine")[0] == "mismatch_sine"


FAKE = """#!/bin/sh
# stands for signoff sim: writes the case's values into --out and exits with {code}
while [ $# -gt 0 ]; do
    if [ "$1" = "--out" ]; then out=$2; fi
    shift
done
mkdir -p "$out/spec"
cp {values} "$out/spec/values.csv"
echo "{line}"
exit {code}
"""


def fake_signoff(folder, code, line, values=CASES / "values.csv"):
    path = folder / "bin" / "signoff"
    path.parent.mkdir()
    path.write_text(FAKE.format(code=code, line=line, values=values))
    path.chmod(0o755)
    return str(path.parent)


@pytest.mark.parametrize("code, line", [(0, "row mismatch_sine, met on the schematic: 40.01 mV"),
                                        (1, "row mismatch_sine, missed on the schematic: 40.01 mV")])
def test_run_reads_a_missed_or_met_row(tmp_path, monkeypatch, code, line):
    monkeypatch.setenv("PATH", fake_signoff(tmp_path, code, line), prepend=":")
    text = montecarlo.run("sine", "ss_cold", 3, 1, 1, True, output=tmp_path)
    assert "past_limit = 1" in text and "worst_sample = 10002" in text
    assert (tmp_path / "sine_ss_cold_seed1.txt").read_text() == text


@pytest.mark.parametrize("code, line", [(1, "SIGNOFF ERROR: no bench"), (2, "row mismatch_sine, missed on it")])
def test_run_fails_when_signoff_fails(tmp_path, monkeypatch, code, line):
    monkeypatch.setenv("PATH", fake_signoff(tmp_path, code, line), prepend=":")
    with pytest.raises(montecarlo.MonteCarloError, match=f"exited with {code}"):
        montecarlo.run("sine", "ss_cold", 3, 1, 1, True, output=tmp_path)


def test_run_fails_on_a_missing_sample(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_signoff(tmp_path, 0, "row mismatch_sine, met"), prepend=":")
    with pytest.raises(montecarlo.MonteCarloError, match="3 samples of mismatch_sine at ss_cold, not 4"):
        montecarlo.run("sine", "ss_cold", 4, 1, 1, True, output=tmp_path)


def test_run_fails_without_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(montecarlo.MonteCarloError, match="not on PATH"):
        montecarlo.run("sine", "ss_cold", 3, 1, 1, True, output=tmp_path)
