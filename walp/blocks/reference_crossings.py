import argparse
import os
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import startup  # noqa: E402

from walp import resistor_tc, sizing_file  # noqa: E402
from walp.devices import SizingError, run_ngspice  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "walp_reference.spice"
LIBRARY = "sky130.lib.spice"

# name, process, supply, temperature, resistor corner
POINTS = (
    ("tt", "tt", 1.80, 27, "nom"),
    ("ss_hot", "ss", 1.71, 85, "high"),
    ("ff_cold", "ff", 1.89, -40, "low"),
    ("slow_cold", "ss", 1.71, -40, "high"),
    ("fast_hot_low_supply", "ff", 1.71, 85, "low"),
    ("slow_devices_low_resistor", "ss", 1.71, 85, "low"),
    ("fast_devices_high_resistor", "ff", 1.89, -40, "high"),
)


class StudyError(Exception):
    pass


def kit_folder():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"


def library_section(kit, process):
    """The kit's .lib section of process, with its includes made absolute, read as a header."""
    name = kit / LIBRARY
    try:
        text = name.read_text()
    except OSError as error:
        raise StudyError(f"{name}: {error.strerror}") from None
    match = re.search(rf"^\.lib {re.escape(process)}\s*\n(.*?)^\.endl {re.escape(process)}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise StudyError(f"{name}: no section {process}")
    return re.sub(r"^(\.include\s+)(\S+)", lambda line: line.group(1) + str(kit / line.group(2)), match.group(1),
                  flags=re.MULTILINE)


def resistor_scale(section, corner, temperature):
    """Length scale of each leg's body at a resistor corner and temperature, and the body's length offset."""
    # The .lib section loads its own sheet file, the nominal one, not the corner's. The length therefore
    # carries the corner's sheet over the loaded one as well as the temperature term at the corner's sheet.
    at_corner = re.sub(r"parameters_res_\w+\.spice", f"parameters_res_{corner}.spice", section)
    term, model = resistor_tc.header_scale(at_corner, temperature)
    ratio = resistor_tc.sheet_resistance(at_corner) / resistor_tc.sheet_resistance(section)
    return ratio * term, model["offset_um"]


def sensed_netlist(text, scale, offset, count, total_length):
    """The netlist scaled by the stand-in's edit, which senses the string's current on its probe, with the
    kick device's drain current sensed too."""
    lines = resistor_tc.scaled_netlist(text, scale, offset, count, total_length).splitlines()

    # the kick device by its nets (drain vp, gate st), which an extraction keeps and its instance name not
    kicks = [index for index, line in enumerate(lines) if line[:1] in ("x", "X") and line.split()[1:3] == ["vp", "st"]]
    if len(kicks) != 1:
        raise StudyError(f"the netlist has {len(kicks)} kick devices from vp with the gate on st, expected one")
    ends = [index for index, line in enumerate(lines) if line.split()[:2] == [".ends", "walp_reference"]]
    if len(ends) != 1 or not kicks[0] < ends[0]:
        raise StudyError("the kick device sits in no subcircuit walp_reference")
    tokens = lines[kicks[0]].split()
    lines[kicks[0]] = " ".join([tokens[0], "kick_drain"] + tokens[2:])
    lines[ends[0]:ends[0]] = ["Vkick vp kick_drain 0"]
    return "\n".join(lines) + "\n"


def run_point(point, netlist, legs, kit, folder):
    name, process, supply, temperature, corner = point
    scale, offset = resistor_scale(library_section(kit, process), corner, temperature)
    work = Path(folder) / name
    work.mkdir()
    (work / "reference.spice").write_text(sensed_netlist(netlist, scale, offset, *legs))
    table = work / "startup.txt"
    deck = (
        f"""* crossing {name}
.lib {kit / LIBRARY} {process}
.include {work / 'reference.spice'}
.temp {temperature}
Vdd vdd 0 pwl(0 0 10u {supply})
Vi0 i0 0 0.9
Xdut vdd 0 v_max v_min i0 walp_reference
.control
set wr_singlescale
set wr_vecnames
tran 10n 60u
let supply = -i(Vdd)
let string = v({resistor_tc.PROBE}) * 1e-9
let kick = i(v.xdut.vkick)
wrdata {table} v(vdd) supply string kick
quit
.endc
.end
"""
    )
    # one thread and a time limit, as every other ngspice run of the project
    try:
        run_ngspice(deck, work)
    except SizingError as error:
        raise StudyError(f"{name}: {error}") from None
    if not table.exists():
        raise StudyError(f"{name}: ngspice wrote no {table.name}, see {work}")
    columns = startup.read_table(table)
    time = columns["time"]
    start = startup.supply_settled_at(time, columns["v(vdd)"])
    settle, final = startup.settle_time(time, columns["supply"], start)
    window = [index for index, t in enumerate(time) if t >= time[-1] - 10e-6]
    i_ref = sum(columns["string"][index] for index in window) / len(window)
    kick = sum(columns["kick"][index] for index in window) / len(window)
    return name, process, supply, temperature, corner, scale, i_ref, final, settle, kick


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m walp.blocks.reference_crossings")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--sizing", default=str(resistor_tc.SIZING))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    kit = kit_folder()
    try:
        netlist = Path(arguments.netlist).read_text()
        legs = resistor_tc.expected_legs(arguments.sizing)
        with tempfile.TemporaryDirectory(prefix="crossings.") as folder:
            with ThreadPoolExecutor(arguments.jobs) as pool:
                rows = list(pool.map(lambda point: run_point(point, netlist, legs, kit, folder), POINTS))
    except (OSError, ValueError, StudyError, resistor_tc.ResistorError, startup.StartupError,
            sizing_file.SizingFileError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    nominal = rows[0][6]
    print("point process vdd_v temp_c resistor r_scale i_ref_na i_ref_relative supply_na reference_us kick_pa")
    for name, process, supply, temperature, corner, scale, i_ref, final, settle, kick in rows:
        print(
            f"{name} {process} {supply:.2f} {temperature} {corner} {scale:.3f} "
            f"{i_ref * 1e9:.1f} {i_ref / nominal:.2f} {final * 1e9:.1f} {settle * 1e6:.2f} {kick * 1e12:.3g}"
        )
    return 0


if __name__ == "__main__":
    sys.exit(main())
