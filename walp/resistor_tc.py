import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from walp import sizing_file, waveforms

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "walp" / "sizing.json"
IDLE_DECK = ROOT / "benches" / "idle.sp"
SINE_DECK = ROOT / "build" / "benches" / "sine.sp"

SHEET_PARAMETER = "sw_sky130_fd_pr__res_xhigh_po_rs"
BODY_SUBCIRCUIT = "sky130_fd_pr__res_xhigh_po"
MODEL = re.compile(r"sky130_fd_pr__res_xhigh_po(_\d+p\d+)?$", re.IGNORECASE)
NUMBER = r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)"

# total body length against sizing.json, for rounding of printed lengths
LENGTH_TOLERANCE = 1e-3

# sense of the reference's output i0, brought out on a global node at 1 V per nA
REFERENCE = "walp_reference"
OUTPUT_PORT = "i0"
SENSED_PORT = "resistor_tc_i0"
SENSE_SOURCE = "Vresistor_tc_sense"
PROBE = "resistor_tc_probe"

# the core's string and the gate-source string, both in sizing.json
STRINGS = (("reference",), ("reference", "ctat"))


class ResistorError(ValueError):
    pass


# kit data, read through signoff's header

def included(header, pattern):
    found = [Path(match) for match in re.findall(r"^\.include\s+(\S+)", header, re.MULTILINE)
             if re.search(pattern, Path(match).name)]
    if len(found) != 1:
        raise ResistorError(f"the header includes {len(found)} files named like {pattern}, expected one")
    return found[0]


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ResistorError(f"{path}: {error.strerror}") from None


def header_parameter(header, name):
    values = re.findall(rf"^\.param\s+{name}\s*=\s*{NUMBER}\s*$", header, re.MULTILINE | re.IGNORECASE)
    if not values:
        raise ResistorError(f"the header sets no {name}")
    return float(values[-1])


def sheet_resistance(header):
    """The corner's res_xhigh_po sheet, ohm per square, from the parameter file the header includes."""
    path = included(header, r"^parameters_res_\w+\.spice$")
    match = re.search(rf"^\.param\s+{SHEET_PARAMETER}\s*=\s*\{{{NUMBER}\+corner_factor\*{NUMBER}\}}",
                      read(path), re.MULTILINE)
    if not match:
        raise ResistorError(f"{path}: no {SHEET_PARAMETER} in the form a + corner_factor * b")
    return float(match.group(1)) + header_parameter(header, "corner_factor") * float(match.group(2))


def body_model(text, source="the resistor models"):
    """Length offset, tc1 = fixed + per_sheet * sheet, tc2 and tnom of the res_xhigh_po body."""
    start = text.find(f".subckt  {BODY_SUBCIRCUIT} ")
    end = text.find(f".ends {BODY_SUBCIRCUIT}", start)
    if start < 0 or end < 0:
        raise ResistorError(f"{source}: no subcircuit {BODY_SUBCIRCUIT}")
    body = text[start:end]
    offset = re.search(rf"leff = \{{l-{NUMBER}\}}", body)
    model = re.search(rf"\.model resbody r tc1 = \{{{NUMBER}{NUMBER}\*{SHEET_PARAMETER}\}} tc2 = {NUMBER}"
                      rf" tnom = {NUMBER}", body)
    if not offset:
        raise ResistorError(f"{source}: no effective length of the {BODY_SUBCIRCUIT} body")
    if not model:
        raise ResistorError(f"{source}: no tc1, tc2 and tnom of the {BODY_SUBCIRCUIT} body")
    fixed, per_sheet, tc2, tnom = (float(value) for value in model.groups())
    return {"offset_um": float(offset.group(1)), "tc1_fixed": fixed, "tc1_per_sheet": per_sheet,
            "tc2": tc2, "tnom": tnom}


def temperature_term(model, sheet, temperature):
    """The body's resistance at temperature over its resistance at tnom, at the given sheet."""
    tc1 = model["tc1_fixed"] + model["tc1_per_sheet"] * sheet
    delta = temperature - model["tnom"]
    return 1 + tc1 * delta + model["tc2"] * delta**2


def header_scale(header, temperature):
    """Temperature term at the header's own sheet, with the model the header loads."""
    path = included(header, r"^models_resistors\.spice$")
    model = body_model(read(path), str(path))
    return temperature_term(model, sheet_resistance(header), temperature), model


def parse_temperature(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ResistorError(f"temperature {text!r} is not a number") from None
    if not math.isfinite(value) or not -273.15 < value < 500:
        raise ResistorError(f"temperature {text!r} is out of range")
    return value


# netlist edit

def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def resistor_fields(line):
    """(index of the model token, index of the length token, length) of a res_xhigh_po instance, or None."""
    tokens = line.split()
    if not tokens or tokens[0][0] not in "xX":
        return None
    models = [index for index, token in enumerate(tokens) if MODEL.match(token)]
    if not models:
        return None
    model = models[0]
    lengths = [index for index in range(model + 1, len(tokens)) if tokens[index].lower().startswith("l=")]
    if model != 4 or len(lengths) != 1:
        raise ResistorError(f"resistor line not understood: {line.strip()!r}")
    try:
        length = float(tokens[lengths[0]][2:])
    except ValueError:
        raise ResistorError(f"resistor length not a number: {line.strip()!r}") from None
    return model, lengths[0], length


def scaled_netlist(text, scale, offset, count=None, total_length=None, sense=True):
    """The netlist with every res_xhigh_po body lengthened by scale, heads unchanged, and with sense the
    reference's output current brought out on the global node PROBE. count and total_length, where given,
    are checked against the legs found."""
    lines, found = [], []
    for line in joined_lines(text):
        fields = resistor_fields(line)
        if fields:
            tokens = line.split()
            _, position, length = fields
            found.append(length)
            tokens[position] = f"{tokens[position][:2]}{offset + (length - offset) * scale:.6g}"
            line = " ".join(tokens)
        lines.append(line)

    if not found:
        raise ResistorError("the netlist holds no res_xhigh_po")
    if count is not None and len(found) != count:
        raise ResistorError(f"the netlist holds {len(found)} res_xhigh_po legs, sizing.json {count}")
    if total_length is not None and abs(sum(found) - total_length) > LENGTH_TOLERANCE * total_length:
        raise ResistorError(f"the res_xhigh_po legs add up to {sum(found):.6g} um of length,"
                            f" sizing.json {total_length:.6g} um")
    if not sense:
        return "\n".join(lines) + "\n"
    return "\n".join([f".global {PROBE}"] + sensed_output(lines)) + "\n"


def sensed_output(lines):
    """The joined lines with the reference's port i0 renamed SENSED_PORT, and a zero-volt source from the
    inner i0 to that port, so that the current the reference sources into i0 reads positive on PROBE."""
    starts = [number for number, line in enumerate(lines)
              if [token.lower() for token in line.split()[:2]] == [".subckt", REFERENCE]]
    if len(starts) != 1:
        raise ResistorError(f"the netlist holds {len(starts)} subcircuits {REFERENCE}, expected one")
    start = starts[0]
    tokens = lines[start].split()
    ports = [index for index in range(2, len(tokens)) if tokens[index].lower() == OUTPUT_PORT]
    if len(ports) != 1:
        raise ResistorError(f"the subcircuit {REFERENCE} has {len(ports)} ports {OUTPUT_PORT}, expected one")
    inner, tokens[ports[0]] = tokens[ports[0]], SENSED_PORT
    lines[start] = " ".join(tokens)

    ends = next((number for number in range(start + 1, len(lines))
                 if lines[number].split()[:1] and lines[number].split()[0].lower() in (".ends", ".subckt")), None)
    names = [token.lower() for token in lines[ends].split()] if ends is not None else []
    if names not in ([".ends"], [".ends", REFERENCE]):
        raise ResistorError(f"the subcircuit {REFERENCE} has no .ends of its own")
    lines[ends:ends] = [f"{SENSE_SOURCE} {inner} {SENSED_PORT} 0",
                        f"Hresistor_tc_probe {PROBE} 0 {SENSE_SOURCE} 1e9"]
    return lines


def expected_legs(sizing_path=SIZING):
    return string_legs(sizing_file.reader(sizing_path))


def string_legs(get):
    """Legs of both strings and their total length, from a lookup get(*keys) into sizing.json."""
    count, total = 0, 0.0
    for string in STRINGS:
        name = ".".join(string)
        legs, length = get(*string, "legs"), get(*string, "leg_length_um")
        if isinstance(legs, bool) or not isinstance(legs, int) or legs < 1:
            raise ResistorError(f"sizing.json: {name}.legs = {legs!r} is not a whole count of at least 1")
        if isinstance(length, bool) or not isinstance(length, (int, float)) or not 0 < length < math.inf:
            raise ResistorError(f"sizing.json: {name}.leg_length_um = {length!r} is not a positive length")
        count += legs
        total += legs * length
    return count, total


# benches

def bench_deck(deck, header, netlist, extra=()):
    """A signoff deck made whole: its title, the header and netlist, its body with extra lines before .endc."""
    lines = read(deck).splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ResistorError(f"{deck}: no title line")
    for line in lines:
        if re.match(r"\s*\.(include|lib)\b", line, re.IGNORECASE):
            raise ResistorError(f"{deck}: the deck loads its own files ({line.strip()})")
    body = lines[1:]
    ends = [number for number, line in enumerate(body) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise ResistorError(f"{deck}: {len(ends)} .endc lines, expected one")
    body[ends[0]:ends[0]] = list(extra)
    return "\n".join([lines[0] + " (resistor_tc)", f".include {header}", f".include {netlist}"] + body) + "\n"


def run(deck_text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    # without it ngspice runs these decks on two threads
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise ResistorError("ngspice is not on PATH") from None
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.MULTILINE | re.IGNORECASE):
        raise ResistorError(f"ngspice failed in {folder}, see run.log")
    return result.stdout


def figures(folder, header, sensed, plain):
    run(bench_deck(IDLE_DECK, header, sensed, [f"wrdata reference.txt v({PROBE})"]), folder / "idle")
    idle = waveforms.load(folder / "idle" / "idle.txt", waveforms.COLUMNS["idle"])
    reference = waveforms.load(folder / "idle" / "reference.txt", ("time", f"v({PROBE})"))
    end = reference["time"][-1]
    # i_0, the reference's output unit into the follower
    reference_na = waveforms.window_mean(reference["time"], reference[f"v({PROBE})"], end - 20e-6, end)

    # The sense moves ngspice's time steps enough to shift the sine error, so the sine runs on the
    # netlist without it.
    run(bench_deck(SINE_DECK, header, plain), folder / "sine")
    sine = waveforms.load(folder / "sine" / "sine.txt", waveforms.COLUMNS["sine"])
    return {"idle_supply_ua": waveforms.idle(idle)["supply_ua"], "sine_error_mv": waveforms.sine(sine)["error_mv"],
            "reference_na": reference_na}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m walp.resistor_tc")
    parser.add_argument("--sizing", default=str(SIZING))
    arguments = parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_DIR")
                   if not os.environ.get(name)]
        if missing:
            raise ResistorError(f"{', '.join(missing)} not set; signoff runs this bench")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = read(os.environ["SIGNOFF_HEADER"])
        temperature = parse_temperature(os.environ["SIGNOFF_TEMP"])
        stated = re.findall(rf"^\.temp\s+{NUMBER}\s*$", header, re.MULTILINE)
        if stated and float(stated[-1]) != temperature:
            raise ResistorError(f"the header's .temp {stated[-1]} differs from SIGNOFF_TEMP {temperature:g}")
        scale, model = header_scale(header, temperature)
        count, total_length = expected_legs(arguments.sizing)
        source = read(os.environ["SIGNOFF_NETLIST"])
        sensed, plain = folder / "scaled_sensed.spice", folder / "scaled.spice"
        sensed.write_text(scaled_netlist(source, scale, model["offset_um"], count, total_length))
        plain.write_text(scaled_netlist(source, scale, model["offset_um"], count, total_length, sense=False))
        values = figures(folder, os.environ["SIGNOFF_HEADER"], sensed, plain)
    except (ResistorError, sizing_file.SizingFileError, waveforms.WaveformError) as error:
        print(f"resistor_tc: {error}", file=sys.stderr)
        return 1
    print(f"temperature_scale = {scale:.5f}")
    for name, value in values.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
