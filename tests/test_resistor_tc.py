import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from walp import resistor_tc, waveforms

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "resistor_tc"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
MODELS = KIT / "continuous" / "models_resistors.spice"
SIZING = json.loads((ROOT / "walp" / "sizing.json").read_text())


def header(resistor="high", temperature=-40, corner_factor=1):
    lines = [f".param corner_factor={corner_factor}",
             f".include {KIT / 'continuous' / f'parameters_res_{resistor}.spice'}",
             f".include {MODELS}",
             f".temp {temperature}"]
    return "\n".join(lines) + "\n"


def legs(*lines, name="walp_reference", ports="vdd vss v_max v_min i0"):
    return "\n".join([f".subckt {name} {ports}", *lines, f".ends {name}"]) + "\n"


# both strings from vdd, and the output device into i0
STRINGS = ("XR1 vdd r1 vss sky130_fd_pr__res_xhigh_po_0p35 L=10",
           "XR2 r1 vr vss sky130_fd_pr__res_xhigh_po_0p35 L=20",
           "XRC1 vdd rc1 vss sky130_fd_pr__res_xhigh_po_0p35 L=4",
           "XRC2 rc1 c vss sky130_fd_pr__res_xhigh_po_0p35 L=6")
OUTPUT = "XMPI i0 po vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=6"
REFERENCE = legs(*STRINGS, OUTPUT)
SENSE = f"{resistor_tc.SENSE_SOURCE} i0 {resistor_tc.SENSED_PORT} 0"


def lengths(text):
    return [float(match) for match in re.findall(r"res_xhigh_po_0p35 [lL]=([0-9.e+-]+)", text)]


# kit formula by hand: tc1 = -1.47e-3 - 5e-7 sheet, tc2 = 2.7e-6, tnom = 25

def by_hand(sheet, temperature):
    delta = temperature - 25
    return 1 + (-1.47e-3 - 5e-7 * sheet) * delta + 2.7e-6 * delta**2


def test_body_model_is_the_kits():
    model = resistor_tc.body_model(MODELS.read_text())
    assert model == {"offset_um": 0.0592, "tc1_fixed": -1.47e-3, "tc1_per_sheet": -5e-7, "tc2": 2.7e-6, "tnom": 25.0}


def test_temperature_term_at_the_two_new_corners():
    model = resistor_tc.body_model(MODELS.read_text())
    cold = resistor_tc.temperature_term(model, 2300, -40)
    hot = resistor_tc.temperature_term(model, 1700, 85)
    assert cold == pytest.approx(by_hand(2300, -40), rel=1e-9) == pytest.approx(1.1817, abs=1e-4)
    assert hot == pytest.approx(by_hand(1700, 85), rel=1e-9) == pytest.approx(0.8705, abs=1e-4)
    # with the sheet, which the corner's header already carries
    assert 2300 / 2000 * cold == pytest.approx(1.36, abs=0.005)
    assert 1700 / 2000 * hot == pytest.approx(0.74, abs=0.005)


def test_header_scale_reads_the_corner_sheet():
    scale, _ = resistor_tc.header_scale(header("high", -40), -40)
    assert scale == pytest.approx(by_hand(2300, -40))
    scale, _ = resistor_tc.header_scale(header("low", 85), 85)
    assert scale == pytest.approx(by_hand(1700, 85))
    assert resistor_tc.sheet_resistance(header("nom")) == 2000


def test_model_file_without_coefficients_fails():
    with pytest.raises(resistor_tc.ResistorError, match="no tc1, tc2 and tnom"):
        resistor_tc.body_model(re.sub(r"^\.model resbody .*$", "", MODELS.read_text(), flags=re.MULTILINE))
    with pytest.raises(resistor_tc.ResistorError, match="no subcircuit"):
        resistor_tc.body_model("* empty\n")


def test_header_without_sheet_or_models_fails(tmp_path):
    without_sheet = "\n".join(line for line in header().splitlines() if "parameters_res" not in line)
    with pytest.raises(resistor_tc.ResistorError, match="parameters_res"):
        resistor_tc.header_scale(without_sheet, -40)
    without_factor = "\n".join(line for line in header().splitlines() if "corner_factor" not in line)
    with pytest.raises(resistor_tc.ResistorError, match="corner_factor"):
        resistor_tc.sheet_resistance(without_factor)
    missing = header().replace(str(MODELS), str(tmp_path / "models_resistors.spice"))
    with pytest.raises(resistor_tc.ResistorError, match="models_resistors.spice"):
        resistor_tc.header_scale(missing, -40)


@pytest.mark.parametrize("text", ["cold", "", "nan", "inf", "-300", None])
def test_unreadable_temperature_fails(text):
    with pytest.raises(resistor_tc.ResistorError, match="temperature"):
        resistor_tc.parse_temperature(text)


def test_temperature_reads_a_number():
    assert resistor_tc.parse_temperature("-40") == -40
    assert resistor_tc.parse_temperature("85.0") == 85


# netlist edit

def test_every_body_of_both_strings_is_lengthened_and_the_heads_stay():
    text = resistor_tc.scaled_netlist(REFERENCE, 1.2, 0.0592, count=4, total_length=40)
    assert lengths(text) == pytest.approx([0.0592 + (length - 0.0592) * 1.2 for length in (10, 20, 4, 6)], rel=1e-5)
    assert "XR1 vdd r1 vss " in text and "XRC1 vdd rc1 vss " in text


def test_output_is_sensed_at_the_reference_port():
    text = legs("XM1 a b c d sky130_fd_pr__nfet_01v8_lvt W=3 L=1.5", name="other", ports="a i0") + REFERENCE
    lines = resistor_tc.scaled_netlist(text, 1.0, 0.0592).splitlines()
    assert lines[0] == f".global {resistor_tc.PROBE}"
    assert lines[1] == ".subckt other a i0"
    assert f".subckt walp_reference vdd vss v_max v_min {resistor_tc.SENSED_PORT}" in lines
    ends = lines.index(".ends walp_reference")
    assert lines[ends - 2] == SENSE
    assert lines[ends - 1] == f"Hresistor_tc_probe {resistor_tc.PROBE} 0 {resistor_tc.SENSE_SOURCE} 1e9"
    assert OUTPUT in lines
    assert sum(resistor_tc.SENSE_SOURCE in line for line in lines) == 2


def test_extracted_form_with_its_own_port_order_and_continuations():
    text = (".subckt walp_reference i0 v_min vss\n+ vdd v_max\n"
            "X113 net_88_28_42_03 vdd__2 vss sky130_fd_pr__res_xhigh_po_0p35 l=23.51\n"
            "X4 net_95_28_42_03 net_94\n+ vss sky130_fd_pr__res_xhigh_po_0p35 l=23.51\n"
            "X7 i0 po vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=6\n.ends\n")
    scaled = resistor_tc.scaled_netlist(text, 1.5, 0.0592, count=2, total_length=47.02)
    assert lengths(scaled) == pytest.approx([0.0592 + 23.4508 * 1.5] * 2, rel=1e-5)
    lines = scaled.splitlines()
    assert lines[1] == f".subckt walp_reference {resistor_tc.SENSED_PORT} v_min vss vdd v_max"
    assert lines[-3:] == [SENSE, f"Hresistor_tc_probe {resistor_tc.PROBE} 0 {resistor_tc.SENSE_SOURCE} 1e9", ".ends"]


def test_upper_case_names_are_found():
    text = REFERENCE.replace("walp_reference", "WALP_REFERENCE").replace(".subckt", ".SUBCKT").replace(" i0", " I0")
    scaled = resistor_tc.scaled_netlist(text, 1.0, 0.0592)
    assert f".SUBCKT WALP_REFERENCE vdd vss v_max v_min {resistor_tc.SENSED_PORT}" in scaled
    assert f"{resistor_tc.SENSE_SOURCE} I0 {resistor_tc.SENSED_PORT} 0" in scaled


@pytest.mark.parametrize("text, message", [
    (legs(*STRINGS, OUTPUT, name="walp_follower"), "0 subcircuits walp_reference"),
    (REFERENCE + REFERENCE, "2 subcircuits walp_reference"),
    (legs(*STRINGS, ports="vdd vss v_max v_min out"), "0 ports i0"),
    (legs(*STRINGS, ports="vdd vss i0 v_min i0"), "2 ports i0"),
    (REFERENCE.replace(".ends walp_reference", ".ends other"), "no .ends of its own"),
    (REFERENCE.replace(".ends walp_reference\n", ""), "no .ends of its own"),
    (REFERENCE.replace(".ends walp_reference", ".subckt other a\n.ends other"), "no .ends of its own"),
], ids=["no reference", "two references", "no i0", "two i0", "other end", "no end", "next subcircuit first"])
def test_netlist_without_one_reference_output_fails(text, message):
    with pytest.raises(resistor_tc.ResistorError, match=message):
        resistor_tc.scaled_netlist(text, 1.0, 0.0592)
    # without the sense the same netlist scales
    assert lengths(resistor_tc.scaled_netlist(text, 1.0, 0.0592, sense=False))


def test_netlist_without_resistor_fails():
    with pytest.raises(resistor_tc.ResistorError, match="no res_xhigh_po"):
        resistor_tc.scaled_netlist(legs("XM1 a b c d sky130_fd_pr__nfet_01v8_lvt W=3 L=1.5"), 1.0, 0.0592)


@pytest.mark.parametrize("count", [3, 5])
def test_count_one_off_sizing_fails(count):
    with pytest.raises(resistor_tc.ResistorError, match=f"4 res_xhigh_po legs, sizing.json {count}"):
        resistor_tc.scaled_netlist(REFERENCE, 1.0, 0.0592, count=count, total_length=40)


@pytest.mark.parametrize("total, fails", [(40 * (1 + 1.1e-3), True), (40 * (1 - 1.1e-3), True),
                                          (40 * (1 + 0.9e-3), False), (40 * (1 - 0.9e-3), False)])
def test_total_length_just_past_the_tolerance_fails(total, fails):
    if fails:
        with pytest.raises(resistor_tc.ResistorError, match="add up to 40 um"):
            resistor_tc.scaled_netlist(REFERENCE, 1.0, 0.0592, count=4, total_length=total)
    else:
        resistor_tc.scaled_netlist(REFERENCE, 1.0, 0.0592, count=4, total_length=total)


@pytest.mark.parametrize("line", ["XR1 vdd r1 vss sky130_fd_pr__res_xhigh_po_0p35 L=ten",
                                  "XR1 vdd r1 vss sky130_fd_pr__res_xhigh_po_0p35 W=0.35",
                                  "XR1 vdd r1 sky130_fd_pr__res_xhigh_po_0p35 L=10"])
def test_garbled_resistor_line_fails(line):
    with pytest.raises(resistor_tc.ResistorError, match="resistor l"):
        resistor_tc.scaled_netlist(legs(line, OUTPUT), 1.0, 0.0592)


def test_sizing_gives_both_strings():
    count, total = resistor_tc.expected_legs(CASES / "two_strings.json")
    assert count == 28 + 110
    assert total == pytest.approx(28 * 24.5 + 110 * 23.51)


def sizing_with(tmp_path, edit):
    data = json.loads((CASES / "two_strings.json").read_text())
    edit(data["reference"])
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda reference: reference.pop("ctat"), "no reference.ctat.legs"),
    (lambda reference: reference["ctat"].pop("leg_length_um"), "no reference.ctat.leg_length_um"),
    (lambda reference: reference.update(legs="28"), "reference.legs = '28' is not a whole count"),
    (lambda reference: reference.update(legs=0), "reference.legs = 0 is not a whole count"),
    (lambda reference: reference["ctat"].update(legs=True), "reference.ctat.legs = True is not a whole count"),
    (lambda reference: reference["ctat"].update(leg_length_um=-23.51), "leg_length_um = -23.51 is not a positive"),
    (lambda reference: reference.update(leg_length_um=None), "leg_length_um = None is not a positive"),
], ids=["no ctat", "no ctat length", "text count", "zero count", "true count", "negative length", "no length"])
def test_sizing_without_both_strings_fails(tmp_path, edit, message):
    with pytest.raises((resistor_tc.ResistorError, resistor_tc.sizing_file.SizingFileError), match=message):
        resistor_tc.expected_legs(sizing_with(tmp_path, edit))


def test_garbled_sizing_fails(tmp_path):
    (tmp_path / "sizing.json").write_text('{"reference": {"legs": 28,')
    with pytest.raises(resistor_tc.sizing_file.SizingFileError):
        resistor_tc.expected_legs(tmp_path / "sizing.json")
    with pytest.raises(resistor_tc.sizing_file.SizingFileError):
        resistor_tc.expected_legs(tmp_path / "missing.json")


def test_bench_deck_refuses_its_own_models(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include models.spice\n.control\n.endc\n.end\n")
    with pytest.raises(resistor_tc.ResistorError, match="loads its own files"):
        resistor_tc.bench_deck(deck, "header.spice", "netlist.spice")
    deck.write_text("Vdd vdd 0 1\n.control\n.endc\n.end\n")
    with pytest.raises(resistor_tc.ResistorError, match="no title"):
        resistor_tc.bench_deck(deck, "header.spice", "netlist.spice")


def test_run_holds_ngspice_to_one_thread(tmp_path):
    deck = "* threads\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho threads = $num_threads\n.endc\n.end\n"
    printed = resistor_tc.run(deck, tmp_path)
    assert "threads = 1" in printed


def test_command_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "walp.resistor_tc"], cwd=ROOT, capture_output=True, text=True,
                            env=environment)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER" in result.stderr


def test_command_with_unreadable_temperature_fails(tmp_path):
    (tmp_path / "header.spice").write_text(header())
    (tmp_path / "cells.spice").write_text(REFERENCE)
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_TEMP="cold", SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "walp.resistor_tc"], cwd=ROOT, capture_output=True, text=True,
                            env=environment)
    assert result.returncode == 1
    assert "temperature 'cold'" in result.stderr


# in signoff's own model set

def signoff_run(config, bench, *arguments):
    """The values signoff sim prints for each corner and point, and the folder it ran in."""
    result = subprocess.run(["signoff", "sim", config, bench, *arguments], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(rf"^{bench} (\S+)(?: (\S+))?: (.*)$", result.stdout, re.MULTILINE)
    folder = re.search(r"runs in (\S+)$", result.stdout, re.MULTILINE)
    assert found and folder, result.stdout
    values = {(corner, at): dict(pair.split("=") for pair in values.split(", ")) for corner, at, values in found}
    return values, ROOT / folder.group(1)


def signoff_sim(config, bench, *arguments):
    return signoff_run(config, bench, *arguments)[0]


def test_signoff_models_give_the_body_no_temperature_coefficient():
    # the finding behind the stand-in: if ngspice begins to apply tc1 here, resistor_tc counts it twice
    values = signoff_sim("tests/cases/resistor_tc/one_resistor.toml", "one_resistor", "--corner", "tt",
                         "--at", "temp=-40,27,85")
    readings = [float(value["resistance_kohm"]) for value in values.values()]
    assert len(readings) == 3
    assert max(readings) / min(readings) < 1.001


def test_one_scaled_leg_against_the_kit_formula():
    plain = float(signoff_sim("tests/cases/resistor_tc/one_resistor.toml", "one_resistor",
                              "--corner", "tt")[("tt", "")]["resistance_kohm"])
    for corner, sheet, temperature, about in (("ss_cold", 2300, -40, 1.36), ("ff_hot", 1700, 85, 0.74)):
        scaled = float(signoff_sim("tests/cases/resistor_tc/one_resistor.toml", "one_resistor_scaled",
                                   "--corner", corner)[(corner, "")]["resistance_kohm"])
        expected = sheet / 2000 * by_hand(sheet, temperature)
        assert scaled / plain == pytest.approx(expected, rel=0.01), corner
        assert expected == pytest.approx(about, abs=0.005)


def string_lengths(scale, offset):
    strings = [SIZING["reference"], SIZING["reference"]["ctat"]]
    return sorted(offset + (string["leg_length_um"] - offset) * scale for string in strings
                  for _ in range(string["legs"]))


def test_scaling_and_sense_hold_on_the_reference_extraction():
    build("walp.blocks.reference_netlist", "walp.blocks.reference_layout")
    result = subprocess.run(["signoff", "extract", "signoff/walp.toml", "walp_reference"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    extracted = (ROOT / "build" / "extracted" / "walp_reference.spice").read_text()
    count, total = resistor_tc.expected_legs()
    model = resistor_tc.body_model(MODELS.read_text())
    scaled = resistor_tc.scaled_netlist(extracted, 1.25, model["offset_um"], count, total)
    assert sorted(lengths(scaled)) == pytest.approx(string_lengths(1.25, model["offset_um"]), rel=1e-5)
    head = next(line for line in scaled.splitlines() if line.lower().startswith(".subckt walp_reference"))
    assert resistor_tc.SENSED_PORT in head.split() and "i0" not in head.lower().split()
    assert scaled.count(f"{resistor_tc.SENSE_SOURCE} i0 {resistor_tc.SENSED_PORT} 0") == 1
    for legs in (count - 1, count + 1):
        with pytest.raises(resistor_tc.ResistorError, match="sizing.json"):
            resistor_tc.scaled_netlist(extracted, 1.25, model["offset_um"], legs, total)


def build(*modules):
    for module in modules:
        result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr


def test_stand_in_at_tt_agrees_with_the_plain_benches(tmp_path):
    # at 27 C the term is 0.995, so the stand-in must read as signoff's own idle and sine benches do
    build("walp.blocks.reference_netlist", "walp.blocks.follower_netlist", "walp.benches")
    # the nominal runs alone: idle also runs mismatch samples at tt, all at once
    runs = {"resistor_tc": ("--corner", "tt"), "idle": ("--corner", "tt", "--samples", "0"),
            "sine": ("--corner", "tt", "--samples", "0")}
    # side by side, each in its own folder
    with ThreadPoolExecutor(len(runs)) as pool:
        started = {bench: pool.submit(signoff_run, "signoff/walp.toml", bench, *arguments,
                                      "--out", str(tmp_path / bench))
                   for bench, arguments in runs.items()}
        found = {bench: future.result() for bench, future in started.items()}
    values, folder = found["resistor_tc"]
    stand_in = values[("tt", "")]
    idle, sine = found["idle"][0][("tt", "")], found["sine"][0][("tt", "")]
    assert float(stand_in["temperature_scale"]) == pytest.approx(by_hand(2000, 27), rel=1e-4)
    assert float(stand_in["idle_supply_ua"]) == pytest.approx(float(idle["supply_ua"]), rel=0.02)
    assert float(stand_in["sine_error_mv"]) == pytest.approx(float(sine["error_mv"]), abs=1.0)

    # the probe against MPI's own drain current in the idle bench without the sense, to catch a lost
    # factor or sign of the probe and a sense that moves the reference
    run = folder / "resistor_tc" / "tt"
    device = "@m.xdut.xreference.xmpi.msky130_fd_pr__pfet_01v8_lvt[id]"
    plain = run / "scaled_saved.spice"
    plain.write_text((run / "scaled.spice").read_text() + f".save all {device}\n")
    deck = resistor_tc.bench_deck(resistor_tc.IDLE_DECK, run / "header.spice", plain, [f"wrdata device.txt {device}"])
    resistor_tc.run(deck, run / "device")
    table = waveforms.load(run / "device" / "device.txt", ("time", device))
    end = table["time"][-1]
    drain = waveforms.window_mean(table["time"], table[device], end - 20e-6, end)
    assert float(stand_in["reference_na"]) == pytest.approx(drain * 1e9, rel=0.01)
    # and against the hand sizing's i_0, loosely, for a factor of 2
    assert float(stand_in["reference_na"]) == pytest.approx(SIZING["currents"]["i_0"] * 1e9, rel=0.2)


def test_plain_form_has_no_sense_and_the_same_lengths():
    sensed = resistor_tc.scaled_netlist(REFERENCE, 1.2, 0.0592, count=4, total_length=40)
    plain = resistor_tc.scaled_netlist(REFERENCE, 1.2, 0.0592, count=4, total_length=40, sense=False)
    assert lengths(plain) == lengths(sensed)
    assert resistor_tc.PROBE not in plain and resistor_tc.SENSE_SOURCE not in plain
    assert plain.splitlines()[:2] == [".subckt walp_reference vdd vss v_max v_min i0",
                                      "XR1 vdd r1 vss sky130_fd_pr__res_xhigh_po_0p35 L=11.9882"]
