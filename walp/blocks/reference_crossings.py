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

NAME = "walp_reference"
NETLIST = ROOT / "build" / "netlist" / f"{NAME}.spice"
LIBRARY = "sky130.lib.spice"

# name, process, supply, temperature, resistor corner
POINTS = (
    # signoff's corners
    ("tt", "tt", 1.80, 27, "nom"),
    ("ss_hot", "ss", 1.71, 85, "high"),
    ("ss_cold", "ss", 1.71, -40, "high"),
    ("ff_cold", "ff", 1.89, -40, "low"),
    ("ff_hot", "ff", 1.89, 85, "low"),
    # crossings: the sheet against the devices
    ("ss_low_cold", "ss", 1.71, -40, "low"),
    ("ss_low_hot", "ss", 1.71, 85, "low"),
    ("ff_high_cold", "ff", 1.89, -40, "high"),
    ("ff_high_hot", "ff", 1.89, 85, "high"),
    # crossings: fast and hot at the low supply, both sheets
    ("ff_hot_1v71", "ff", 1.71, 85, "low"),
    ("ff_high_hot_1v71", "ff", 1.71, 85, "high"),
)
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")

# the deck's nets on the reference's ports, by name, as an extraction may order them otherwise
CONNECTIONS = {"vdd": "vdd", "vss": "0", "v_max": "v_max", "v_min": "v_min", resistor_tc.SENSED_PORT: "i0"}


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
    """The netlist scaled by the stand-in's edit, which senses the reference's output i0 on its probe, with
    the kick device's drain current sensed too."""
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


def instance(text):
    """The deck's line for the reference, its nets in the order of the subcircuit's ports."""
    lines = resistor_tc.joined_lines(text)
    heads = [line.split() for line in lines if [token.lower() for token in line.split()[:2]] == [".subckt", NAME]]
    if len(heads) != 1:
        raise StudyError(f"the netlist holds {len(heads)} subcircuits {NAME}, expected one")
    ports = [port.lower() for port in heads[0][2:]]
    if sorted(ports) != sorted(CONNECTIONS):
        raise StudyError(f"the subcircuit {NAME} has ports {' '.join(ports)}, expected {' '.join(CONNECTIONS)}")
    return f"Xdut {' '.join(CONNECTIONS[port] for port in ports)} {NAME}"


def run_point(point, netlist, legs, kit, folder):
    name, process, supply, temperature, corner = point
    scale, offset = resistor_scale(library_section(kit, process), corner, temperature)
    work = Path(folder) / name
    work.mkdir()
    sensed = sensed_netlist(netlist, scale, offset, *legs)
    (work / "reference.spice").write_text(sensed)
    table = work / "startup.txt"
    deck = (
        f"""* crossing {name}
.lib {kit / LIBRARY} {process}
.include {work / 'reference.spice'}
.temp {temperature}
Vdd vdd 0 pwl(0 0 10u {supply})
Vi0 i0 0 0.9
{instance(sensed)}
.options method=gear
.control
set wr_singlescale
set wr_vecnames
tran 10n 60u
let supply = -i(Vdd)
let output = v({resistor_tc.PROBE}) * 1e-9
let kick = i(v.xdut.vkick)
* i0 as its sink reads it, which tests hold against the probe
let sunk = i(Vi0)
wrdata {table} v(vdd) supply output kick sunk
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
    output = sum(columns["output"][index] for index in window) / len(window)
    kick = sum(columns["kick"][index] for index in window) / len(window)
    return name, process, supply, temperature, corner, scale, output, final, settle, kick


def spread(values):
    """Greatest over least of currents that must all be positive."""
    if not values or min(values) <= 0:
        raise StudyError(f"i_0 of {values} is not positive at every point")
    return max(values) / min(values)


def report(rows):
    """The printed table: i_0 at each point, against tt, and its spread over the corners and all points."""
    found = {row[0]: row[6] for row in rows}
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise StudyError(f"no result at {', '.join(missing)}")
    nominal = found["tt"]
    corners, every = spread([found[name] for name in CORNERS]), spread(list(found.values()))
    lines = ["point process vdd_v temp_c resistor r_scale i0_na i0_relative supply_na reference_us kick_pa"]
    for name, process, supply, temperature, corner, scale, output, final, settle, kick in rows:
        lines.append(f"{name} {process} {supply:.2f} {temperature} {corner} {scale:.3f} {output * 1e9:.2f} "
                     f"{output / nominal:.3f} {final * 1e9:.1f} {settle * 1e6:.2f} {kick * 1e12:.3g}")
    lines.append(f"i0 greatest over least: {corners:.3f} over the {len(CORNERS)} corners, {every:.3f} over all"
                 f" {len(rows)} points")
    return "\n".join(lines)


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
        text = report(rows)
    except (OSError, ValueError, StudyError, resistor_tc.ResistorError, startup.StartupError,
            sizing_file.SizingFileError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
