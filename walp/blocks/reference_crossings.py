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

from walp.sizing import SizingError, run_ngspice  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "walp_reference.spice"
RESISTOR_MODEL = "continuous/models_resistors.spice"
RESISTOR_SHEET = "continuous/parameters_res_{}.spice"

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


def sheet_resistance(corner, kit):
    text = (kit / RESISTOR_SHEET.format(corner)).read_text()
    match = re.search(r"sw_sky130_fd_pr__res_xhigh_po_rs = \{([-0-9.]+)\+corner_factor\*([-0-9.]+)\}", text)
    if not match:
        raise StudyError(f"no sheet resistance of res_xhigh_po in {RESISTOR_SHEET.format(corner)}")
    return float(match.group(1)) + float(match.group(2))


def temperature_model(kit):
    """tc1, tc2, tnom and the effective length offset of the res_xhigh_po body, from the kit's model."""
    text = (kit / RESISTOR_MODEL).read_text()
    start = text.index(".subckt  sky130_fd_pr__res_xhigh_po ")
    body = text[start : text.index(".ends sky130_fd_pr__res_xhigh_po", start)]
    offset = re.search(r"leff = \{l-([0-9.]+)\}", body)
    number = r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)"
    model = re.search(
        rf"\.model resbody r tc1 = \{{{number}{number}\*sw_sky130_fd_pr__res_xhigh_po_rs\}} tc2 = {number} tnom = {number}",
        body,
    )
    if not (offset and model):
        raise StudyError(f"the res_xhigh_po body model in {RESISTOR_MODEL} is not in the form this study reads")
    tc1_fixed, tc1_per_sheet, tc2, tnom = (float(value) for value in model.groups())
    return float(offset.group(1)), tc1_fixed, tc1_per_sheet, tc2, tnom


def resistor_scale(corner, temperature, kit):
    sheet, nominal = sheet_resistance(corner, kit), sheet_resistance("nom", kit)
    _, tc1_fixed, tc1_per_sheet, tc2, tnom = temperature_model(kit)
    tc1 = tc1_fixed + tc1_per_sheet * sheet
    delta = temperature - tnom
    return sheet / nominal * (1 + tc1 * delta + tc2 * delta**2)


def scaled_netlist(text, scale, offset):
    """The netlist with every resistor leg's body lengthened by scale; the heads stay."""

    def lengthen(match):
        length = float(match.group(2))
        return f"{match.group(1)}L={offset + (length - offset) * scale:.4f}"

    lines = []
    for line in text.splitlines():
        if line.startswith("XR"):
            line, count = re.subn(r"^(.*res_xhigh_po_0p35 )L=([0-9.]+)$", lengthen, line)
            if count != 1:
                raise StudyError(f"resistor line not understood: {line}")
        lines.append(line)
    text = "\n".join(lines) + "\n"

    # the string's current, sensed at its top, and the kick device's, sensed at its drain
    if "XR1 vdd " not in text or "XMST vp " not in text:
        raise StudyError("the netlist has no resistor string from vdd or no kick device on vp")
    text = text.replace("XR1 vdd ", "XR1 string_top ", 1).replace("XMST vp ", "XMST kick_drain ", 1)
    sense = "Vstring vdd string_top 0\nVkick vp kick_drain 0\n"
    return text.replace(".ends walp_reference", sense + ".ends walp_reference")


def run_point(point, netlist, kit, folder):
    name, process, supply, temperature, corner = point
    offset = temperature_model(kit)[0]
    scale = resistor_scale(corner, temperature, kit)
    work = Path(folder) / name
    work.mkdir()
    (work / "reference.spice").write_text(scaled_netlist(netlist, scale, offset))
    table = work / "startup.txt"
    deck = (
        f"""* crossing {name}
.lib {kit / 'sky130.lib.spice'} {process}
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
let string = i(v.xdut.vstring)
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
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    kit = kit_folder()
    try:
        netlist = Path(arguments.netlist).read_text()
        with tempfile.TemporaryDirectory(prefix="crossings.") as folder:
            with ThreadPoolExecutor(arguments.jobs) as pool:
                rows = list(pool.map(lambda point: run_point(point, netlist, kit, folder), POINTS))
    except (OSError, ValueError, StudyError, startup.StartupError) as error:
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
