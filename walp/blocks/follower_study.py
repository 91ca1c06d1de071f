import argparse
import copy
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from walp import benches, resistor_tc, sizing_file, waveforms
from walp.blocks import follower_netlist, reference_crossings, reference_netlist
from walp.devices import SizingError, printed_values, run_ngspice

FIRST_EDGE = 300e-6

# name, process, supply, temperature, resistor and capacitor corner, as in the limits file
CORNERS = {
    "tt": ("tt", 1.80, 27, "nom", "nom"),
    "ss_hot": ("ss", 1.71, 85, "high", "high"),
    "ff_cold": ("ff", 1.89, -40, "low", "low"),
}
# corners that the study's tables leave out, for the studies that need them
OTHER_CORNERS = {
    "ss_cold": ("ss", 1.71, -40, "high", "high"),
    "ff_hot": ("ff", 1.89, 85, "low", "low"),
}
RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}

# the reference's crossing points, where the resistor's temperature coefficient is applied by hand
CROSSINGS = {name: (process, supply, temperature, resistor, resistor)
             for name, process, supply, temperature, resistor in reference_crossings.POINTS}

# The design with one of its fixes taken back, each as an edit of sizing.json or of the netlist.
VARIANTS = {
    "design": ((), ()),
    "long_delay": ((("follower", "delay_on_fingers", 1), ("follower", "delay_off_fingers", 1)), ()),
    "rectifier_4_to_20": ((("devices", "rectifier_p", "fingers", 4), ("devices", "rectifier_n_in", "fingers", 4),
                           ("devices", "rectifier_n_out", "fingers", 20)), ()),
    "rectifier_gain_4": ((("devices", "rectifier_n_out", "fingers", 4),), ()),
    "no_turn_off_ramp": ((), (("XMD1N g1 swb g1_ramp", "XMD1N g1 swb vss"),
                              ("XMD2N g1c swbd g1c_ramp", "XMD2N g1c swbd vss"))),
    "no_cancelling_mim": ((), (("XCCANCEL swb v_max", "XCCANCEL swb_unused v_max"),)),
    "c_int_1p3": ((("capacitors", "c_int_units", 6),), ()),
}

# offset currents into the replica node, A, and the variants swept over them
OFFSETS = (-16e-9, -12e-9, -8e-9, -6e-9, -4e-9, 4e-9, 6e-9, 8e-9, 12e-9, 16e-9)
TOLERANCE_VARIANTS = ("design", "rectifier_gain_4")

# inputs held at DC, V
LEVELS = (0.4, 0.9, 1.4)


class StudyError(Exception):
    pass


kit_folder = reference_crossings.kit_folder


def header(corner, kit):
    found = CORNERS.get(corner) or OTHER_CORNERS.get(corner) or CROSSINGS[corner]
    process, supply, temperature, resistor, capacitor = found
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{resistor}.spice",
             f"continuous/parameters_cap_{capacitor}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"rescap/{RESCAP[resistor]}.spice", f"rescap/{RESCAP[resistor]}__lin.spice"]
    missing = [name for name in files if not (kit / name).is_file()]
    if missing:
        raise StudyError(f"kit files missing under {kit}: {', '.join(missing)}")
    # one parameter a line, as signoff writes them and the stand-in reads them
    lines = [f"* follower study at {corner}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {kit / name}" for name in files]
    lines += [f".temp {temperature}", f".param vdd={supply}"]
    return "\n".join(lines)


def crossing_scale(corner, kit):
    """Length scale of each leg's body at a crossing point, and the body model."""
    # the header loads the corner's own sheet, so the temperature term alone
    return resistor_tc.header_scale(header(corner, kit), CROSSINGS[corner][2])


def forced_on(text):
    """The netlist with the switch held on by a bench source, for the static I_max."""
    for old in ("XMI1P sw ", "XMI1N sw "):
        if old not in text:
            raise StudyError(f"no line {old.strip()!r} in the netlist")
        text = text.replace(old, old.replace(" sw ", " sw_open "))
    return text.replace(".ends walp_follower", "Vforce sw vss {vdd}\n.ends walp_follower")


def variant_netlist(data, name, offset=0.0, scale=None, model=None):
    edits, substitutions = VARIANTS[name]
    data = copy.deepcopy(data)
    for *keys, value in edits:
        target = data
        for key in keys[:-1]:
            target = target[key]
        target[keys[-1]] = value
    text = follower_netlist.netlist(data)
    for old, new in substitutions:
        if old not in text:
            raise StudyError(f"variant {name}: no line {old!r} in the netlist")
        text = text.replace(old, new)
    if offset:
        # a bench current into the replica node stands for the replica's mismatch
        text = text.replace(".ends walp_follower", f"Ioffset vdd r {offset:g}\n.ends walp_follower")
    reference = reference_netlist.netlist(data)
    if scale is not None:
        legs, total_length = resistor_tc.string_legs(sizing_file.lookup(data))
        # no sense of i0: the study reads none, and it moves ngspice's time steps
        reference = resistor_tc.scaled_netlist(reference, scale, model["offset_um"], legs, total_length, sense=False)
    return reference + text


def deck(source, load, stop, body, elements=""):
    """A bench on walp_follower from a 10 us supply ramp; body runs after the transient."""
    return f"""Vdd vdd 0 pwl(0 0 10u {{vdd}})
Vin in 0 {source}
Xdut in out out vdd 0 walp_follower
Cl out 0 {load}
{elements}.options method=gear
.control
set wr_singlescale
set wr_vecnames
tran 0.1u {stop}u 0 50n
{body}
quit
.endc
.end
"""


def rest_deck(load):
    edge = FIRST_EDGE * 1e6
    source = (f"pwl(0 0.65 {edge}u 0.65 {edge + 0.01}u 1.15 {edge + 50}u 1.15 {edge + 50.01}u 0.65 "
              f"{edge + 100}u 0.65 {edge + 100.01}u 0.9)")
    return deck(source, load, edge + 150, "let supply = -i(Vdd)\n"
                "wrdata table.txt v(in) v(out) supply v(xdut.sw) v(vdd) v(xdut.swb) v(xdut.swbd)")


def sine_deck(load):
    edge = FIRST_EDGE * 1e6
    return deck(f"sin(0.9 0.25 10k {edge}u)", load, edge + 310, "wrdata table.txt v(in) v(out) v(xdut.sw) v(vdd)")


def trip_deck(load, sign):
    edge = FIRST_EDGE * 1e6
    # a slow ramp of load current, 4 nA/us, until the bias switches
    ramp = f"Iload out 0 pwl(0 0 {edge}u 0 {edge + 100}u {sign * 400}n)\n"
    return deck(0.9, load, edge + 100, "wrdata table.txt v(in) v(out) v(xdut.sw) v(vdd)", ramp)


def static_deck(m2_fingers, unit):
    edge = FIRST_EDGE * 1e6
    # one finger of M2, scaled to the whole device
    copy = ("Bgate path_gate 0 V=v(xdut.v_max)\nBdrain path_drain 0 V=v(xdut.path)\n"
            f"Xpath path_drain path_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W={unit[0]} L={unit[1]}\n")
    body = (f"let path = i(Bdrain) * {m2_fingers}\n"
            f"meas tran static_a avg path from={edge - 20}u to={edge}u\nprint static_a")
    return deck(0.9, "10p", edge, body, copy)


def startup_deck(data):
    """The startup bench's own deck, with its title line and an exit after the transient."""
    text = benches.render(benches.TEMPLATES / "startup.sp.j2", data)
    body = text.split("\n", 1)[1].replace("\n.endc", "\nquit\n.endc")
    return body.replace("wrdata startup.txt", "wrdata table.txt")


def level_deck(level):
    edge = FIRST_EDGE * 1e6
    body = (f"let offset = v(out) - v(in)\nlet supply = -i(Vdd)\n"
            f"meas tran offset_v avg offset from={edge - 20}u to={edge}u\n"
            f"meas tran supply_a avg supply from={edge - 20}u to={edge}u\nprint offset_v\nprint supply_a")
    return deck(level, "10p", edge, body)


def trip(columns):
    """|in - out| when the switch first turns on, V."""
    high = columns["v(xdut.sw)"] > columns["v(vdd)"] / 2
    after = (columns["time"] > FIRST_EDGE) & high
    if not after.any():
        raise StudyError("the switch never turns on during the load ramp")
    index = np.flatnonzero(after)[0]
    return abs(columns["v(in)"][index] - columns["v(out)"][index])


def sense_delays(columns, threshold):
    """For each turn-on in the last period, the time since |in - out| last rose through threshold."""
    time, error = columns["time"], np.abs(columns["v(in)"] - columns["v(out)"])
    high = columns["v(xdut.sw)"] > columns["v(vdd)"] / 2
    rises = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    delays = []
    for index in rises[time[rises] > FIRST_EDGE + 200e-6]:
        below = np.flatnonzero(error[:index] < threshold)
        if below.size and below[-1] + 1 < index:
            delays.append(time[index] - time[below[-1] + 1])
    if not delays:
        raise StudyError("no turn-on in the last period follows a crossing of the switching error")
    return float(np.median(delays))


def turn_ons(time, switch, supply, start, stop):
    inside = (time >= start) & (time <= stop)
    high = switch[inside] > supply[inside] / 2
    return int(np.count_nonzero(high[1:] & ~high[:-1]))


def copy_delays(columns):
    """Median delays of the copy's switch swbd behind swb, s: at the copy's turn-on (both falling) and
    at its turn-off (both rising)."""
    time, supply = columns["time"], columns["v(vdd)"]
    found = {}
    for edge_name, rising in (("on", False), ("off", True)):
        edges, delays = [], []
        for name in ("v(xdut.swb)", "v(xdut.swbd)"):
            high = columns[name] > supply / 2
            change = (high[1:] & ~high[:-1]) if rising else (~high[1:] & high[:-1])
            edges.append(time[1:][change])
        for edge in edges[0]:
            later = edges[1][edges[1] > edge]
            if later.size:
                delays.append(later[0] - edge)
        if not delays:
            raise StudyError(f"the copy's switch never follows swb at its turn-{edge_name}")
        found[edge_name] = float(np.median(delays))
    return found


def rest(columns):
    """Turn-ons of the switch from 20 us after each edge to the next, and the supply over the last 15 us."""
    time, switch, supply = columns["time"], columns["v(xdut.sw)"], columns["v(vdd)"]
    edges = [FIRST_EDGE + offset for offset in (0, 50e-6, 100e-6)] + [time[-1]]
    count = sum(turn_ons(time, switch, supply, start + 20e-6, stop) for start, stop in zip(edges, edges[1:]))
    window = time >= time[-1] - 15e-6
    current = np.trapezoid(columns["supply"][window], time[window]) / (time[window][-1] - time[window][0])
    return count, current


def run_case(case, data, kit, folder):
    kind, name, corner, load, offset = case
    work = Path(folder) / f"{kind}_{name}_{corner}_{load}_{offset * 1e9:+.0f}"
    work.mkdir(parents=True)
    crossing = kind.startswith("cross_")
    if crossing:
        scale, model = crossing_scale(corner, kit)
        netlist = variant_netlist(data, name, offset, scale, model)
        kind = kind.removeprefix("cross_")
    else:
        netlist = variant_netlist(data, name, offset)
    if kind == "level":
        deck = level_deck(load)
    elif kind == "static":
        unit = data["units"]["nfet_01v8_lvt"]
        deck = static_deck(data["devices"]["m2"]["fingers"], (unit["width_um"], unit["length_um"]))
        netlist = forced_on(netlist)
    elif kind == "rest":
        deck = rest_deck(load)
    elif kind == "startup":
        deck = startup_deck(data)
    elif kind.startswith("trip"):
        deck = trip_deck(load, 1 if kind == "trip_into" else -1)
    else:
        deck = sine_deck(load)
    text = "\n".join([header(corner, kit), netlist, deck])
    try:
        printed = run_ngspice(text, work)
    except SizingError as error:
        raise StudyError(f"{work.name}: {error}") from None
    if kind == "static":
        return case, -printed_values(printed, ["static_a"])["static_a"]
    if kind == "level":
        values = printed_values(printed, ["offset_v", "supply_a"])
        return case, (values["offset_v"], values["supply_a"])
    if kind == "startup":
        columns = waveforms.load(work / "table.txt", ("time", "v(vdd)", "v(in)", "v(out)", "i_max", "i_min"))
        post = reference_crossings.startup
        try:
            start = post.supply_settled_at(columns["time"], columns["v(vdd)"])
            settle = post.output_settle_time(columns["time"], columns["v(in)"], columns["v(out)"], start)
            bias = max(post.reach_time(columns["time"], columns[name], start, name)[0] for name in ("i_max", "i_min"))
        except post.StartupError as error:
            raise StudyError(f"{work.name}: {error}") from None
        return case, (settle, bias)
    if kind == "rest":
        columns = waveforms.load(work / "table.txt", ("time", "v(in)", "v(out)", "supply", "v(xdut.sw)", "v(vdd)",
                                                      "v(xdut.swb)", "v(xdut.swbd)"))
        return case, rest(columns) + ((copy_delays(columns) if name == "design" and not offset else None),)
    columns = waveforms.load(work / "table.txt", ("time", "v(in)", "v(out)", "v(xdut.sw)", "v(vdd)"))
    if kind.startswith("trip"):
        return case, trip(columns)
    return case, (waveforms.sine(columns)["error_mv"], columns)


def crossing_cases():
    found = []
    for point in CROSSINGS:
        found += [("cross_level", "design", point, 0.9, 0.0), ("cross_sine", "design", point, "10p", 0.0),
                  ("cross_startup", "design", point, "10p", 0.0)]
    return found


def cases(variants, offsets):
    found = []
    for name in variants:
        for corner in CORNERS:
            found.append(("sine", name, corner, "10p", 0.0))
            for load in ("1p", "10p"):
                found.append(("rest", name, corner, load, 0.0))
    for corner in CORNERS:
        found += [("trip_into", "design", corner, "10p", 0.0), ("trip_out", "design", corner, "10p", 0.0),
                  ("static", "design", corner, "10p", 0.0)]
        found += [("level", "design", corner, level, 0.0) for level in LEVELS]
        for load in ("1p", "10p"):
            found += [("rest", name, corner, load, offset) for offset in offsets
                      for name in TOLERANCE_VARIANTS if name in variants]
    return found + crossing_cases()


def tolerance(results, variant, corner, load, sign):
    """Smallest offset of one sign at which the bias keeps switching at rest, or None within the sweep."""
    hits = sorted(abs(offset) for (kind, name, c, l, offset), value in results.items()
                  if kind == "rest" and name == variant and c == corner and l == load
                  and offset * sign > 0 and value[0] > 0)
    return hits[0] if hits else None


def print_crossings(results):
    print("point idle_ua sine_10p_mv startup_settle_us bias_start_us r_scale r_relative"
          " (the reference's crossings, each leg's body lengthened by r_scale, the temperature term;"
          " r_relative is the body against the nominal sheet at tnom)")
    kit = kit_folder()
    nominal = resistor_tc.sheet_resistance(header("tt", kit))
    for point in CROSSINGS:
        idle = results[("cross_level", "design", point, 0.9, 0.0)][1]
        sine = results[("cross_sine", "design", point, "10p", 0.0)][0]
        settle, bias = results[("cross_startup", "design", point, "10p", 0.0)]
        scale = crossing_scale(point, kit)[0]
        relative = scale * resistor_tc.sheet_resistance(header(point, kit)) / nominal
        print(f"{point} {idle * 1e6:.3f} {sine:.2f} {settle * 1e6:.1f} {bias * 1e6:.1f} {scale:.3f} {relative:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m walp.blocks.follower_study")
    parser.add_argument("--sizing", default=str(reference_netlist.SIZING))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--variants", default=",".join(VARIANTS))
    parser.add_argument("--crossings-only", action="store_true", help="only the idle, sine and startup benches at"
                        " the reference's crossing points")
    arguments = parser.parse_args(argv)
    try:
        data = reference_netlist.load(arguments.sizing)
        variants = arguments.variants.split(",")
        unknown = [name for name in variants if name not in VARIANTS]
        if unknown:
            raise StudyError(f"no variant {', '.join(unknown)}")
        selected = crossing_cases() if arguments.crossings_only else cases(variants, OFFSETS)
        with tempfile.TemporaryDirectory(prefix="follower_study.") as folder:
            with ThreadPoolExecutor(arguments.jobs) as pool:
                results = dict(pool.map(lambda case: run_case(case, data, kit_folder(), folder), selected))
    except (OSError, StudyError, resistor_tc.ResistorError, SizingError, sizing_file.SizingFileError,
            waveforms.WaveformError) as error:
        print(f"follower study: {error}", file=sys.stderr)
        return 1
    if arguments.crossings_only:
        print_crossings(results)
        return 0

    print("variant corner sine_10p_mv turn_ons_1p turn_ons_10p supply_1p_ua supply_10p_ua")
    for name in variants:
        for corner in CORNERS:
            light, heavy = results[("rest", name, corner, "1p", 0.0)], results[("rest", name, corner, "10p", 0.0)]
            print(f"{name} {corner} {results[('sine', name, corner, '10p', 0.0)][0]:.1f} {light[0]} {heavy[0]} "
                  f"{light[1] * 1e6:.2f} {heavy[1] * 1e6:.2f}")
    print("corner " + " ".join(f"out_minus_in_mv_at_{level:g}_v" for level in LEVELS) + " (held at DC, 10 pF)")
    for corner in CORNERS:
        print(corner + "".join(f" {results[('level', 'design', corner, level, 0.0)][0] * 1e3:.2f}" for level in LEVELS))
    print_crossings(results)
    print("corner static_i_max_ua (switch held on, in at 0.9 V)")
    for corner in CORNERS:
        print(f"{corner} {results[('static', 'design', corner, '10p', 0.0)] * 1e6:.2f}")
    print("corner copy_on_delay_us copy_off_delay_us (swbd behind swb, medians over the edges of the 10 pF rest run)")
    for corner in CORNERS:
        delays = results[("rest", "design", corner, "10p", 0.0)][2]
        print(f"{corner} {delays['on'] * 1e6:.3f} {delays['off'] * 1e6:.3f}")
    print("corner switching_error_into_mv switching_error_out_mv sense_delay_us (load ramps into and out of out, 10 pF)")
    for corner in CORNERS:
        into, out = results[("trip_into", "design", corner, "10p", 0.0)], results[("trip_out", "design", corner, "10p", 0.0)]
        try:
            delay = sense_delays(results[("sine", "design", corner, "10p", 0.0)][1], (into + out) / 2)
        except StudyError as error:
            print(f"follower study: {error}", file=sys.stderr)
            return 1
        print(f"{corner} {into * 1e3:.1f} {out * 1e3:.1f} {delay * 1e6:.2f}")
    print("variant corner load first_switching_offset_na (into / out of the replica node; '>16' = none up to 16 nA)")
    for name in (name for name in TOLERANCE_VARIANTS if name in variants):
        for corner in CORNERS:
            for load in ("1p", "10p"):
                found = [tolerance(results, name, corner, load, sign) for sign in (1, -1)]
                text = " ".join(f"{value * 1e9:.0f}" if value else ">16" for value in found)
                print(f"{name} {corner} {load} {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
