import shutil
from pathlib import Path

import pytest

from walp import resistor_tc
from walp.blocks import reference_crossings as crossings

KIT = crossings.kit_folder()
CASES = Path(__file__).parent / "cases" / "crossings"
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


def reference(legs=((23.0, "vdd", "r1"), (7.0, "r1", "vr")), kick=KICK):
    lines = [".subckt walp_reference vdd vss v_max v_min i0"]
    lines += [f"XR{number} {top} {bottom} vss sky130_fd_pr__res_xhigh_po_0p35 L={length}"
              for number, (length, top, bottom) in enumerate(legs, 1)]
    return "\n".join(lines) + "\n" + kick + ".ends walp_reference\n"


def test_netlist_legs_are_lengthened_and_sensed():
    scaled = crossings.sensed_netlist(reference(), 2.0, 0.0592, *LEGS)
    assert "XR1 resistor_tc_top r1 vss sky130_fd_pr__res_xhigh_po_0p35 L=45.9408" in scaled
    assert "XR2 r1 vr vss sky130_fd_pr__res_xhigh_po_0p35 L=13.9408" in scaled
    assert f"{resistor_tc.SENSE_SOURCE} vdd {resistor_tc.SENSE_TOP} 0" in scaled
    assert "XMST kick_drain st " in scaled and "Vkick vp kick_drain 0" in scaled
    assert scaled.index("Vkick") < scaled.index(".ends walp_reference")


def test_renumbered_legs_and_kick_device_are_still_found():
    text = reference().replace("XR1 ", "X17 ").replace("XR2 ", "Xres_a ").replace("XMST ", "X45 ")
    scaled = crossings.sensed_netlist(text, 2.0, 0.0592, *LEGS)
    assert "X17 resistor_tc_top r1 vss sky130_fd_pr__res_xhigh_po_0p35 L=45.9408" in scaled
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


def test_legs_within_the_length_tolerance_pass():
    assert "L=45.9408" in crossings.sensed_netlist(reference(), 2.0, 0.0592, 2, 30.02)


@pytest.mark.parametrize("kick", ["", KICK + KICK.replace("XMST", "XMST2"), KICK.replace(" st ", " vn ")],
                         ids=["none", "two", "gate elsewhere"])
def test_netlist_without_one_kick_device_fails(kick):
    with pytest.raises(crossings.StudyError, match="kick devices from vp with the gate on st, expected one"):
        crossings.sensed_netlist(reference(kick=kick), 1.0, 0.0592, *LEGS)


@pytest.mark.parametrize("end", [".ends other", ".ends"], ids=["other name", "no name"])
def test_netlist_without_its_subcircuit_end_fails(end):
    text = reference().replace(".ends walp_reference", end)
    with pytest.raises(crossings.StudyError, match="no subcircuit walp_reference"):
        crossings.sensed_netlist(text, 1.0, 0.0592, *LEGS)


def test_kick_device_after_the_subcircuit_end_fails():
    text = reference(kick="") + KICK
    with pytest.raises(crossings.StudyError, match="no subcircuit walp_reference"):
        crossings.sensed_netlist(text, 1.0, 0.0592, *LEGS)
