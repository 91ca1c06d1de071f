import shutil
from pathlib import Path

import pytest

from walp.blocks import reference_crossings as crossings

KIT = crossings.kit_folder()
CASES = Path(__file__).parent / "cases" / "crossings"


def test_resistor_scale_against_hand_value():
    # tc1 = -1.47e-3 - 5e-7 * 2000 at the nominal sheet, tc2 = 2.7e-6, tnom = 25
    for temperature in (85, -40):
        delta = temperature - 25
        hand = 1 + (-1.47e-3 - 5e-7 * 2000) * delta + 2.7e-6 * delta**2
        assert crossings.resistor_scale("nom", temperature, KIT) == pytest.approx(hand, rel=1e-9)


def test_resistor_corners_scale_the_sheet_both_ways():
    high = crossings.resistor_scale("high", 25, KIT)
    low = crossings.resistor_scale("low", 25, KIT)
    assert high == pytest.approx(2300 / 2000)
    assert low == pytest.approx(1700 / 2000)


def test_hot_lowers_and_cold_raises_the_resistance():
    assert crossings.resistor_scale("nom", 85, KIT) < 1 < crossings.resistor_scale("nom", -40, KIT)


def test_netlist_legs_are_lengthened_and_sensed():
    text = (
        ".subckt walp_reference vdd vss v_max v_min i0\n"
        "XR1 vdd r1 vss sky130_fd_pr__res_xhigh_po_0p35 L=10\n"
        "XR2 r1 vr vss sky130_fd_pr__res_xhigh_po_0p35 L=20\n"
        "XMST vp st vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1\n"
        ".ends walp_reference\n"
    )
    scaled = crossings.scaled_netlist(text, 2.0, 0.0592)
    assert "XR1 string_top r1 vss sky130_fd_pr__res_xhigh_po_0p35 L=19.9408" in scaled
    assert "XR2 r1 vr vss sky130_fd_pr__res_xhigh_po_0p35 L=39.9408" in scaled
    assert "Vstring vdd string_top 0" in scaled and "Vkick vp kick_drain 0" in scaled


def test_netlist_with_an_unread_resistor_line_fails():
    text = "XR1 vdd r1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10 mult=2\nXMST vp st vss vss nfet\n"
    with pytest.raises(crossings.StudyError, match="not understood"):
        crossings.scaled_netlist(text, 1.0, 0.0592)


def test_netlist_without_a_kick_device_fails():
    text = "XR1 vdd r1 vss sky130_fd_pr__res_xhigh_po_0p35 L=10\n.ends walp_reference\n"
    with pytest.raises(crossings.StudyError, match="no kick device"):
        crossings.scaled_netlist(text, 1.0, 0.0592)


def test_garbled_kit_model_fails(tmp_path):
    folder = tmp_path / "combined"
    (folder / "continuous").mkdir(parents=True)
    for name in ("parameters_res_nom.spice", "parameters_res_high.spice", "parameters_res_low.spice"):
        shutil.copy(KIT / "continuous" / name, folder / "continuous" / name)
    shutil.copy(CASES / "models_resistors_garbled.spice", folder / "continuous" / "models_resistors.spice")
    with pytest.raises(crossings.StudyError, match="not in the form"):
        crossings.resistor_scale("nom", 85, folder)


def test_missing_sheet_resistance_fails(tmp_path):
    folder = tmp_path / "combined"
    (folder / "continuous").mkdir(parents=True)
    (folder / "continuous" / "parameters_res_high.spice").write_text(".param nothing = 1\n")
    with pytest.raises(crossings.StudyError, match="no sheet resistance"):
        crossings.sheet_resistance("high", folder)
