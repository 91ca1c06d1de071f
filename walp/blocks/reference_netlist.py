import argparse
import json
import os
import sys
from pathlib import Path

NAME = "walp_reference"
PORTS = ("vdd", "vss", "v_max", "v_min", "i0")
SIZING = Path(__file__).resolve().parent.parent / "sizing.json"


class SizingError(ValueError):
    pass


def field(data, *keys):
    value = data
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise SizingError(f"sizing.json: no {'.'.join(keys[: depth + 1])}")
        value = value[key]
    return value


def count(data, *keys):
    value = field(data, *keys)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizingError(f"sizing.json: {'.'.join(keys)} = {value!r} is not a whole count of at least 1")
    return value


def size(data, *keys):
    value = field(data, *keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise SizingError(f"sizing.json: {'.'.join(keys)} = {value!r} is not a positive size")
    return float(value)


def pair_counts(data, key):
    value = field(data, "reference", key)
    if not (isinstance(value, list) and len(value) == 2):
        raise SizingError(f"sizing.json: reference.{key} = {value!r} is not two counts")
    return [count({"reference": {key: number}}, "reference", key) for number in value]


def load(path=SIZING):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise SizingError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: {error}") from None


def fingers(lines, name, drain, gate, source, body, flavour, unit, number):
    # One kit instance for all fingers: m multiplies the device and mult scales the kit's mismatch
    # to the whole area. Repeated instances gave the same currents and ran ten times slower.
    lines.append(f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{flavour} W={unit[0]:g} L={unit[1]:g}"
                 + (f" mult={number} m={number}" if number > 1 else ""))


def string(lines, prefix, node, top, bottom, legs, leg, model):
    for index in range(1, legs + 1):
        a = top if index == 1 else f"{node}{index - 1}"
        b = bottom if index == legs else f"{node}{index}"
        lines.append(f"{prefix}{index} {a} {b} vss {model} L={leg:g}")


def netlist(data):
    pair = field(data, "reference", "pair_device")
    mirror = field(data, "reference", "mirror_device")
    if (pair, mirror) != ("pfet_01v8_lvt", "nfet_01v8_lvt"):
        raise SizingError(f"sizing.json: reference pair {pair} with mirror {mirror} is not the drawn form")
    units = {
        flavour: (size(data, "units", flavour, "width_um"), size(data, "units", flavour, "length_um"))
        for flavour in (pair, mirror)
    }
    diode, degenerated = pair_counts(data, "pair_fingers")
    mirror_in, mirror_out = pair_counts(data, "mirror_fingers")
    legs = count(data, "reference", "legs")
    leg = size(data, "reference", "leg_length_um")
    model = field(data, "reference", "resistor_model")
    p, n = units[pair], units[mirror]

    ctat = ("reference", "ctat")
    output = ("reference", "output")
    sensing = (size(data, *ctat, "width_um"), size(data, *ctat, "length_um"))
    mirror_length = size(data, *ctat, "mirror_length_um")
    long_n = (n[0], mirror_length)
    long_p = (p[0], size(data, *output, "length_um"))
    ctat_legs = count(data, *ctat, "legs")
    ctat_leg = size(data, *ctat, "leg_length_um")
    if field(data, *ctat, "device") != pair:
        raise SizingError(f"sizing.json: reference.ctat.device {field(data, *ctat, 'device')!r} is not {pair}")

    lines = [
        f"* {NAME}: beta multiplier and gate-source reference with start-up, written from walp/sizing.json by"
        " python3 -m walp.blocks.reference_netlist",
        f".subckt {NAME} {' '.join(PORTS)}",
    ]

    # core
    fingers(lines, "MPD", "vp", "vp", "vdd", "vdd", pair, p, diode)
    fingers(lines, "MPK", "vn", "vp", "vr", "vdd", pair, p, degenerated)
    fingers(lines, "MND", "vn", "vn", "vss", "vss", mirror, n, mirror_in)
    fingers(lines, "MNO", "vp", "vn", "vss", "vss", mirror, n, mirror_out)
    string(lines, "XR", "r", "vdd", "vr", legs, leg, model)

    # gate-source loop: the string holds MC's source-gate voltage, and the sum with the core's share runs in MNS
    string(lines, "XRC", "rc", "vdd", "c", ctat_legs, ctat_leg, model)
    fingers(lines, "MC", "d", "c", "vdd", "vdd", pair, sensing, count(data, *ctat, "fingers"))
    fingers(lines, "MF", "vs", "d", "c", "vdd", pair, p, count(data, *ctat, "follower_fingers"))
    fingers(lines, "MNS", "vs", "vs", "vss", "vss", mirror, long_n, count(data, *ctat, "sum_fingers"))
    fingers(lines, "MNB", "d", "vs", "vss", "vss", mirror, long_n, count(data, *ctat, "loop_fingers"))
    fingers(lines, "MPJ", "vs", "vp", "vdd", "vdd", pair, p, count(data, *ctat, "injection_fingers"))

    # output master
    fingers(lines, "MNC", "po", "vs", "vss", "vss", mirror, long_n, count(data, *output, "copy_fingers"))
    fingers(lines, "MPO", "po", "po", "vdd", "vdd", pair, long_p, count(data, *output, "master_fingers"))

    # bias outputs
    fingers(lines, "MPX", "v_max", "po", "vdd", "vdd", pair, long_p, count(data, "devices", "vmax_copy", "fingers"))
    fingers(lines, "MNX", "v_max", "v_max", "vss", "vss", mirror, n, count(data, "devices", "vmax_diode", "fingers"))
    fingers(lines, "MPN", "v_min", "po", "vdd", "vdd", pair, long_p, count(data, "devices", "vmin_copy", "fingers"))
    fingers(lines, "MNN", "v_min", "v_min", "vss", "vss", mirror, n, count(data, "devices", "vmin_diode", "fingers"))
    fingers(lines, "MPI", "i0", "po", "vdd", "vdd", pair, long_p, count(data, "devices", "i0_source", "fingers"))

    # start-up
    startup = ("reference", "startup")
    cap = (size(data, *startup, "cap_width_um"), size(data, *startup, "cap_length_um"))
    lines.append(f"XCS st vdd sky130_fd_pr__cap_mim_m3_1 W={cap[0]:g} L={cap[1]:g}")
    kick = (size(data, *startup, "device_width_um"), size(data, *startup, "device_length_um"))
    fingers(lines, "MST", "vp", "st", "vss", "vss", mirror, kick, 1)
    fingers(lines, "MSG", "d", "st", "vss", "vss", mirror, kick, 1)
    fingers(lines, "MSS", "st", "vn", "vss", "vss", mirror, n, count(data, *startup, "sense_fingers"))

    # decoupling
    side = size(data, "reference", "decoupling", "unit_um")
    for net in ("v_max", "v_min"):
        for index in range(1, count(data, "reference", "decoupling", "units") + 1):
            lines.append(f"XC{net[2:].upper()}{index} {net} vss sky130_fd_pr__cap_mim_m3_1 W={side:g} L={side:g}")

    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"


def command(name, module, writer, argv):
    """Write the netlist of cell name from a sizing file, or nothing on bad sizes."""
    parser = argparse.ArgumentParser(prog=f"python3 -m {module}")
    parser.add_argument("--sizing", default=str(SIZING))
    parser.add_argument("--output", default=f"build/netlist/{name}.spice")
    arguments = parser.parse_args(argv)
    try:
        text = writer(load(arguments.sizing))
    except SizingError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(f".{output.name}.partial")
    partial.write_text(text)
    os.replace(partial, output)
    print(arguments.output)
    return 0


def main(argv=None):
    return command(NAME, "walp.blocks.reference_netlist", netlist, argv)


if __name__ == "__main__":
    sys.exit(main())
