import shutil
from pathlib import Path

import pytest

from walp import layermap

CASES = Path(__file__).parent / "cases" / "layermap"


def fake_kit(tmp_path, properties):
    tech = tmp_path / "sky130A" / "libs.tech" / "klayout" / "tech"
    tech.mkdir(parents=True)
    if properties is not None:
        shutil.copy(CASES / properties, tech / "sky130A.lyp")
    return tmp_path


def test_table_holds_the_layers_the_primitives_use():
    table = layermap.load_table()
    expected = {
        ("diff", "drawing"): (65, 20),
        ("tap", "drawing"): (65, 44),
        ("poly", "drawing"): (66, 20),
        ("licon1", "drawing"): (66, 44),
        ("li1", "drawing"): (67, 20),
        ("mcon", "drawing"): (67, 44),
        ("met1", "drawing"): (68, 20),
        ("met1", "pin"): (68, 16),
        ("met1", "label"): (68, 5),
        ("via", "drawing"): (68, 44),
        ("met2", "drawing"): (69, 20),
        ("met2", "pin"): (69, 16),
        ("met2", "label"): (69, 5),
        ("nwell", "drawing"): (64, 20),
        ("nsdm", "drawing"): (93, 44),
        ("psdm", "drawing"): (94, 20),
        ("npc", "drawing"): (95, 20),
        ("lvtn", "drawing"): (125, 44),
        ("poly", "res"): (66, 13),
        ("urpm", "drawing"): (79, 20),
        ("capm", "drawing"): (89, 44),
        ("via3", "drawing"): (70, 44),
        ("met3", "drawing"): (70, 20),
        ("met3", "pin"): (70, 16),
        ("met4", "drawing"): (71, 20),
        ("met4", "pin"): (71, 16),
    }
    for key, number in expected.items():
        assert table[key] == number, key


def test_committed_table_is_current(tmp_path):
    fresh = tmp_path / "layers.tsv"
    assert layermap.main(["--output", str(fresh)]) == 0
    assert fresh.read_text() == layermap.TABLE.read_text()


def test_single_entry_without_purpose_is_the_drawing():
    rows = layermap.read_properties(CASES / "small.lyp")
    assert rows == {("diff", "drawing"): (65, 20), ("urpm", "drawing"): (79, 20)}


def test_repeated_entries_without_purpose_keep_their_numbers():
    rows = layermap.read_properties(CASES / "unnamed_pair.lyp")
    assert rows == {
        ("urpm", "drawing"): (79, 20),
        ("boundary", "unnamed_235_0"): (235, 0),
        ("boundary", "unnamed_236_0"): (236, 0),
    }


@pytest.mark.parametrize(
    "case, message",
    [
        ("garbled.lyp", "cannot read"),
        ("wrong_root.lyp", "not a KLayout layer properties file"),
        ("empty.lyp", "no layers"),
        ("mismatched.lyp", "disagrees"),
        ("unparsed_name.lyp", "cannot parse"),
    ],
)
def test_bad_properties_file_fails(case, message):
    with pytest.raises(layermap.LayerMapError, match=message):
        layermap.read_properties(CASES / case)


def test_missing_properties_file_fails(tmp_path):
    root = fake_kit(tmp_path, None)
    with pytest.raises(layermap.LayerMapError, match="missing"):
        layermap.properties_file(str(root), "sky130A")


def test_unknown_kit_fails(capsys, tmp_path):
    assert layermap.main(["--pdk", "nokit", "--output", str(tmp_path / "layers.tsv")]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "layers.tsv").exists()


def test_garbled_kit_file_writes_nothing(capsys, tmp_path):
    root = fake_kit(tmp_path, "garbled.lyp")
    output = tmp_path / "layers.tsv"
    assert layermap.main(["--pdk-root", str(root), "--pdk", "sky130A", "--output", str(output)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not output.exists()


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "layers.tsv"
    table.write_text(layermap.HEADER + "\nlayer\tpurpose\tgds_layer\tgds_datatype\ndiff\tdrawing\tsixty-five\t20\n")
    with pytest.raises(layermap.LayerMapError, match="cannot parse"):
        layermap.load_table(table)
    table.write_text("diff\tdrawing\t65\t20\n")
    with pytest.raises(layermap.LayerMapError, match="not a generated layer table"):
        layermap.load_table(table)
    with pytest.raises(layermap.LayerMapError, match="missing"):
        layermap.load_table(tmp_path / "absent.tsv")
