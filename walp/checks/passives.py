import argparse
import math
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from walp import kit_passives
from walp.kit import KitError

KINDS = ("resistance", "capacitance")
TOLERANCE = 0.05
FREQUENCY = 1e6
RESISTOR_BIAS = 0.1
RESULT = re.compile(r"^(resistance|capacitance)_(\d+) = (\S+)$")


class MeasurementError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    label: str
    netlist: Path
    cell: str
    kind: str
    devices_only: bool = False


def ports(netlist, cell):
    """The port list of a subcircuit in a netlist file."""
    path = Path(netlist)
    if not path.is_file():
        raise MeasurementError(f"netlist missing: {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise MeasurementError(f"{path}: no subcircuit {cell}")


def _copy(case, index, folder):
    """The netlist under a name of its own, so that several copies can share a deck."""
    text = Path(case.netlist).read_text()
    if case.devices_only:
        kept = [line for line in text.splitlines() if not re.match(r"^\s*c", line, re.I)]
        text = "\n".join(kept) + "\n"
    renamed = re.sub(r"^(\.subckt|\.ends)\s+%s\b" % re.escape(case.cell), r"\1 measured_%d" % index, text, flags=re.M | re.I)
    path = Path(folder) / f"measured_{index}.spice"
    path.write_text(renamed)
    return path


def deck(cases, folder, library):
    lines = ["* resistance and capacitance of passive cells, written by walp.checks.passives", f".lib {library} tt"]
    control = [".control", "set num_threads=1", "op"]
    for index, case in enumerate(cases):
        if case.kind not in KINDS:
            raise MeasurementError(f"{case.label}: unknown measurement {case.kind!r}")
        names = ports(case.netlist, case.cell)
        lines.append(f".include {_copy(case, index, folder)}")
        if case.kind == "resistance":
            wanted = {"a": f"a{index}", "b": "0", "vss": "0"}
        else:
            wanted = {"top": f"t{index}", "bottom": f"b{index}"}
        if sorted(names) != sorted(wanted):
            raise MeasurementError(f"{case.netlist}: {case.cell} has ports {' '.join(names)}, expected {' '.join(wanted)}")
        lines.append(f"X{index} {' '.join(wanted[name] for name in names)} measured_{index}")
        if case.kind == "resistance":
            lines.append(f"V{index} a{index} 0 dc {RESISTOR_BIAS}")
            control.append(f"let r{index} = {RESISTOR_BIAS}/(-i(v{index}))")
            control.append(f"echo resistance_{index} = $&r{index}")
        else:
            # The current is taken in the bottom plate's return, so that the top plate's
            # capacitance to the substrate stays out of the figure.
            lines.append(f"V{index} t{index} 0 dc 0 ac 1")
            lines.append(f"VB{index} b{index} 0 dc 0")
    control.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    for index, case in enumerate(cases):
        if case.kind == "capacitance":
            control.append(f"let c{index} = mag(i(vb{index}))/(2*pi*{FREQUENCY:g})")
            control.append(f"echo capacitance_{index} = $&c{index}")
    control += ["quit", ".endc"]
    return "\n".join(lines + control + [".end"]) + "\n"


def parse(output, cases):
    values = {}
    for line in output.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        kind, index, text = match.group(1), int(match.group(2)), match.group(3)
        if index >= len(cases) or cases[index].kind != kind:
            raise MeasurementError(f"unexpected result line {line.strip()!r}")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"cannot read {kind} of {cases[index].label}: {text!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{kind} of {cases[index].label} is {text}")
        if cases[index].label in values:
            raise MeasurementError(f"{kind} of {cases[index].label} printed twice")
        values[cases[index].label] = value
    missing = [case.label for case in cases if case.label not in values]
    if missing:
        raise MeasurementError(f"ngspice printed no figure for {', '.join(missing)}")
    return values


def measure(cases, ngspice="ngspice"):
    """Simulate every case in one ngspice run and return its figure by label (ohm or F)."""
    if not cases:
        raise MeasurementError("nothing to measure")
    if len({case.label for case in cases}) != len(cases):
        raise MeasurementError("two cases share a label")
    library = kit_passives.library_file()
    with tempfile.TemporaryDirectory(prefix="walp_passives_") as folder:
        path = Path(folder) / "passives.spice"
        path.write_text(deck(cases, folder, library))
        try:
            result = subprocess.run([ngspice, "-b", str(path)], capture_output=True, text=True, cwd=folder)
        except FileNotFoundError:
            raise MeasurementError(f"{ngspice} is not on PATH") from None
        if result.returncode != 0:
            raise MeasurementError(f"ngspice failed ({result.returncode}): {(result.stderr or result.stdout).strip()[-400:]}")
        return parse(result.stdout, cases)


def deviation(measured, hand):
    if hand <= 0:
        raise MeasurementError(f"hand value {hand} is not positive")
    return measured / hand - 1


SOURCES = ("netlist", "devices", "extracted")


def judged(kind):
    """The columns held to TOLERANCE.

    Magic adds metal 4 over metal 3 coupling inside each MIM unit, where the capm plate
    shields the two in silicon and the kit model already holds the fringe, so the extracted
    total of a capacitor is printed beside the others but not judged.
    """
    return SOURCES if kind == "resistance" else SOURCES[:2]


def passes(worst):
    return abs(worst) <= TOLERANCE


def worst_deviation(kind, hand, figures):
    """The judged figure furthest from the hand value, as a signed fraction."""
    deviations = [deviation(figures[source], hand) for source in judged(kind)]
    return max(deviations, key=abs)


def table(serpentines, arrays, netlist_folder="build/netlist", extracted_folder="build/extracted", ngspice="ngspice"):
    """Rows of cell, kind, hand value, figures by source and the worst judged deviation."""
    from walp.primitives import mim, serpentine

    cases, hands = [], {}
    for cell in serpentines:
        hands[cell.name] = ("resistance", serpentine.hand_resistance(cell))
    for cell in arrays:
        hands[cell.name] = ("capacitance", mim.hand_capacitance(cell))
    for name, (kind, _) in hands.items():
        cases.append(Case(f"{name} netlist", Path(netlist_folder) / f"{name}.spice", name, kind))
        cases.append(Case(f"{name} devices", Path(extracted_folder) / f"{name}.spice", name, kind, devices_only=True))
        cases.append(Case(f"{name} extracted", Path(extracted_folder) / f"{name}.spice", name, kind))
    values = measure(cases, ngspice)
    rows = []
    for name, (kind, hand) in hands.items():
        figures = {source: values[f"{name} {source}"] for source in SOURCES}
        rows.append((name, kind, hand, figures, worst_deviation(kind, hand, figures)))
    return rows


def main(argv=None):
    from walp.cells import MIM_ARRAYS, SERPENTINES

    parser = argparse.ArgumentParser(prog="python3 -m walp.checks.passives")
    parser.add_argument("--netlist-folder", default="build/netlist")
    parser.add_argument("--extracted-folder", default="build/extracted")
    arguments = parser.parse_args(argv)
    try:
        rows = table(SERPENTINES, MIM_ARRAYS, arguments.netlist_folder, arguments.extracted_folder)
    except (MeasurementError, KitError, ValueError) as error:
        print(f"passives: {error}", file=sys.stderr)
        return 1
    units = {"resistance": (1e3, "kOhm"), "capacitance": (1e-15, "fF")}
    print(f"{'cell':30} {'figure':12} {'hand':>10} {'netlist':>10} {'devices':>10} {'extracted':>10} {'worst':>7}  unit")
    failed = False
    for name, kind, hand, figures, worst in rows:
        scale, unit = units[kind]
        columns = " ".join(f"{figures[source] / scale:10.2f}" for source in SOURCES)
        print(f"{name:30} {kind:12} {hand / scale:10.2f} {columns} {100 * worst:+6.2f}%  {unit}")
        failed |= not passes(worst)
    if failed:
        print(f"passives: a judged figure is more than {100 * TOLERANCE:g} % from its hand value", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
