import json
from pathlib import Path

import numpy as np
import pytest

from walp.blocks import follower_study as study

ROOT = Path(__file__).resolve().parents[1]
SIZING = json.loads((ROOT / "walp" / "sizing.json").read_text())
EDGE = study.FIRST_EDGE


def record(switch_on=(), error=None, end=EDGE + 150e-6, step=10e-9):
    time = np.arange(0, end, step)
    switch = np.zeros_like(time)
    for start, stop in switch_on:
        switch[(time >= start) & (time < stop)] = 1.8
    source = np.full_like(time, 0.9)
    output = source - (error(time) if error else 0.0)
    return {"time": time, "v(xdut.sw)": switch, "v(vdd)": np.full_like(time, 1.8), "v(in)": source,
            "v(out)": output, "supply": np.full_like(time, 1e-6)}


def test_turn_ons_counted_only_after_each_edge_has_settled():
    # one turn-on right after the first edge, two at rest after the second
    columns = record([(EDGE + 1e-6, EDGE + 3e-6), (EDGE + 80e-6, EDGE + 81e-6), (EDGE + 90e-6, EDGE + 91e-6)])
    count, current = study.rest(columns)
    assert count == 2
    assert current == pytest.approx(1e-6)


def test_trip_reads_the_error_at_the_first_turn_on():
    # error rising 0.1 mV/us from the first edge; the switch turns on 180 us later
    columns = record([(EDGE + 180e-6, EDGE + 181e-6)], error=lambda t: np.maximum(t - EDGE, 0) * 100, end=EDGE + 200e-6)
    assert study.trip(columns) == pytest.approx(18e-3, rel=1e-3)


def test_trip_without_turn_on_fails():
    with pytest.raises(study.StudyError, match="never turns on"):
        study.trip(record())


def test_sense_delay_from_the_last_crossing():
    # error a triangle of 10 us period peaking at 30 mV; the switch turns on 0.5 us after each rise
    # through 20 mV, which falls at 2/3 of the rising half
    period = 10e-6

    def error(time):
        phase = (time % period) / period
        return 30e-3 * np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)

    crossings = [EDGE + n * period + period / 3 for n in range(25)]
    columns = record([(t + 0.5e-6, t + 1e-6) for t in crossings], error=error, end=EDGE + 250e-6)
    assert study.sense_delays(columns, 20e-3) == pytest.approx(0.5e-6, abs=2e-8)


def test_sense_delay_without_crossing_fails():
    with pytest.raises(study.StudyError, match="no turn-on"):
        study.sense_delays(record(), 20e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_tolerance_is_the_smallest_switching_offset_in_either_order(order):
    offsets = [4e-9, 8e-9, 12e-9, -6e-9, -16e-9][::order]
    switching = {8e-9: 3, 12e-9: 5, -16e-9: 1}
    results = {("rest", "design", "tt", "1p", offset): (switching.get(offset, 0), 1e-6) for offset in offsets}
    assert study.tolerance(results, "design", "tt", "1p", 1) == pytest.approx(8e-9)
    assert study.tolerance(results, "design", "tt", "1p", -1) == pytest.approx(16e-9)
    assert study.tolerance(results, "design", "tt", "10p", 1) is None
    assert study.tolerance(results, "rectifier_gain_4", "tt", "1p", 1) is None


def test_variants_change_what_they_name():
    design = study.variant_netlist(SIZING, "design")
    assert "XMD1N g1 swb g1_ramp" in design and "Ioffset" not in design
    assert "XMD1N g1 swb vss" in study.variant_netlist(SIZING, "no_turn_off_ramp")
    assert "XME1S swd1p pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1.5\n" in study.variant_netlist(SIZING, "long_delay")
    assert "Ioffset vdd r 4e-09" in study.variant_netlist(SIZING, "design", 4e-9)
    forced = study.forced_on(design)
    assert "Vforce sw vss {vdd}" in forced and "XMI1N sw_open " in forced


def test_variant_with_a_missing_line_fails(monkeypatch):
    monkeypatch.setitem(study.VARIANTS, "broken", ((), (("XNOSUCH a b", "XNOSUCH c d"),)))
    with pytest.raises(study.StudyError, match="no line"):
        study.variant_netlist(SIZING, "broken")


def test_header_names_a_missing_kit(tmp_path):
    with pytest.raises(study.StudyError, match="kit files missing"):
        study.header("tt", tmp_path)


def switch_and_copy(copy_on, copy_off):
    """swb low from 10 us to 20 us after the edge, and swbd low from copy_on to copy_off; None never rises."""
    columns = record([(EDGE + 10e-6, EDGE + 20e-6)])
    time = columns["time"]
    columns["v(xdut.swb)"] = np.where((time >= EDGE + 10e-6) & (time < EDGE + 20e-6), 0.0, 1.8)
    stop = np.inf if copy_off is None else EDGE + copy_off
    columns["v(xdut.swbd)"] = np.where((time >= EDGE + copy_on) & (time < stop), 0.0, 1.8)
    return columns


@pytest.mark.parametrize("copy_on, copy_off, on, off", [
    (10.4e-6, 20.6e-6, 0.4e-6, 0.6e-6),
    (10.7e-6, 20.2e-6, 0.7e-6, 0.2e-6),
], ids=["longer at turn-off", "longer at turn-on"])
def test_copy_delay_on_each_edge(copy_on, copy_off, on, off):
    # swbd falling is the copy turning on, swbd rising its turn-off
    delays = study.copy_delays(switch_and_copy(copy_on, copy_off))
    assert delays["on"] == pytest.approx(on, abs=2e-8)
    assert delays["off"] == pytest.approx(off, abs=2e-8)


def test_copy_never_turning_off_fails():
    with pytest.raises(study.StudyError, match="turn-off"):
        study.copy_delays(switch_and_copy(10.4e-6, None))


def test_startup_deck_is_the_bench_with_an_exit():
    deck = study.startup_deck(SIZING)
    assert "Xdut in out out vdd 0 walp_follower" in deck
    assert "wrdata table.txt" in deck and "startup.txt" not in deck
    assert deck.index("quit") < deck.index(".endc")
    assert not deck.startswith("* startup")


def test_copy_delay_without_a_follower_fails():
    columns = record()
    columns["v(xdut.swb)"] = np.where(columns["time"] > EDGE, 0.0, 1.8)
    columns["v(xdut.swbd)"] = np.full_like(columns["time"], 1.8)
    with pytest.raises(study.StudyError, match="never follows"):
        study.copy_delays(columns)


def hand_term(sheet, temperature):
    # the kit's tc1 = -1.47e-3 - 5e-7 * sheet, tc2 = 2.7e-6, tnom = 25
    delta = temperature - 25
    return 1 + (-1.47e-3 - 5e-7 * sheet) * delta + 2.7e-6 * delta**2


def test_slow_and_cold_crossing_scales_by_the_temperature_term_alone():
    # the header loads the high sheet already, so about 1.18, not 1.36
    scale, model = study.crossing_scale("ss_cold", study.kit_folder())
    assert scale == pytest.approx(hand_term(2300, -40), rel=1e-9)
    assert scale == pytest.approx(1.182, abs=1e-3)
    assert model["offset_um"] == pytest.approx(0.0592)


@pytest.mark.parametrize("point, sheet, temperature", [
    ("tt", 2000, 27), ("ff_hot", 1700, 85), ("ff_high_cold", 2300, -40), ("ss_low_hot", 1700, 85),
    ("ff_hot_1v71", 1700, 85), ("ff_high_hot_1v71", 2300, 85),
])
def test_crossing_scale_at_the_header_sheet(point, sheet, temperature):
    assert study.crossing_scale(point, study.kit_folder())[0] == pytest.approx(hand_term(sheet, temperature), rel=1e-9)


def test_fast_hot_low_supply_crossing_loads_the_high_passives_at_1v71():
    text = study.header("ff_high_hot_1v71", study.kit_folder())
    assert "\n.param vdd=1.71\n" in text + "\n" and "\n.temp 85\n" in text
    assert "parameters_fet_ff.spice" in text and "parameters_cap_high.spice" in text
    assert "rescap/res_high__cap_high.spice" in text and "parameters_res_high.spice" in text


def test_header_sets_the_corner_factor_on_its_own_line():
    assert "\n.param corner_factor=1\n" in study.header("ss_cold", study.kit_folder())


def test_crossing_scales_both_strings_of_the_reference_only():
    plain = study.variant_netlist(SIZING, "design")
    scale, model = study.crossing_scale("ss_cold", study.kit_folder())
    scaled = study.variant_netlist(SIZING, "design", scale=scale, model=model)
    assert "Vresistor_tc_sense" not in scaled and "Vresistor_tc_sense" not in plain
    assert "resistor_tc_probe" not in scaled
    assert scaled.count("res_xhigh_po_0p35") == plain.count("res_xhigh_po_0p35")
    assert scaled.split(".subckt walp_follower")[1] == plain.split(".subckt walp_follower")[1]
    for string in (SIZING["reference"], SIZING["reference"]["ctat"]):
        length = f"l={0.0592 + (string['leg_length_um'] - 0.0592) * scale:.6g}"
        assert scaled.lower().count(length) >= string["legs"]
    core, ctat = SIZING["reference"]["legs"], SIZING["reference"]["ctat"]["legs"]
    lengthened = [line for line in scaled.splitlines() if "res_xhigh_po_0p35" in line and line.split()[1] == "vdd"]
    assert [line.split()[0] for line in lengthened] == ["XR1", "XRC1"]
    assert scaled.count("\nXR") == core + ctat


@pytest.mark.parametrize("string", [("reference",), ("reference", "ctat")], ids=["core", "gate-source"])
@pytest.mark.parametrize("legs", [-1, 1], ids=["one fewer", "one more"])
def test_crossing_with_other_legs_than_sizing_fails(string, legs, monkeypatch):
    # sizing.json counts one leg more or fewer than the reference's netlist, written from the original
    reference = study.reference_netlist.netlist(SIZING)
    monkeypatch.setattr(study.reference_netlist, "netlist", lambda data: reference)
    data = json.loads(json.dumps(SIZING))
    target = data
    for key in string:
        target = target[key]
    target["legs"] += legs
    with pytest.raises(study.resistor_tc.ResistorError, match="res_xhigh_po legs"):
        study.variant_netlist(data, "design", scale=1.0, model={"offset_um": 0.0592})


def test_crossing_without_the_gate_source_length_in_sizing_fails(monkeypatch):
    reference = study.reference_netlist.netlist(SIZING)
    monkeypatch.setattr(study.reference_netlist, "netlist", lambda data: reference)
    data = json.loads(json.dumps(SIZING))
    del data["reference"]["ctat"]["leg_length_um"]
    with pytest.raises(study.sizing_file.SizingFileError, match="reference.ctat.leg_length_um"):
        study.variant_netlist(data, "design", scale=1.0, model={"offset_um": 0.0592})


def test_every_case_once():
    found = study.cases(list(study.VARIANTS), study.OFFSETS)
    assert len(found) == len(set(found))
    for variant in study.TOLERANCE_VARIANTS:
        for corner in study.CORNERS:
            swept = {case[4] for case in found if case[:4] == ("rest", variant, corner, "1p")}
            assert swept == set(study.OFFSETS) | {0.0}


def test_crossing_cases_are_those_of_the_whole_study():
    whole = study.cases(list(study.VARIANTS), study.OFFSETS)
    assert study.crossing_cases() == [case for case in whole if case[0].startswith("cross_")]
    assert {case[2] for case in study.crossing_cases()} == set(study.CROSSINGS)


def test_crossing_table_gives_the_applied_scale_and_the_resistance_against_nominal(capsys):
    results = {}
    for kind, name, point, load, offset in study.crossing_cases():
        value = {"cross_level": (0.0, 1.2346e-6), "cross_sine": (39.987, None), "cross_startup": (40e-6, 190e-6)}
        results[(kind, name, point, load, offset)] = value[kind]
    study.print_crossings(results)
    rows = {line.split()[0]: line.split()[1:] for line in capsys.readouterr().out.splitlines()[1:]}
    assert rows["ss_cold"] == ["1.235", "39.99", "40.0", "190.0", "1.182", "1.359"]
    assert rows["ff_hot"][4:] == ["0.871", "0.740"]
    # low sheet at -40 C: 1 + (1.47e-3 + 5e-7 * 1700) * 65 + 2.7e-6 * 65^2 = 1.1622, times 1700 / 2000
    assert rows["ss_low_cold"][4:] == ["1.162", "0.988"]
    assert rows["tt"][4:] == ["0.995", "0.995"]
    # fast and hot at 1.71 V with the high sheet: 1 + (-1.47e-3 - 5e-7 * 2300) * 60 + 2.7e-6 * 60^2 = 0.8525, times 2300 / 2000
    assert rows["ff_high_hot_1v71"][4:] == ["0.853", "0.980"]
    assert len(rows) == 11
