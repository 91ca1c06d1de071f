import argparse
import json
import sys
from pathlib import Path

import jinja2

from walp import sizing_file
from walp.primitives.layout import write_text

SIZING = Path(__file__).resolve().parent / "sizing.json"
TEMPLATES = Path(__file__).resolve().parent.parent / "benches"


class BenchError(ValueError):
    pass


def context(data):
    get = sizing_file.lookup(data)
    return {
        "unit_width": get("units", "nfet_01v8_lvt", "width_um"),
        "unit_length": get("units", "nfet_01v8_lvt", "length_um"),
        "diode_fingers": get("reference", "pair_fingers")[0],
        "i0_fingers": get("devices", "i0_source", "fingers"),
        "m2_fingers": get("devices", "m2", "fingers"),
        "m3_fingers": get("devices", "m3", "fingers"),
        "tail_v": get("conditions", "tail_v"),
        "legs": get("reference", "legs"),
        "leg_length": get("reference", "leg_length_um"),
        "resistor_model": get("reference", "resistor_model"),
    }


def render(template, data):
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        values = context(data)
    except sizing_file.SizingFileError as error:
        raise BenchError(str(error)) from None
    values["generated"] = f"generated from {template.name} and walp/sizing.json by python3 -m walp.benches"
    try:
        return environment.from_string(template.read_text()).render(values)
    except jinja2.TemplateError as error:
        raise BenchError(f"{template}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m walp.benches")
    parser.add_argument("--sizing", default=str(SIZING))
    parser.add_argument("--output", default="build/benches")
    arguments = parser.parse_args(argv)
    try:
        data = json.loads(Path(arguments.sizing).read_text())
        for template in sorted(TEMPLATES.glob("*.sp.j2")):
            path = Path(arguments.output) / template.name.removesuffix(".j2")
            write_text(path, render(template, data))
            print(path)
    except (OSError, json.JSONDecodeError, BenchError) as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
