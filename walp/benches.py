import argparse
import json
import sys
from pathlib import Path

import jinja2

from walp import sizing_file
from walp.primitives.layout import write_text

SIZING = Path(__file__).resolve().parent / "sizing.json"
TEMPLATES = Path(__file__).resolve().parent.parent / "benches"

# The first input edge of every bench that starts from a supply ramp follows the slower bias
# current. The startup bench reads I_max at 90 % of its final value 202 us after the supply at
# ss_hot (170 us tt, 126 us ff_cold; .ci/run of commit 834c018, schematic), and our own row
# bias_start holds that time below FIRST_EDGE_US.
FIRST_EDGE_US = 300
BIAS_START_US = 202

# loop gain sweep: from below the dominant pole, which sits near 1 Hz at 100 pF and the minimum bias,
# to well past the unity crossing at 1 pF and the maximum bias (a few MHz). 20 points a decade read
# every margin within 0.03 deg of 50 a decade, at less than half the cost.
LOOP_POINTS = 20
LOOP_START_HZ = 0.1
LOOP_STOP_HZ = 1e9

# the slope bench's square, one run from the supply ramp each; walp.slope reads one record per frequency
SLOPE_FREQUENCIES_KHZ = (1, 5, 10, 20)

# long enough that I_max, the slower bias, is settled over the last tenth of the record
STARTUP_STOP_US = 500

# Trip bench: the load as a fraction of the tail current, (us after the first edge, fraction). It
# moves slowly between 0.16 and 0.48, around the trip rows' bounds, and quickly elsewhere. Rising at
# 0.004 per us, the comparator's delay adds about 0.003 to ratio_min at tt; falling at 0.008 per us,
# it takes about 0.002 from ratio_max.
TRIP_FRACTION = ((0, 0.0), (10, 0.16), (90, 0.48), (100, 0.8), (105, 0.48), (145, 0.16), (150, 0.05))

# decks rendered more than once, one per load; the plain name is the 10 pF bench of the specification
VARIANTS = {
    "step": {"step": "10p", "step_1p": "1p", "step_100p": "100p"},
    "sine": {"sine": "10p", "sine_1p": "1p", "sine_100p": "100p"},
    "slope": {"slope": "10p", "slope_1p": "1p", "slope_100p": "100p"},
}


class BenchError(ValueError):
    pass


def context(data):
    get = sizing_file.lookup(data)
    return {
        "unit_width": get("units", "nfet_01v8_lvt", "width_um"),
        "unit_length": get("units", "nfet_01v8_lvt", "length_um"),
        "p_unit_width": get("units", "pfet_01v8_lvt", "width_um"),
        "p_unit_length": get("units", "pfet_01v8_lvt", "length_um"),
        "diode_fingers": get("reference", "pair_fingers")[0],
        "i0_fingers": get("devices", "i0_source", "fingers"),
        "m2_fingers": get("devices", "m2", "fingers"),
        "m3_fingers": get("devices", "m3", "fingers"),
        "out_p_fingers": get("devices", "mirror_p_out", "fingers"),
        "out_n_fingers": get("devices", "mirror_n_out", "fingers"),
        "tail_v": get("conditions", "tail_v"),
        "legs": get("reference", "legs"),
        "leg_length": get("reference", "leg_length_um"),
        "resistor_model": get("reference", "resistor_model"),
        "first_edge_us": FIRST_EDGE_US,
        "startup_stop_us": STARTUP_STOP_US,
        "loop_points": LOOP_POINTS,
        "loop_start_hz": f"{LOOP_START_HZ:g}",
        "loop_stop_hz": f"{LOOP_STOP_HZ:g}",
        "slope_khz": SLOPE_FREQUENCIES_KHZ,
        "trip_fraction": " ".join(f"{FIRST_EDGE_US + time:g}u {fraction:g}" for time, fraction in TRIP_FRACTION),
        "trip_stop_us": FIRST_EDGE_US + TRIP_FRACTION[-1][0],
        "first_edge_note": (f"The first edge at {FIRST_EDGE_US} us follows I_max, the slower bias current, which reaches"
                            f" 90 % at {BIAS_START_US} us at ss_hot in the startup bench (row bias_start)."),
    }


def render(template, data, **extra):
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        values = context(data)
    except sizing_file.SizingFileError as error:
        raise BenchError(str(error)) from None
    values.update(extra)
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
            bench = template.name.removesuffix(".sp.j2")
            for name, cload in VARIANTS.get(bench, {bench: None}).items():
                path = Path(arguments.output) / f"{name}.sp"
                write_text(path, render(template, data, **({"cload": cload} if cload else {})))
                print(path)
    except (OSError, json.JSONDecodeError, BenchError) as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
