import pytest

from walp.blocks import follower_netlist, reference_netlist, sine_mismatch


@pytest.fixture(scope="module")
def text():
    data = reference_netlist.load(reference_netlist.SIZING)
    return reference_netlist.netlist(data) + follower_netlist.netlist(data)


def fet_lines(text):
    found = {}
    subcircuit = None
    for line in text.splitlines():
        if line.startswith(".subckt "):
            subcircuit = line.split()[1]
        match = sine_mismatch.FET.match(line)
        if match:
            found[(subcircuit, match.group(1)[1:])] = line
    return found


def test_every_follower_fet_is_in_one_group(text):
    sine_mismatch.check_groups(text)
    listed = [name for members in sine_mismatch.GROUPS.values() for name in members]
    assert sorted(listed) == sorted(sine_mismatch.follower_devices(text))


def test_an_ungrouped_device_fails(text):
    added = text.replace(".ends walp_follower", "XMNEW a b c vss sky130_fd_pr__nfet_01v8_lvt W=3 L=1.5\n"
                                                ".ends walp_follower")
    with pytest.raises(sine_mismatch.MismatchError, match="not grouped \\['MNEW'\\]"):
        sine_mismatch.check_groups(added)


def test_a_device_gone_from_the_netlist_fails(text):
    removed = "\n".join(line for line in text.splitlines() if not line.startswith("XMRD "))
    with pytest.raises(sine_mismatch.MismatchError, match="not in the netlist \\['MRD'\\]"):
        sine_mismatch.check_groups(removed)


def test_group_keeps_its_own_mismatch_only(text):
    lines = fet_lines(sine_mismatch.group_netlist(text, "rectifier"))
    original = fet_lines(text)
    assert lines[("walp_follower", "MRD")] == original[("walp_follower", "MRD")]
    assert lines[("walp_follower", "MRO")] == original[("walp_follower", "MRO")]
    quiet = f"mult={sine_mismatch.QUIET:g}"
    for key in (("walp_follower", "MA"), ("walp_follower", "M3"), (reference_netlist.NAME, "MPD")):
        assert lines[key].endswith(quiet) and lines[key].count("mult=") == 1
        # the device keeps its fingers
        assert (" m=" in lines[key]) == (" m=" in original[key])


def test_reference_group_and_none(text):
    reference = fet_lines(sine_mismatch.group_netlist(text, sine_mismatch.REFERENCE))
    original = fet_lines(text)
    assert reference[(reference_netlist.NAME, "MPD")] == original[(reference_netlist.NAME, "MPD")]
    assert "mult=1e+12" in reference[("walp_follower", "MA")]
    none = fet_lines(sine_mismatch.group_netlist(text, sine_mismatch.NONE))
    assert all("mult=1e+12" in line for line in none.values())
    assert sine_mismatch.group_netlist(text, sine_mismatch.ALL) == text


def test_unknown_group_fails(text):
    with pytest.raises(sine_mismatch.MismatchError, match="no device group"):
        sine_mismatch.group_netlist(text, "nokit")


def test_summary_in_both_orders():
    assert sine_mismatch.summary([36.0, 31.0, 33.0]) == sine_mismatch.summary([31.0, 33.0, 36.0])
    least, median, greatest, sigma = sine_mismatch.summary([33.0, 36.0, 31.0])
    assert (least, median, greatest) == (31.0, 33.0, 36.0)
    assert sigma == pytest.approx(2.5166, abs=1e-4)
    with pytest.raises(sine_mismatch.MismatchError):
        sine_mismatch.summary([30.0])


def test_reference_subgroup_keeps_its_copies_only(text):
    lines = fet_lines(sine_mismatch.group_netlist(text, "reference_v_min"))
    original = fet_lines(text)
    for name in ("MPN", "MNN"):
        assert lines[(reference_netlist.NAME, name)] == original[(reference_netlist.NAME, name)]
    assert "mult=1e+12" in lines[(reference_netlist.NAME, "MPX")]
    assert "mult=1e+12" in lines[("walp_follower", "M3")]
