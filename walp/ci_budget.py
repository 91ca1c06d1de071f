import argparse
import datetime
import itertools
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from walp.resistor_tc import joined_lines

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "walp.toml"
TABLE = ROOT / "walp" / "ci_budget_times.toml"
OUTPUT = ROOT / "build" / "ci_budget"
NETLISTS = {"walp_reference": ROOT / "build" / "netlist" / "walp_reference.spice",
            "walp_follower": ROOT / "build" / "netlist" / "walp_follower.spice"}
# a cell's netlist holds the cells it instantiates before its own
NEEDS = {"walp_reference": ("walp_reference",), "walp_follower": ("walp_reference", "walp_follower")}

# the lock's slowest corner for the circuit, not always for the simulator: every corner's runs are costed at its time
CORNER = "ss_cold"
CLOAD = "10p"
CORES = 2
LIMIT_MINUTES = 45
# runs at once while measuring, on a machine that other work shares
PARALLEL = 4
# signoff's time-out of one run, unless a bench sets minutes
RUN_MINUTES = 30
SIZES = ("area_um2", "width_um", "height_um")
KIT_MODEL = re.compile(r"sky130_fd_pr__\w+$", re.IGNORECASE)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NGSPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small"
                           r"|no such command|Unable to open input file|^Undefined parameter", re.MULTILINE)

# the same start-up lines as signoff's own build/signoff/NAME/spice/.spiceinit for sky130
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

# steps of .ci/run besides the benches; parallel ones are tool runs that signoff spreads over the cores
STEPS = {
    "venv": ("python3.11 -m venv and pip install -r requirements.txt", False),
    "make_test": ("make test", False),
    "cells": ("python3 -m walp.cells", False),
    "benches": ("python3 -m walp.benches", False),
    "cells_drc": ("signoff's Magic and KLayout DRC of the library", True),
    "cells_lvs": ("signoff's netgen LVS of each cell", True),
    "cells_pex": ("signoff's Magic extraction of each cell", True),
    "follower_drc": ("DRC of walp_follower", True),
    "follower_lvs": ("LVS of walp_follower", True),
    "follower_pex": ("R+C extraction of walp_follower", True),
}

# Benches that the lock's rows name and that are not written yet, each costed from a measured bench.
# The spans are what each bench will need as we see it now; the loop bench's point counts are assumed.
LOOP_OP_POINTS = 100          # an operating point with gmin and source stepping, in transient points' cost
LOOP_AC_POINTS = 181          # ac dec 20 from 1 Hz to 1 GHz
LOOP_SWEEPS = 2               # voltage and current injection at each bias
LOOP_BIAS_STATES = 2          # bias held at its minimum and at its maximum
LEAD_IN_US = 300              # walp.benches.FIRST_EDGE_US
TRIP_RAMP_US = 2000           # one slow ramp up and one down, at the dc bench's rate


class BudgetError(ValueError):
    pass


# numbers

def spice_number(text):
    match = NUMBER.fullmatch(text.strip().lower().removesuffix("s"))
    if not match:
        raise BudgetError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE[match.group(2) or ""]


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BudgetError(f"{what} = {value!r} is not a positive number")
    return float(value)


def whole(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BudgetError(f"{what} = {value!r} is not a whole number")
    return value


# per-finger netlist

def instance_fields(line):
    """(name, positional tokens, parameters as (key, text) pairs) of an instance line."""
    tokens = line.split()
    if "=" in tokens or any(token.startswith("=") or token.endswith("=") for token in tokens):
        raise BudgetError(f"parameter with spaces around '=' not understood: {line.strip()!r}")
    positional = [token for token in tokens[1:] if "=" not in token]
    parameters = [tuple(token.split("=", 1)) for token in tokens[1:] if "=" in token]
    return tokens[0], positional, parameters


def finger_count(name, parameters):
    counts = {}
    for key, text in parameters:
        if key.lower() in ("m", "mult"):
            try:
                value = spice_number(text)
            except BudgetError:
                value = math.nan
            if not (value >= 1 and value == int(value)):
                raise BudgetError(f"{name}: {key}={text} is not a whole count of at least 1")
            counts[key.lower()] = int(value)
    if len(set(counts.values())) > 1:
        raise BudgetError(f"{name}: m={counts['m']} and mult={counts['mult']} differ")
    return next(iter(counts.values()), 1)


def per_finger(text):
    """The netlist with every kit device of N fingers as N single-finger instances, and its counts."""
    lines, scope, names = [], "", {"": set()}
    counts = {"instances": 0, "fingers": 0, "own_instances": 0, "devices": {}}
    for line in joined_lines(text):
        first = line.split()[0].lower() if line.split() else ""
        if first == ".subckt":
            scope = line.split()[1]
            names[scope] = set()
        if first == ".ends":
            scope = ""
        if not first or first[0] in "*." or first[0] not in "xmrcdlq":
            lines.append(line)
            continue
        name, positional, parameters = instance_fields(line)
        model = positional[-1] if positional else ""
        kit = first[0] == "x" and KIT_MODEL.fullmatch(model)
        number = finger_count(name, parameters)
        if not kit:
            if any(key.lower() in ("m", "mult") for key, _ in parameters):
                raise BudgetError(f"{name}: m= or mult= on an instance of {model or 'a device'}, which is no kit model;"
                                  " only the kit's devices are split into fingers")
            copies = [name]
            counts["own_instances"] += first[0] == "x"
        else:
            copies = [f"{name}_{finger}" for finger in range(1, number + 1)] if number > 1 else [name]
            counts["instances"] += len(copies)
            if "fet" in model.lower():
                counts["fingers"] += len(copies)
                counts["devices"][f"{scope}/{name}"] = len(copies)
        kept = " ".join(positional + [f"{key}={value}" for key, value in parameters if key.lower() not in ("m", "mult")])
        for copy in copies:
            if copy.lower() in names[scope]:
                raise BudgetError(f"instance {copy} appears twice in {scope or 'the top level'}")
            names[scope].add(copy.lower())
            lines.append(f"{copy} {kept}")
    left = [line for line in lines if re.search(r"(?i)(^|\s)(m|mult)=", line) and not line.lstrip().startswith(("*", "."))]
    if left:
        raise BudgetError(f"m= or mult= left in {left[0]!r}")
    return "\n".join(lines) + "\n", counts


def write_netlists(folder=OUTPUT, split=True):
    """Per-finger netlists of walp_reference and walp_follower in folder, with their counts; or, not split, the
    schematic's as they are."""
    texts = {}
    for cell, path in NETLISTS.items():
        try:
            texts[cell] = path.read_text()
        except OSError as error:
            raise BudgetError(f"{path}: {error.strerror}; make cells writes it") from None
    folder.mkdir(parents=True, exist_ok=True)
    written = {}
    for cell, needs in NEEDS.items():
        whole_text = "".join(texts[name] for name in needs)
        text, counts = per_finger(whole_text)
        path = folder / f"{cell}.{'fingers' if split else 'schematic'}.spice"
        if split:
            path.write_text(f"* {cell} with one instance per finger, written by python3 -m walp.ci_budget\n" + text)
        else:
            path.write_text(whole_text)
            counts = counts | {"instances": kit_instances(whole_text)}
        written[cell] = (path, counts)
    return written


def describe(counts):
    largest = sorted(counts["devices"].items(), key=lambda item: (-item[1], item[0]))[:3]
    devices = ", ".join(f"{name.split('/')[-1]} {number}" for name, number in largest)
    return (f"{counts['instances']} kit instances, {counts['fingers']} transistor fingers"
            f" (largest: {devices}); {counts['own_instances']} instances of our own cells kept whole")


# configuration

def read_toml(path, what):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path}: garbled {what}: {error}") from None


def read_config(path, root=None, seen=()):
    """The configuration with its included files added in, as signoff reads it."""
    path = Path(path)
    root = Path(root) if root else path.resolve().parent.parent
    if path.resolve() in seen:
        raise BudgetError(f"{path} includes itself")
    data = read_toml(path, "configuration")
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        if not isinstance(name, str):
            raise BudgetError(f"{path}: include = {included!r} is not a path")
        other = read_config(root / name, root, (*seen, path.resolve()))
        for key, value in other.items():
            if isinstance(value, list) and isinstance(data.get(key, []), list):
                data[key] = data.get(key, []) + value
            elif key in data:
                raise BudgetError(f"{root / name}: {key} is set in {path} too")
            else:
                data[key] = value
    return data


def entries(config, key, where="the configuration"):
    found = config.get(key, [])
    if not isinstance(found, list) or not all(isinstance(entry, dict) for entry in found):
        raise BudgetError(f"{where}: [[{key}]] is not a list of tables")
    for entry in found:
        if not isinstance(entry.get("name"), str) and key != "fault":
            raise BudgetError(f"{where}: a [[{key}]] has no name")
    return found


def typical(corners):
    """The corner that signoff draws a row's samples at when the row names no corners."""
    plain = [corner for corner in corners
             if corner.get("process") == "tt" and all(corner.get(part, "typ") == "typ" for part in ("res", "cap", "hbt"))]
    return (plain or corners)[0]["name"]


def row_points(row, corners, benches, cells):
    """(bench, [(corner, conditions, sample)]) of one [[spec]] row; bench is None for a size row."""
    name, figure = row["name"], row.get("figure")
    if not isinstance(figure, str) or "." not in figure:
        raise BudgetError(f"row {name}: figure {figure!r} is not BENCH.NAME or CELL.area_um2")
    source, quantity = figure.split(".", 1)
    if source in cells and source not in benches and quantity in SIZES:
        return None, []
    names = [corner["name"] for corner in corners]
    chosen = row.get("corners", names)
    if not isinstance(chosen, list) or not chosen or not all(isinstance(one, str) for one in chosen):
        raise BudgetError(f"row {name}: corners = {chosen!r} is not a list of corner names")
    if unknown := [one for one in chosen if one not in names]:
        raise BudgetError(f"row {name}: no corner {', '.join(unknown)}")
    samples = whole(row.get("samples", 0), f"row {name}: samples")
    at = row.get("at", {})
    if not isinstance(at, dict):
        raise BudgetError(f"row {name}: at = {at!r} is not a table")
    at = {key.lower(): value if isinstance(value, list) else [value] for key, value in sorted(at.items())}
    if any(not values for values in at.values()):
        raise BudgetError(f"row {name}: at has an empty list")
    # signoff runs a row's samples in place of its plain runs, at its corners or else the typical one
    if samples and "corners" not in row:
        chosen = [typical(corners)]
    seeds = list(range(1, samples + 1)) or [None]
    combinations = [tuple(zip(at, values)) for values in itertools.product(*at.values())]
    return source, [(corner, combination, seed) for corner in dict.fromkeys(chosen)
                    for combination in combinations for seed in seeds]


def plan(config):
    """Runs of the configuration: {bench: {point: [rows]}} shared between rows, and the faults' own runs."""
    corners = entries(config, "corner")
    if not corners:
        raise BudgetError("the configuration has no [[corner]]")
    benches = {bench["name"]: bench for bench in entries(config, "bench")}
    library = config.get("library", {}).get("cells", [])
    cells = set(library) | {cell["name"] for cell in entries(config, "cell")}
    rows, runs = {}, {}
    for row in entries(config, "spec"):
        if row["name"] in rows:
            raise BudgetError(f"row {row['name']} appears twice")
        bench, points = row_points(row, corners, benches, cells)
        rows[row["name"]] = (bench, points)
        for point in points:
            runs.setdefault(bench, {}).setdefault(point, []).append(row["name"])
    faults = []
    for number, fault in enumerate(entries(config, "fault"), start=1):
        label = fault.get("name") or Path(str(fault.get("patch", f"fault {number}"))).stem
        target = fault.get("fails", "")
        if not (isinstance(target, str) and target.startswith("spec:") and target[5:] in rows):
            raise BudgetError(f"fault {label}: fails = {target!r} is no spec:ROW of this configuration;"
                              " only faults that re-simulate a row can be costed")
        build = fault.get("build")
        if build is not None and not isinstance(build, str):
            raise BudgetError(f"fault {label}: build = {build!r} is not a command")
        bench, points = rows[target[5:]]
        faults.append({"name": label, "row": target[5:], "bench": bench, "runs": len(points), "build": build})
    return benches, runs, faults


# table

BENCH_KEYS = {"seconds", "post_seconds", "cpu_seconds", "simulated_us", "points", "measured", "estimate", "date", "commit",
              "uncommitted_changes", "load_average"}
STEP_KEYS = {"seconds", "command", "parallel", "measured", "estimate"}


def read_table(path):
    if not Path(path).exists():
        raise BudgetError(f"{path}: no table of times; python3 -m walp.ci_budget --measure writes it")
    table = read_toml(path, "table of times")
    for section, keys in (("bench", BENCH_KEYS), ("step", STEP_KEYS)):
        group = table.get(section, {})
        if not isinstance(group, dict):
            raise BudgetError(f"{path}: [{section}] is not a table of entries")
        for name, entry in group.items():
            where = f"{path}: {section} {name}"
            if not isinstance(entry, dict):
                raise BudgetError(f"{where} is not a table")
            if unknown := set(entry) - keys:
                raise BudgetError(f"{where}: unknown key {', '.join(sorted(unknown))}")
            positive(entry.get("seconds"), f"{where}: seconds")
            if section == "bench":
                post = entry.get("post_seconds")
                if isinstance(post, bool) or not isinstance(post, (int, float)) or not math.isfinite(post) or post < 0:
                    raise BudgetError(f"{where}: post_seconds = {post!r} is not a number of seconds")
            elif not isinstance(entry.get("parallel"), bool):
                raise BudgetError(f"{where}: parallel = {entry.get('parallel')!r} is not true or false")
            said = [key for key in ("measured", "estimate") if isinstance(entry.get(key), str) and entry[key].strip()]
            if len(said) != 1:
                raise BudgetError(f"{where}: needs either measured = \"how\" or estimate = \"how it was derived\"")
    return table


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float):
        text = f"{value:.6g}"
        return text if not math.isfinite(value) or "e" in text or "." in text else f"{text}.0"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(one) for one in value) + "]"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    return str(value)


def write_table(path, table):
    lines = ["# Written by python3 -m walp.ci_budget: --measure writes [benches] and [bench.*], --measure-steps",
             "# writes [steps] and [step.*]. Do not edit by hand. seconds is the wall clock of one run; an entry",
             "# says how it was measured, or carries an estimate with how it was derived."]
    for section, group in (("benches", "bench"), ("steps", "step")):
        if section in table:
            lines += ["", f"[{section}]"] + [f"{key} = {toml_value(value)}" for key, value in table[section].items()]
        for name, entry in sorted(table.get(group, {}).items()):
            lines += ["", f"[{group}.{name}]"] + [f"{key} = {toml_value(value)}" for key, value in entry.items()]
    partial = Path(path).with_name(f".{Path(path).name}.partial")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, path)


def existing_table(path):
    return read_table(path) if Path(path).exists() else {}


def provenance():
    def git(*argv):
        done = subprocess.run(["git", *argv], cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            raise BudgetError(f"git {' '.join(argv)}: {done.stderr.strip()}")
        return done.stdout.strip()

    return {"date": datetime.datetime.now().astimezone().isoformat(timespec="seconds"), "commit": git("rev-parse", "HEAD"),
            "uncommitted_changes": bool(git("status", "--porcelain", "--untracked-files=no", "--", ".",
                                            f":!{TABLE.relative_to(ROOT)}"))}


# prediction

def predict(config, table, cores=CORES, limit_minutes=LIMIT_MINUTES):
    benches, runs, faults = plan(config)
    times = table.get("bench", {})
    lines, cpu, estimated, over_limit = [], 0.0, {}, {}
    width = 1 + max([len(name) for name in runs] + [len(f"fault {fault['name']}") for fault in faults] + [5])
    lines.append(f"{'bench':<{width}}  {'runs':>5}  {'s/run':>7}  {'CPU s':>8}  rows")

    def cost(bench, rows):
        if bench not in times:
            if bench in benches:
                raise BudgetError(f"bench {bench} of row {rows[0]} has no time in the table; run --measure")
            raise BudgetError(f"row {rows[0]} names bench {bench}, which is neither a [[bench]] nor in the table")
        entry = times[bench]
        if bench not in benches and "estimate" not in entry:
            raise BudgetError(f"bench {bench} of row {rows[0]} is not written, and its time in the table is no estimate")
        if "estimate" in entry:
            estimated[bench] = bench not in benches
        minutes = benches.get(bench, {}).get("minutes", RUN_MINUTES)
        if entry["seconds"] > positive(minutes, f"bench {bench}: minutes") * 60:
            over_limit[bench] = f"{bench} ({entry['seconds']:.0f} s a run, signoff stops a run at {minutes:g} min)"
        return entry["seconds"] + entry["post_seconds"]

    per_bench = {}
    rows_of, each_of = {}, {}
    for bench in sorted(runs):
        rows_of[bench] = list(dict.fromkeys(row for names in runs[bench].values() for row in names))
        each_of[bench] = cost(bench, rows_of[bench])
        per_bench[bench] = len(runs[bench]) * each_of[bench]
        cpu += per_bench[bench]
    for bench in sorted(runs, key=lambda name: (-per_bench[name], name)):
        mark = "*" if "estimate" in times[bench] else " "
        lines.append(f"{bench + mark:<{width}}  {len(runs[bench]):>5}  {each_of[bench]:>7.1f}  {per_bench[bench]:>8.0f}"
                     f"  {' '.join(rows_of[bench])}")
    for fault in faults:
        if fault["bench"] is None:
            continue
        each = cost(fault["bench"], [fault["row"]])
        cpu += fault["runs"] * each
        label = f"fault {fault['name']}"
        lines.append(f"{label:<{width}}  {fault['runs']:>5}  {each:>7.1f}  {fault['runs'] * each:>8.0f}  {fault['row']} alone,"
                     f" bench {fault['bench']}")
    simulated = cpu / cores
    lines.append(f"simulations: {cpu:.0f} CPU s on {cores} cores = {simulated / 60:.1f} min")

    steps, serial, spread = table.get("step", {}), 0.0, 0.0
    builds = [fault["build"] for fault in faults if fault["build"]]
    for name in [*STEPS, *builds]:
        entry = steps.get(name) or next((step for step in steps.values() if step.get("command") == name), None)
        if entry is None:
            raise BudgetError(f"step {name} has no time in the table; run --measure-steps")
        share = entry["seconds"] / cores if entry["parallel"] else entry["seconds"]
        serial += 0 if entry["parallel"] else share
        spread += share if entry["parallel"] else 0
        label = name if name in STEPS else f"fault build {name}"
        lines.append(f"step {label}: {entry['seconds']:.0f} s{f' over {cores} cores' if entry['parallel'] else ''}"
                     f"{' (estimate)' if 'estimate' in entry else ''}")
    total = simulated + serial + spread
    lines.append(f"steps: {(serial + spread) / 60:.1f} min")
    if planned := sorted(name for name, unwritten in estimated.items() if unwritten):
        lines.append(f"* not written yet, so estimated in the table with how each was derived: {', '.join(planned)}")
    if unused := sorted(name for name, entry in times.items() if "estimate" in entry and name not in runs):
        lines.append(f"estimated in the table but named by no row, so not counted: {', '.join(unused)}")
    if unmeasured := sorted(name for name, unwritten in estimated.items() if not unwritten):
        lines.append(f"* written but estimated, not measured: {', '.join(unmeasured)}; --measure times them")
    wall = [entry for entry in times.values() if "cpu_seconds" in entry]
    if wall and (load := sum(entry["seconds"] for entry in wall) / sum(entry["cpu_seconds"] for entry in wall)) > 1.05:
        lines.append(f"the measured wall clock is {100 * (load - 1):.0f} % over the runs' CPU time: the machine was busy")
    if over_limit:
        lines.append(f"over signoff's time-out of one run: {'; '.join(over_limit.values())}")
    within = total <= limit_minutes * 60 and not over_limit
    verdict = "within" if within else "over"
    margin = abs(total - limit_minutes * 60)
    lines.append(f"total: {total / 60:.1f} min on {cores} cores, {verdict} {limit_minutes:g} min"
                 f" ({margin:.0f} s {'to spare' if total <= limit_minutes * 60 else 'over'})")
    return {"lines": lines, "seconds": total, "cpu_seconds": cpu, "per_bench": per_bench, "within": within}


# measure

def corner_entry(config, name):
    found = [corner for corner in entries(config, "corner") if corner["name"] == name]
    if not found:
        raise BudgetError(f"the configuration has no corner {name}")
    return found[0]


def library_section(path, name):
    """The cards of a section of the kit's model library, with whole paths, and the sections it calls written out."""
    try:
        text = path.read_text()
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}") from None
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise BudgetError(f"{path}: no section {name}")
    for line in match.group(1).split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from library_section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(corner, pdk_root):
    """The kit's model cards of a corner, as signoff loads them for sky130."""
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = list(library_section(library, corner["process"]))
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    # the kit pairs its passive corners with typical transistors only, so signoff swaps them in
    if res != "typ":
        text = "\n".join(lines).replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        lines = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}").split("\n")
    return lines


def header(corner, models, parameters=()):
    """Models, seed, temperature and parameters of a corner, written as signoff writes its header."""
    return [*models, ".option seed=1 ", f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
            *(f".param {name}={value}" for name, value in parameters)]


def describe_corner(corner):
    parts = [part for part in ("res", "cap") if corner.get(part, "typ") != "typ"]
    return ", ".join([corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                      *(f"{part} {corner[part]}" for part in parts)])


def deck_body(path):
    """A deck's lines less its title, comments and .end; the decks of our benches load no files of their own."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}; make benches writes it") from None
    kept = []
    for line in (line.strip() for line in lines[1:]):
        if not line or line.startswith("*") or line.lower() == ".end":
            continue
        if re.match(r"\.(inc\w*|lib|subckt)\b", line, re.IGNORECASE):
            raise BudgetError(f"{path}: {line!r}: a deck that loads files or defines cells is not timed here")
        kept.append(re.sub(r"\s+(\$\s|;).*", "", line.replace("$ROOT", str(ROOT))))
    return kept


def simulated_span(body):
    # every tran starts again from zero, so the spans of a deck with several add up
    stops = [spice_number(match.group(1)) for line in body if (match := re.match(r"(?i)\.?tran\s+\S+\s+(\S+)", line))]
    return sum(stops) * 1e6 if stops else None


def environment(folder, corner, parameters, netlist, header_path, run_folder):
    spice = folder / "spice"
    spice.mkdir(parents=True, exist_ok=True)
    (spice / ".spiceinit").write_text("\n".join([*SPICEINIT, f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]) + "\n")
    told = {"process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"], "res": corner.get("res", "typ"),
            "cap": corner.get("cap", "typ"), "hbt": "typ", "corner": corner["name"], "seed": "", "dir": run_folder,
            "netlist": netlist, "header": header_path, **dict(parameters)}
    path = f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}"
    return dict(os.environ, PATH=path, SPICE_USERINIT_DIR=str(spice), PDK="sky130A", OMP_NUM_THREADS="1",
                OPENBLAS_NUM_THREADS="1", **{f"SIGNOFF_{key.upper()}": str(value) for key, value in told.items()})


def timed(argv, cwd, log, env, minutes):
    """(wall seconds, CPU seconds of the process and its children, exit code) of one command."""
    started = time.monotonic()
    with open(log, "w") as output:
        process = subprocess.Popen(argv, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT, start_new_session=True)
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() - started > minutes * 60:
            os.killpg(process.pid, signal.SIGKILL)
            os.wait4(process.pid, 0)
            raise BudgetError(f"{' '.join(map(str, argv))} had not finished after {minutes} min; see {log}")
        time.sleep(0.02)
    process.returncode = os.waitstatus_to_exitcode(status)
    return time.monotonic() - started, usage.ru_utime + usage.ru_stime, process.returncode


def measured_benches(config):
    return [bench for bench in entries(config, "bench")
            if set([bench.get("cell")] if isinstance(bench.get("cell"), str) else bench.get("cell", [])) & set(NEEDS)]


def measure_bench(bench, corner, netlists, pdk_root, folder, minutes):
    name = bench["name"]
    cells = [bench["cell"]] if isinstance(bench["cell"], str) else bench["cell"]
    cell = "walp_follower" if "walp_follower" in cells else "walp_reference"
    run = folder / "measure" / name
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    shutil.copyfile(netlists[cell][0], run / "cells.spice")
    body = deck_body(ROOT / bench["deck"]) if "deck" in bench else []
    uses_load = any("{cload}" in line.replace(" ", "") for line in body)
    parameters = [("cload", CLOAD)] if uses_load else []
    models = model_lines(corner, pdk_root)
    lines = header(corner, models, parameters)
    env = environment(folder, corner, parameters, run / "cells.spice", run / "header.spice", run)
    if "deck" in bench:
        # signoff's own tail: the parameters again, and spares against an ngspice fault with parameters set twice
        tail = [f".param vdd={corner['vdd']}", *(f".param {key}={value}" for key, value in parameters),
                *(line for line in models if line.startswith(".param")),
                ".param " + " ".join(f"signoff_spare{number}=0" for number in range(100))]
        text = [f"* run at {describe_corner(corner)}", *lines, ".include cells.spice", *body, *tail, ".end"]
        (run / "run.sp").write_text("\n".join(text) + "\n")
        seconds, cpu, code = timed(["ngspice", "-b", "run.sp"], run, run / "run.log", env, minutes)
        log = (run / "run.log").read_text(errors="replace")
        errors = [line.strip() for line in log.splitlines() if NGSPICE_ERROR.search(line)]
        points = sum(int(count) for count in re.findall(r"No\. of Data Rows\s*:\s*(\d+)", log))
        if code or errors or not points:
            raise BudgetError(f"bench {name}: ngspice failed ({errors[0] if errors else f'exit {code}'}); see {run / 'run.log'}")
        entry = {"seconds": round(seconds, 2), "cpu_seconds": round(cpu, 2), "post_seconds": 0.0,
                 "simulated_us": simulated_span(body), "points": points}
        if "post" in bench:
            post, _, code = timed(["bash", "-e", "-o", "pipefail", "-c", bench["post"]], ROOT, run / "post.log", env, minutes)
            if code:
                raise BudgetError(f"bench {name}: its post failed with exit {code}; see {run / 'post.log'}")
            entry["post_seconds"] = round(post, 2)
        entry["measured"] = (f"ngspice -b, one thread, at {corner['name']}{' with cload = ' + CLOAD if uses_load else ''}"
                             f" on {netlists[cell][0].relative_to(ROOT)}{'; post timed apart' if 'post' in bench else ''}")
    else:
        (run / "header.spice").write_text(f"* {corner['name']}\n" + "\n".join(lines) + "\n")
        seconds, cpu, code = timed(["bash", "-e", "-o", "pipefail", "-c", bench["command"]], ROOT, run / "command.log", env,
                                   minutes)
        if code:
            raise BudgetError(f"bench {name}: its command failed with exit {code}; see {run / 'command.log'}")
        entry = {"seconds": round(seconds, 2), "cpu_seconds": round(cpu, 2), "post_seconds": 0.0,
                 "measured": f"its command with its ngspice runs, one thread each, at {corner['name']}"
                             f" on {netlists[cell][0].relative_to(ROOT)}"}
    return name, {key: value for key, value in entry.items() if value is not None}


def estimates(times):
    """Times of the benches that the lock names and that are not written yet, from measured ones."""
    for needed in ("idle", "dc"):
        if needed not in times or "measured" not in times[needed] or "simulated_us" not in times[needed]:
            raise BudgetError(f"the estimates need a measured {needed} bench")
    idle, dc = times["idle"], times["dc"]

    def per_us(entry):
        return entry["seconds"] / entry["simulated_us"]

    loop_points = LOOP_BIAS_STATES * (LOOP_OP_POINTS + LOOP_SWEEPS * LOOP_AC_POINTS)
    per_point = idle["seconds"] / idle["points"]
    trip_us = LEAD_IN_US + TRIP_RAMP_US
    return {
        "trip": {"seconds": round(per_us(dc) * trip_us, 2), "post_seconds": dc["post_seconds"],
                 "estimate": f"{trip_us} us at dc's measured {per_us(dc):.4g} s per simulated us: {LEAD_IN_US} us lead-in"
                             f" and a slow ramp up and down of {TRIP_RAMP_US} us"},
        "loop": {"seconds": round(per_point * loop_points, 2), "post_seconds": 0.0,
                 "estimate": f"{loop_points} transient points' cost at idle's measured {per_point:.4g} s per point:"
                             f" {LOOP_BIAS_STATES} bias states, each an operating point (costed as {LOOP_OP_POINTS} points)"
                             f" and {LOOP_SWEEPS} AC sweeps of {LOOP_AC_POINTS} points"},
    }


def measure(config, pdk_root, table_path, folder=OUTPUT, parallel=PARALLEL, minutes=60, only=None, schematic=False):
    netlists = write_netlists(folder, split=not schematic)
    counts = netlists["walp_follower"][1]
    print(f"ci_budget: {netlists['walp_follower'][0].relative_to(ROOT)}: {describe(counts)}")
    corner = corner_entry(config, CORNER)
    chosen = [bench for bench in measured_benches(config) if not only or bench["name"] in only]
    measured_names = {bench["name"] for bench in measured_benches(config)}
    if only and (unknown := set(only) - {bench["name"] for bench in chosen}):
        raise BudgetError(f"no bench {', '.join(sorted(unknown))} on walp_follower or walp_reference")
    table = existing_table(table_path)
    # the one-minute load average as the runs start
    run = provenance() | {"load_average": round(os.getloadavg()[0], 2)}

    # the longest first, so that the last to finish is short: by the last time, or else by the simulated span
    def length(bench):
        if bench["name"] in table.get("bench", {}):
            return table["bench"][bench["name"]]["seconds"]
        return (simulated_span(deck_body(ROOT / bench["deck"])) or 0) if "deck" in bench else 0

    order = sorted(chosen, key=lambda bench: -length(bench))
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        jobs = [pool.submit(measure_bench, bench, corner, netlists, pdk_root, folder, minutes) for bench in order]
        times = {}
        for job in jobs:
            name, entry = job.result()
            times[name] = entry | run
            print(f"ci_budget: {name}: {entry['seconds']:.1f} s (CPU {entry['cpu_seconds']:.1f} s)", flush=True)
    times = {name: entry for name, entry in table.get("bench", {}).items() if name not in times} | times
    try:
        times |= {name: entry | run for name, entry in estimates(times).items() if name not in measured_names}
    except BudgetError as error:
        print(f"ci_budget: estimates not renewed: {error}")
    table["benches"] = {"corner": CORNER, "cload": CLOAD, "netlist": "schematic" if schematic else "per finger",
                        "instances": counts["instances"], "fingers": counts["fingers"], "parallel_runs": parallel}
    table["bench"] = times
    write_table(table_path, table)
    print(f"ci_budget: wrote {table_path}")


# steps

REPLAYED = {"cells_drc": "drc/*.log.cmd", "cells_lvs": "cells/*/netgen.log.cmd", "cells_pex": "cells/*/extract.log.cmd"}


def recorded_root(source, command):
    """The folder that a signoff run had where source is now, from the cd of one recorded command line."""
    match = re.match(r"cd (\S+) &&", command.read_text())
    if not match:
        raise BudgetError(f"{command}: no cd FOLDER && at its start")
    folder = Path(match.group(1))
    for _ in command.parent.relative_to(source).parts:
        folder = folder.parent
    return str(folder)


def replay(source, minutes, folder=OUTPUT):
    """{group: {command: (wall, CPU seconds)}} of signoff's recorded tool runs, replayed one after another in a copy."""
    groups = {group: sorted(source.glob(pattern)) for group, pattern in REPLAYED.items()}
    if empty := [group for group, commands in groups.items() if not commands]:
        raise BudgetError(f"{source}: no recorded runs for {', '.join(empty)}; a signoff run writes them")
    roots = {recorded_root(source, command) for commands in groups.values() for command in commands}
    if len(roots) != 1:
        raise BudgetError(f"{source}: the recorded runs come from {len(roots)} folders")
    recorded, target = roots.pop(), folder / "replay"
    shutil.rmtree(target, ignore_errors=True)
    for part in ("drc", "cells"):
        shutil.copytree(source / part, target / part)
    for script in target.rglob("*.tcl"):
        script.write_text(script.read_text().replace(recorded, str(target.resolve())))
    times = {}
    for group, commands in groups.items():
        times[group] = {}
        for command in commands:
            relative = command.relative_to(source)
            text = command.read_text().replace(recorded, str(target.resolve()))
            log = target / relative.with_name(relative.name.removesuffix(".cmd") + ".replay")
            wall, cpu, code = timed(["bash", "-c", text], target, log, os.environ, minutes)
            if code:
                raise BudgetError(f"replay of {command} failed with exit {code}; see {log}")
            times[group][str(relative)] = (wall, cpu)
    return times


def kit_instances(text):
    return sum(1 for line in joined_lines(text)
               if line[:1] in "xX" and (tokens := [token for token in line.split() if "=" not in token])
               and KIT_MODEL.fullmatch(tokens[-1]))


def measure_steps(signoff_folder, table_path, folder=OUTPUT, minutes=60):
    source = Path(signoff_folder).resolve()
    if not (source / ".signoff").exists():
        raise BudgetError(f"{source} is not a signoff run folder")
    steps = {}

    def step(name, seconds, how, estimate=False):
        command, parallel = STEPS[name]
        steps[name] = {"seconds": round(seconds, 2), "command": command, "parallel": parallel,
                       "estimate" if estimate else "measured": how}
        print(f"ci_budget: step {name}: {seconds:.1f} s", flush=True)

    # install, tests and build, as .ci/run runs them
    venv = folder / "venv"
    shutil.rmtree(venv, ignore_errors=True)
    python = os.environ.get("PYTHON311", "python3.11")
    install = f"{python} -m venv {venv} && {venv}/bin/python -m pip install -q -r requirements.txt"
    env = dict(os.environ, PIP_DISABLE_PIP_VERSION_CHECK="1", PIP_NO_CACHE_DIR="1")
    seconds, _, code = timed(["bash", "-e", "-c", install], ROOT, folder / "venv.log", env, minutes)
    shutil.rmtree(venv, ignore_errors=True)
    if code:
        raise BudgetError(f"the venv install failed; see {folder / 'venv.log'}")
    step("venv", seconds, "wall clock of a fresh venv and pip install -r requirements.txt without pip's cache")
    env = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}")
    for name, argv in (("make_test", ["make", "test"]), ("cells", [sys.executable, "-m", "walp.cells"]),
                       ("benches", [sys.executable, "-m", "walp.benches"])):
        log = folder / f"{name}.log"
        seconds, _, code = timed(argv, ROOT, log, env, minutes)
        how = f"wall clock of {STEPS[name][0]} in this tree"
        # failed tests still took their time; a suite that broke off before pytest's summary did not
        summary = re.findall(r"(?m)^(?:=+ )?(\d+ (?:failed|passed).*?) in [\d.]+s", log.read_text(errors="replace"))
        if code and name == "make_test" and summary:
            how += f", which ended with {summary[-1]}"
        elif code:
            raise BudgetError(f"{' '.join(argv)} failed; see {log}")
        step(name, seconds, how)

    # signoff's tool runs of the library
    times = replay(source, minutes, folder)
    for group, runs in times.items():
        wall, cpu = (sum(values) for values in zip(*runs.values()))
        step(group, wall, f"{len(runs)} tool runs recorded in {source}, replayed one after another (CPU {cpu:.1f} s)")

    # the follower is not laid out, so its own runs are scaled from the library's by kit instances
    follower = write_netlists(folder)["walp_follower"][1]["instances"]
    reference = kit_instances((source / "netlists" / "walp_reference.spice").read_text())
    library = sum(kit_instances(path.read_text()) for path in (source / "netlists").glob("*.spice")
                  if ".schematic." not in path.name)
    drc = steps["cells_drc"]["seconds"]
    lvs = times["cells_lvs"]["cells/walp_reference/netgen.log.cmd"][0]
    pex = times["cells_pex"]["cells/walp_reference/extract.log.cmd"][0]
    step("follower_drc", drc * follower / library,
         f"the library's replayed DRC, {drc:.1f} s, times {follower} follower instances over the {library} kit instances"
         " of the library's extracted netlists", estimate=True)
    step("follower_lvs", lvs * follower / reference,
         f"walp_reference's replayed LVS, {lvs:.1f} s, times {follower} follower instances over its {reference}",
         estimate=True)
    step("follower_pex", pex * follower / reference,
         f"walp_reference's replayed extraction, {pex:.1f} s, times {follower} follower instances over its {reference};"
         " that extraction has no wire resistance, which the follower's R+C extraction adds", estimate=True)

    table = existing_table(table_path)
    table["steps"] = provenance() | {"source": str(source), "load_average": round(os.getloadavg()[0], 2)}
    table["step"] = steps
    write_table(table_path, table)
    print(f"ci_budget: wrote {table_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m walp.ci_budget",
                                     description="CI time on two cores once every bench runs on walp_follower's extraction."
                                                 " Exit 1 when over the limit, 2 when it can't be predicted.")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--cores", type=int, default=CORES)
    parser.add_argument("--limit-minutes", type=float, default=LIMIT_MINUTES)
    parser.add_argument("--netlist", action="store_true", help="write the per-finger netlists and their counts")
    parser.add_argument("--measure", action="store_true", help="time one run of each bench on the per-finger netlist")
    parser.add_argument("--bench", action="append", help="with --measure: only this bench (again for more)")
    parser.add_argument("--parallel", type=int, default=PARALLEL, help="with --measure: runs at once")
    parser.add_argument("--schematic", action="store_true", help="with --measure: on the schematic's netlist, m= kept")
    parser.add_argument("--measure-steps", metavar="SIGNOFF_FOLDER",
                        help="time the other steps of .ci/run, replaying the tool runs of a signoff run folder")
    arguments = parser.parse_args(argv)
    try:
        if not 1 <= arguments.parallel <= PARALLEL:
            raise BudgetError(f"--parallel {arguments.parallel}: at most {PARALLEL} runs at once")
        if arguments.cores < 1:
            raise BudgetError(f"--cores {arguments.cores}: at least one")
        config = read_config(arguments.config)
        if arguments.netlist:
            for cell, (path, counts) in write_netlists().items():
                print(f"ci_budget: {path.relative_to(ROOT)}: {describe(counts)}")
            return 0
        if arguments.measure:
            pdk_root = os.environ.get("PDK_ROOT")
            if not pdk_root:
                raise BudgetError("PDK_ROOT is not set")
            if arguments.schematic and Path(arguments.table).resolve() == TABLE.resolve():
                raise BudgetError("--schematic writes a table of its own: give --table")
            measure(config, pdk_root, Path(arguments.table), parallel=arguments.parallel, only=arguments.bench,
                    schematic=arguments.schematic)
            return 0
        if arguments.measure_steps:
            measure_steps(arguments.measure_steps, Path(arguments.table))
            return 0
        table = read_table(arguments.table)
        result = predict(config, table, arguments.cores, arguments.limit_minutes)
    except BudgetError as error:
        print(f"ci_budget: {error}", file=sys.stderr)
        return 2
    measured = table.get("benches", {})
    runs = sorted({(entry.get("date", "?")[:10], entry.get("commit", "?")[:7]) for entry in table.get("bench", {}).values()})
    print(f"ci_budget: {arguments.config} on {arguments.cores} cores, every bench on walp_follower with one instance per"
          f" finger ({measured.get('instances', '?')} kit instances), every corner at {measured.get('corner', '?')}'s time"
          f" (times of {', '.join(f'{date} at {commit}' for date, commit in runs)})")
    print("\n".join(result["lines"]))
    return 0 if result["within"] else 1


if __name__ == "__main__":
    sys.exit(main())
