import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from walp import resistor_tc
from walp.blocks import reference_crossings as crossings

KIT = crossings.kit_folder()
ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
LEGS = (2, 30.0)


def hand_term(sheet, temperature):
    # the kit's tc1 = -1.47e-3 - 5e-7 * sheet, tc2 = 2.7e-6, tnom = 25
    delta = temperature - 25
    return 1 + (-1.47e-3 - 5e-7 * sheet) * delta + 2.7e-6 * delta**2


def scale(process, corner, temperature, kit=KIT):
    return crossings.resistor_scale(crossings.library_section(kit, process), corner, temperature)[0]


def small_kit(tmp_path, models=None):
    """A kit of the library file and the resistor files, with the resistor model replaced where given."""
    folder = tmp_path / "combined"
    (folder / "continuous").mkdir(parents=True)
    shutil.copy(KIT / crossings.LIBRARY, folder / crossings.LIBRARY)
    for corner in ("nom", "high", "low"):
        name = f"continuous/parameters_res_{corner}.spice"
        shutil.copy(KIT / name, folder / name)
    name = "continuous/models_resistors.spice"
    shutil.copy(models or KIT / name, folder / name)
    return folder


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_library_sections_load_the_nominal_sheet(process):
    assert resistor_tc.sheet_resistance(crossings.library_section(KIT, process)) == pytest.approx(2000)


def test_nominal_resistor_scale_against_hand_value():
    for temperature in (85, -40):
        assert scale("tt", "nom", temperature) == pytest.approx(hand_term(2000, temperature), rel=1e-9)


def test_slow_and_cold_scale_holds_the_sheet_over_the_loaded_one():
    # about 1.36, the temperature term at 2300 ohm times 2300 / 2000
    found = scale("ss", "high", -40)
    assert found == pytest.approx(hand_term(2300, -40) * 2300 / 2000, rel=1e-9)
    assert found == pytest.approx(1.359, abs=1e-3)


def test_fast_and_hot_scale_against_hand_value():
    assert scale("ff", "low", 85) == pytest.approx(hand_term(1700, 85) * 1700 / 2000, rel=1e-9)


def test_resistor_corners_scale_the_sheet_both_ways():
    assert scale("tt", "high", 25) == pytest.approx(2300 / 2000)
    assert scale("tt", "low", 25) == pytest.approx(1700 / 2000)


def test_hot_lowers_and_cold_raises_the_resistance():
    assert scale("tt", "nom", 85) < 1 < scale("tt", "nom", -40)


def test_section_that_loads_the_corner_sheet_takes_the_temperature_term_alone():
    section = crossings.library_section(KIT, "ss").replace("parameters_res_nom.spice", "parameters_res_high.spice")
    found, offset = crossings.resistor_scale(section, "high", -40)
    assert found == pytest.approx(hand_term(2300, -40), rel=1e-9)
    assert offset == pytest.approx(0.0592)


def test_offset_is_the_kit_model_length_offset():
    assert crossings.resistor_scale(crossings.library_section(KIT, "tt"), "nom", 27)[1] == pytest.approx(0.0592)


def test_missing_library_section_fails():
    with pytest.raises(crossings.StudyError, match="no section sf_typo"):
        crossings.library_section(KIT, "sf_typo")


def test_missing_library_fails(tmp_path):
    with pytest.raises(crossings.StudyError, match="sky130.lib.spice"):
        crossings.library_section(tmp_path, "tt")


def test_missing_corner_sheet_file_fails(tmp_path):
    kit = small_kit(tmp_path)
    (kit / "continuous" / "parameters_res_high.spice").unlink()
    with pytest.raises(resistor_tc.ResistorError, match="parameters_res_high"):
        scale("ss", "high", -40, kit)


def test_garbled_sheet_fails(tmp_path):
    kit = small_kit(tmp_path)
    (kit / "continuous" / "parameters_res_high.spice").write_text(".param nothing = 1\n")
    with pytest.raises(resistor_tc.ResistorError, match="no sw_sky130_fd_pr__res_xhigh_po_rs"):
        scale("ss", "high", -40, kit)


def test_garbled_kit_model_fails(tmp_path):
    kit = small_kit(tmp_path, CASES / "models_resistors_garbled.spice")
    with pytest.raises(resistor_tc.ResistorError, match="no tc1, tc2 and tnom"):
        scale("tt", "nom", 85, kit)


KICK = "XMST vp st vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1\n"
SENSE = f"{resistor_tc.SENSE_SOURCE} i0 {resistor_tc.SENSED_PORT} 0"


def reference(legs=((23.0, "vdd", "r1"), (7.0, "r1", "vr")), kick=KICK, ports="vdd vss v_max v_min i0"):
    lines = [f".subckt walp_reference {ports}"]
    lines += [f"XR{number} {top} {bottom} vss sky130_fd_pr__res_xhigh_po_0p35 L={length}"
              for number, (length, top, bottom) in enumerate(legs, 1)]
    lines.append("XMPI i0 po vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=6")
    return "\n".join(lines) + "\n" + kick + ".ends walp_reference\n"


def test_netlist_legs_are_lengthened_and_the_output_sensed():
    scaled = crossings.sensed_netlist(reference(), 2.0, 0.0592, *LEGS)
    assert "XR1 vdd r1 vss sky130_fd_pr__res_xhigh_po_0p35 L=45.9408" in scaled
    assert "XR2 r1 vr vss sky130_fd_pr__res_xhigh_po_0p35 L=13.9408" in scaled
    assert f".subckt walp_reference vdd vss v_max v_min {resistor_tc.SENSED_PORT}" in scaled
    assert SENSE in scaled and "XMPI i0 po vdd vdd" in scaled
    assert "XMST kick_drain st " in scaled and "Vkick vp kick_drain 0" in scaled
    assert scaled.index("Vkick") < scaled.index(".ends walp_reference")
    assert scaled.index(SENSE) < scaled.index(".ends walp_reference")


def test_both_strings_on_vdd_are_lengthened():
    legs = ((23.0, "vdd", "r1"), (7.0, "r1", "vr"), (10.0, "vdd", "rc1"), (5.0, "rc1", "c"))
    scaled = crossings.sensed_netlist(reference(legs), 2.0, 0.0592, 4, 45.0)
    assert "XR3 vdd rc1 vss sky130_fd_pr__res_xhigh_po_0p35 L=19.9408" in scaled
    assert "XR4 rc1 c vss sky130_fd_pr__res_xhigh_po_0p35 L=9.9408" in scaled


def test_renumbered_legs_and_kick_device_are_still_found():
    text = reference().replace("XR1 ", "X17 ").replace("XR2 ", "Xres_a ").replace("XMST ", "X45 ")
    scaled = crossings.sensed_netlist(text, 2.0, 0.0592, *LEGS)
    assert "X17 vdd r1 vss sky130_fd_pr__res_xhigh_po_0p35 L=45.9408" in scaled
    assert "Xres_a r1 vr vss sky130_fd_pr__res_xhigh_po_0p35 L=13.9408" in scaled
    assert "X45 kick_drain st vss vss" in scaled


@pytest.mark.parametrize("legs, message", [
    ((3, 30.0), "holds 2 res_xhigh_po legs"),
    ((1, 30.0), "holds 2 res_xhigh_po legs"),
    ((2, 30.04), "add up to 30 um"),
    ((2, 29.96), "add up to 30 um"),
])
def test_netlist_with_other_legs_than_sizing_fails(legs, message):
    with pytest.raises(resistor_tc.ResistorError, match=message):
        crossings.sensed_netlist(reference(), 1.0, 0.0592, *legs)


def test_netlist_with_an_unread_resistor_line_fails():
    text = reference().replace("L=23.0", "W=0.35")
    with pytest.raises(resistor_tc.ResistorError, match="not understood"):
        crossings.sensed_netlist(text, 1.0, 0.0592, *LEGS)


@pytest.mark.parametrize("total", [30.02, 29.98])
def test_legs_within_the_length_tolerance_pass(total):
    assert "L=45.9408" in crossings.sensed_netlist(reference(), 2.0, 0.0592, 2, total)


def test_netlist_without_the_output_port_fails():
    with pytest.raises(resistor_tc.ResistorError, match="0 ports i0"):
        crossings.sensed_netlist(reference(ports="vdd vss v_max v_min"), 1.0, 0.0592, *LEGS)


@pytest.mark.parametrize("kick", ["", KICK + KICK.replace("XMST", "XMST2"), KICK.replace(" st ", " vn ")],
                         ids=["none", "two", "gate elsewhere"])
def test_netlist_without_one_kick_device_fails(kick):
    with pytest.raises(crossings.StudyError, match="kick devices from vp with the gate on st, expected one"):
        crossings.sensed_netlist(reference(kick=kick), 1.0, 0.0592, *LEGS)


@pytest.mark.parametrize("end, error, message", [
    (".ends other", resistor_tc.ResistorError, "no .ends of its own"),
    (".ends", crossings.StudyError, "no subcircuit walp_reference"),
], ids=["other name", "no name"])
def test_netlist_without_its_subcircuit_end_fails(end, error, message):
    text = reference().replace(".ends walp_reference", end)
    with pytest.raises(error, match=message):
        crossings.sensed_netlist(text, 1.0, 0.0592, *LEGS)


def test_kick_device_after_the_subcircuit_end_fails():
    text = reference(kick="") + KICK
    with pytest.raises(crossings.StudyError, match="no subcircuit walp_reference"):
        crossings.sensed_netlist(text, 1.0, 0.0592, *LEGS)


# the deck's instance

def test_instance_follows_the_port_order():
    sensed = crossings.sensed_netlist(reference(), 1.0, 0.0592, *LEGS)
    assert crossings.instance(sensed) == "Xdut vdd 0 v_max v_min i0 walp_reference"
    reordered = sensed.replace(f"vdd vss v_max v_min {resistor_tc.SENSED_PORT}",
                               f"{resistor_tc.SENSED_PORT} v_min\n+ vss vdd v_max")
    assert crossings.instance(reordered) == "Xdut i0 v_min 0 vdd v_max walp_reference"


@pytest.mark.parametrize("ports, message", [
    ("vdd vss v_max v_min i0", "ports vdd vss v_max v_min i0, expected"),
    (f"vdd vss v_max {resistor_tc.SENSED_PORT}", "expected"),
    (f"vdd vss v_max v_min {resistor_tc.SENSED_PORT} extra", "expected"),
], ids=["not sensed", "one missing", "one more"])
def test_instance_with_other_ports_fails(ports, message):
    with pytest.raises(crossings.StudyError, match=message):
        crossings.instance(reference(ports=ports))


def test_instance_without_the_reference_fails():
    with pytest.raises(crossings.StudyError, match="0 subcircuits walp_reference"):
        crossings.instance(reference().replace("walp_reference", "other"))


# points and the table

def test_corners_are_signoffs():
    limits = tomllib.loads((ROOT / "signoff" / "walp.limits.toml").read_text())
    expected = {corner["name"]: (corner["process"], corner["vdd"], corner["temp"], corner.get("res", "nom"))
                for corner in limits["corner"]}
    points = {name: rest for name, *rest in crossings.POINTS}
    assert set(crossings.CORNERS) == set(expected)
    for name in crossings.CORNERS:
        assert tuple(points[name]) == expected[name]


def test_crossings_put_the_sheet_against_the_devices_and_fast_hot_at_the_low_supply():
    crossed = [point[1:] for point in crossings.POINTS if point[0] not in crossings.CORNERS]
    assert sorted(crossed) == sorted([("ss", 1.71, -40, "low"), ("ss", 1.71, 85, "low"),
                                      ("ff", 1.89, -40, "high"), ("ff", 1.89, 85, "high"),
                                      ("ff", 1.71, 85, "low"), ("ff", 1.71, 85, "high")])
    assert len({point[0] for point in crossings.POINTS}) == 11


def rows(currents):
    """Table rows of the eleven points with the given i_0, A."""
    return [(name, process, supply, temperature, corner, 1.0, currents.get(name, 10e-9), 120e-9, 40e-6, 1e-12)
            for name, process, supply, temperature, corner in crossings.POINTS]


@pytest.mark.parametrize("order", [1, -1])
def test_spread_is_greatest_over_least_in_either_order(order):
    assert crossings.spread([5e-9, 8e-9, 6e-9][::order]) == pytest.approx(1.6)


@pytest.mark.parametrize("values", [[5e-9, 0.0, 6e-9], [5e-9, -6e-9], []], ids=["zero", "negative", "none"])
def test_spread_of_a_current_not_positive_fails(values):
    with pytest.raises(crossings.StudyError, match="not positive"):
        crossings.spread(values)


def test_report_against_tt_and_the_spreads():
    text = crossings.report(rows({"tt": 10e-9, "ss_cold": 12e-9, "ff_hot": 8e-9, "ss_low_hot": 6e-9,
                                  "ff_high_cold": 15e-9}))
    lines = {line.split()[0]: line.split() for line in text.splitlines()[1:-1]}
    assert lines["ss_cold"][6:8] == ["12.00", "1.200"]
    assert lines["ss_low_hot"][6:8] == ["6.00", "0.600"]
    assert text.splitlines()[-1] == "i0 greatest over least: 1.500 over the 5 corners, 2.500 over all 11 points"


def test_report_with_the_extremes_the_other_way():
    text = crossings.report(rows({"tt": 10e-9, "ss_cold": 8e-9, "ff_hot": 12e-9, "ss_low_hot": 15e-9,
                                  "ff_high_cold": 6e-9}))
    assert text.splitlines()[-1] == "i0 greatest over least: 1.500 over the 5 corners, 2.500 over all 11 points"


def test_report_without_a_corner_or_with_a_dead_point_fails():
    with pytest.raises(crossings.StudyError, match="no result at ss_hot"):
        crossings.report([row for row in rows({}) if row[0] != "ss_hot"])
    with pytest.raises(crossings.StudyError, match="not positive"):
        crossings.report(rows({"ff_high_hot": 0.0}))


# one point simulated

def test_probe_reads_the_current_its_sink_takes_at_tt(tmp_path):
    netlist = subprocess.run([sys.executable, "-m", "walp.blocks.reference_netlist", "--output",
                              str(tmp_path / "reference.spice")], cwd=ROOT, capture_output=True, text=True)
    assert netlist.returncode == 0, netlist.stderr
    legs = resistor_tc.expected_legs()
    row = crossings.run_point(crossings.POINTS[0], (tmp_path / "reference.spice").read_text(), legs, KIT,
                              tmp_path)
    columns = crossings.startup.read_table(tmp_path / "tt" / "startup.txt")
    window = [value for time, value in zip(columns["time"], columns["sunk"]) if time >= columns["time"][-1] - 10e-6]
    sunk = sum(window) / len(window)
    assert row[6] == pytest.approx(sunk, rel=0.01)
    assert row[6] > 1e-9
