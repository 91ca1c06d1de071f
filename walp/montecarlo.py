import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/walp.toml"
LIMITS = ROOT / "signoff" / "walp.limits.toml"
OWN = ROOT / CONFIG
OUTPUT = ROOT / "build" / "montecarlo"
MISSED = re.compile(r"^row \S+, missed ")
COLUMNS = ("row", "where", "value", "unit", "netlist")


class MonteCarloError(Exception):
    pass


def sampled_row(limits, bench):
    """The one row with mismatch samples whose figure the bench prints."""
    rows = [row for row in limits.get("spec", []) if row.get("samples")
            and str(row.get("figure", "")).split(".")[0] == bench]
    if len(rows) != 1:
        names = ", ".join(row["name"] for row in rows) or "none"
        raise MonteCarloError(f"bench {bench!r} has {len(rows)} rows with samples ({names}), not one")
    row = rows[0]
    bounds = {sense: row[sense] for sense in ("min", "max") if sense in row}
    if not bounds:
        raise MonteCarloError(f"row {row['name']} has no min or max")
    for sense, value in bounds.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MonteCarloError(f"row {row['name']}: {sense} = {value!r} is not a number")
    return row["name"], bounds, row.get("unit", "")


def read_samples(path, row, corner):
    """(sample, value) of every mismatch sample of row at corner in signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise MonteCarloError(f"{path}: header {header!r} is not {','.join(COLUMNS)}")
        samples = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise MonteCarloError(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
            if fields[0] != row:
                continue
            # corner, the row's settings if it has an at, then the sample
            where = fields[1].split()
            if len(where) < 3 or where[-2] != "sample" or not where[-1].isdigit():
                raise MonteCarloError(f"{path}:{number}: {fields[1]!r} is not 'corner [settings] sample N'")
            try:
                value = float(fields[2])
            except ValueError:
                raise MonteCarloError(f"{path}:{number}: value {fields[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise MonteCarloError(f"{path}:{number}: value {fields[2]!r} is not finite")
            if where[0] == corner:
                samples.append((" ".join(where[1:-2]), int(where[-1]), value))
    if not samples:
        raise MonteCarloError(f"{path} holds no sample of {row} at {corner}")
    settings = sorted({setting for setting, _, _ in samples})
    if len(settings) > 1:
        raise MonteCarloError(f"{path}: samples of {row} at {corner} under {len(settings)} settings ({', '.join(settings)})")
    return [(sample, value) for _, sample, value in samples]


def past(value, bounds):
    return ("max" in bounds and value > bounds["max"]) or ("min" in bounds and value < bounds["min"])


def distance(value, bounds):
    """How far a value lies beyond the bounds (negative inside), in the row's unit."""
    beyond = []
    if "max" in bounds:
        beyond.append(value - bounds["max"])
    if "min" in bounds:
        beyond.append(bounds["min"] - value)
    return max(beyond)


def summarise(samples, bounds):
    if len(samples) < 2:
        raise MonteCarloError(f"{len(samples)} samples give no spread")
    values = [value for _, value in samples]
    worst = max(samples, key=lambda sample: distance(sample[1], bounds))
    return {
        "samples": len(values),
        "least": min(values),
        "median": statistics.median(values),
        "greatest": max(values),
        "sigma": statistics.stdev(values),
        "past_limit": sum(past(value, bounds) for value in values),
        "worst_sample": worst[0],
        "worst": worst[1],
    }


def report(bench, corner, seed, row, bounds, unit, found):
    limit = " and ".join(f"{'at most' if sense == 'max' else 'at least'} {value:g}" for sense, value in bounds.items())
    lines = [f"bench {bench}, corner {corner}, seed {seed}, row {row} ({limit} {unit})"]
    for key in ("samples", "least", "median", "greatest", "sigma", "past_limit", "worst_sample", "worst"):
        value = found[key]
        lines.append(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.4g}")
    return "\n".join(lines) + "\n"


def rows():
    """The [[spec]] rows of the locked limits and of the project's own configuration."""
    found = []
    for path in (LIMITS, OWN):
        with path.open("rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    return {"spec": found}


def run(bench, corner, samples, seed, jobs, schematic, output=OUTPUT):
    row, bounds, unit = sampled_row(rows(), bench)
    folder = Path(output) / f"{bench}_{corner}_seed{seed}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples), "--seed", str(seed),
               "-j", str(jobs), "--out", str(folder)] + (["--schematic"] if schematic else [])
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise MonteCarloError("signoff is not on PATH") from None
    (Path(output) / f"{bench}_{corner}_seed{seed}.log").write_text(result.stdout + result.stderr)
    # signoff sim exits 1 when a row misses, which a long run is for; any other failure stops the summary
    missed = any(MISSED.match(line) for line in result.stdout.splitlines())
    if result.returncode != 0 and not (result.returncode == 1 and missed):
        raise MonteCarloError(f"signoff sim exited with {result.returncode}:\n{(result.stdout + result.stderr)[-1500:]}")
    found = read_samples(folder / "spec" / "values.csv", row, corner)
    if len(found) != samples:
        raise MonteCarloError(f"signoff sim gave {len(found)} samples of {row} at {corner}, not {samples}")
    text = report(bench, corner, seed, row, bounds, unit, summarise(found, bounds))
    (Path(output) / f"{bench}_{corner}_seed{seed}.txt").write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m walp.montecarlo")
    parser.add_argument("--bench", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--schematic", action="store_true", help="the schematic even where a layout exists")
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        print("montecarlo: at least 2 samples", file=sys.stderr)
        return 1
    try:
        OUTPUT.mkdir(parents=True, exist_ok=True)
        print(run(arguments.bench, arguments.corner, arguments.samples, arguments.seed, arguments.jobs,
                  arguments.schematic), end="")
    except (OSError, MonteCarloError, tomllib.TOMLDecodeError) as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
