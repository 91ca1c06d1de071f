import argparse
import re
import statistics
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from walp import waveforms
from walp.blocks import follower_netlist, follower_study, reference_netlist
from walp.devices import SizingError, run_ngspice

# The kit scales each device's threshold mismatch by 1/sqrt(l w mult), and mult does nothing else, so a
# device whose mult is set to QUIET keeps its size and loses its mismatch.
QUIET = 1e12
FET = re.compile(r"^(X\S+) .* sky130_fd_pr__[np]fet_\S+")
MULT = re.compile(r" mult=\S+", re.IGNORECASE)

# the follower's devices by the part of the circuit they belong to; every fet of the follower is in one
GROUPS = {
    "pair": ("MA", "MB"),
    "output_mirrors": ("MPA", "MPB", "MPO", "MPOC", "MPL", "MPLC", "MND", "MNDC", "MNO", "MNOC"),
    "cascode_bias": ("MKA", "MKB", "MKN", "MKM", "MKP"),
    "replica": ("MPR", "MPRC", "MNR", "MNRC"),
    "rectifier": ("MRN", "MRP", "MRPD", "MRPO", "MRPC", "MRD", "MRO", "MROC", "MBT", "MBN", "MBP", "MBS"),
    "tail": ("M3", "M1", "M2"),
    "tail_copy": ("M3C", "M1C", "M2C", "MTC"),
    "fold": ("MFDC", "MFD", "MFO", "MFOC"),
    "comparator": ("MCN", "MCL", "MXN", "MXP", "MSN", "MSL", "MI1P", "MI1S", "MI1N", "MI2P", "MI2N"),
    "bias_lines": ("MPBN", "MPBD", "MNBS", "MNBD"),
    "switch_drive": ("MVS", "MVD1", "MVD2", "MVD3", "MVF", "MVK", "MD1P", "MD1N", "MD1S", "ME1P", "ME1S", "ME1N",
                     "ME1T", "ME2P", "ME2S", "ME2N", "ME2T", "MD2P", "MD2N", "MD2S"),
}
# walp_reference's devices by the currents that they set
REFERENCE_GROUPS = {
    "reference_core": ("MPD", "MPK", "MND", "MNO", "MST", "MSG", "MSS"),
    "reference_loop": ("MC", "MF", "MNS", "MNB", "MPJ", "MNC", "MPO"),
    "reference_v_min": ("MPN", "MNN"),
    "reference_v_max": ("MPX", "MNX"),
    "reference_i0": ("MPI",),
}
REFERENCE = "reference"
ALL = "all"
NONE = "none"


class MismatchError(Exception):
    pass


def follower_devices(text, subcircuit=follower_netlist.NAME):
    """Instance names of the fets inside a subcircuit, without the leading X."""
    inside, names = False, []
    for line in text.splitlines():
        if line.startswith(f".subckt {subcircuit} "):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif inside:
            found = FET.match(line)
            if found:
                names.append(found.group(1)[1:])
    return names


def check_groups(text):
    for subcircuit, groups in ((follower_netlist.NAME, GROUPS), (reference_netlist.NAME, REFERENCE_GROUPS)):
        names = follower_devices(text, subcircuit)
        listed = [name for members in groups.values() for name in members]
        doubled = sorted({name for name in listed if listed.count(name) > 1})
        missing = sorted(set(names) - set(listed))
        unknown = sorted(set(listed) - set(names))
        if doubled or missing or unknown:
            raise MismatchError(f"{subcircuit} device groups: doubled {doubled}, not grouped {missing},"
                                f" not in the netlist {unknown}")


def quiet(line):
    return MULT.sub("", line) + f" mult={QUIET:g}"


def group_netlist(text, group):
    """The reference and follower netlist with mismatch left on the devices of group only."""
    if group not in GROUPS and group not in REFERENCE_GROUPS and group not in (REFERENCE, ALL, NONE):
        raise MismatchError(f"no device group {group!r}")
    check_groups(text)
    if group == ALL:
        return text
    keep = {(follower_netlist.NAME, name) for name in GROUPS.get(group, ())}
    keep |= {(reference_netlist.NAME, name) for name in REFERENCE_GROUPS.get(group, ())}
    if group == REFERENCE:
        keep |= {(reference_netlist.NAME, name) for names in REFERENCE_GROUPS.values() for name in names}
    lines, subcircuit = [], None
    for line in text.splitlines():
        if line.startswith(".subckt "):
            subcircuit = line.split()[1]
        found = FET.match(line)
        if found and (subcircuit, found.group(1)[1:]) not in keep:
            line = quiet(line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def header(corner, kit, seed):
    text = follower_study.header(corner, kit).replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    if ".param MC_MM_SWITCH=1" not in text:
        raise MismatchError("the study's header sets no MC_MM_SWITCH")
    return text + f"\n.option seed={seed}"


def run_case(case, text, kit, folder):
    group, corner, seed = case
    work = Path(folder) / f"{group}_{corner}_{seed}"
    deck = "\n".join([header(corner, kit, seed), group_netlist(text, group), follower_study.sine_deck("10p")])
    try:
        run_ngspice(deck, work)
    except SizingError as error:
        raise MismatchError(f"{work.name}: {error}") from None
    columns = waveforms.load(work / "table.txt", ("time", "v(in)", "v(out)", "v(xdut.sw)", "v(vdd)"))
    return case, waveforms.sine(columns)["error_mv"]


def summary(values):
    if len(values) < 2:
        raise MismatchError(f"{len(values)} samples give no spread")
    return min(values), statistics.median(values), max(values), statistics.stdev(values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m walp.blocks.sine_mismatch")
    parser.add_argument("--sizing", default=str(reference_netlist.SIZING))
    parser.add_argument("--groups", default=",".join((*GROUPS, REFERENCE, *REFERENCE_GROUPS, ALL)))
    parser.add_argument("--corners", default="ss_hot")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    try:
        data = reference_netlist.load(arguments.sizing)
        text = reference_netlist.netlist(data) + follower_netlist.netlist(data)
        check_groups(text)
        groups, corners = arguments.groups.split(","), arguments.corners.split(",")
        for group in groups:
            group_netlist(text, group)
        # the same seeds for every group, so that a group's draw is the one it has with all groups on
        cases = [(group, corner, arguments.seed * 10000 + number)
                 for corner in corners for group in groups for number in range(1, arguments.samples + 1)]
        cases += [(NONE, corner, 1) for corner in corners]
        kit = follower_study.kit_folder()
        with tempfile.TemporaryDirectory(prefix="sine_mismatch.") as folder:
            with ThreadPoolExecutor(arguments.jobs) as pool:
                results = dict(pool.map(lambda case: run_case(case, text, kit, folder), cases))
    except (OSError, MismatchError, follower_study.StudyError, SizingError, waveforms.WaveformError) as error:
        print(f"sine mismatch: {error}", file=sys.stderr)
        return 1
    print(f"group corner samples least_mv median_mv greatest_mv sigma_mv (seeds {arguments.seed * 10000 + 1}"
          f" to {arguments.seed * 10000 + arguments.samples}, mismatch on the group's devices only)")
    for corner in corners:
        print(f"{NONE} {corner} 1 {results[(NONE, corner, 1)]:.2f}")
        for group in groups:
            values = [results[(group, corner, arguments.seed * 10000 + n)] for n in range(1, arguments.samples + 1)]
            least, median, greatest, sigma = summary(values)
            print(f"{group} {corner} {len(values)} {least:.2f} {median:.2f} {greatest:.2f} {sigma:.2f}"
                  f" ({' '.join(f'{value:.2f}' for value in values)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
