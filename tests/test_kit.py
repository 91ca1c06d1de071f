import shutil
from pathlib import Path

import pytest

from walp import kit

CASES = Path(__file__).parent / "cases" / "kit"


def fake_kit(tmp_path, models):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    if models is not None:
        shutil.copy(CASES / models, folder / "models_fet.spice")
    return str(tmp_path)


def test_bins_read_across_continuation_lines(tmp_path):
    root = fake_kit(tmp_path, "models_fet.spice")
    bins = kit.model_bins("nfet_01v8", root, "sky130A")
    assert [value for row in bins for value in row] == pytest.approx([0.15, 1.0, 0.42, 1.0, 0.15, 1.0, 1.0, 7.0])


@pytest.mark.parametrize("models", ["models_fet.spice", "models_fet_reversed.spice"])
def test_minimum_in_either_order(tmp_path, models):
    root = fake_kit(tmp_path, models)
    assert kit.minimum_size("nfet_01v8", root, "sky130A") == pytest.approx((0.42, 0.15))


@pytest.mark.parametrize("models", ["models_fet.spice", "models_fet_reversed.spice"])
def test_range_edges(tmp_path, models):
    root = fake_kit(tmp_path, models)
    assert kit.in_model_range("nfet_01v8", 0.42, 0.15, root, "sky130A")
    assert kit.in_model_range("nfet_01v8", 7.0, 1.0, root, "sky130A")
    assert not kit.in_model_range("nfet_01v8", 0.415, 0.15, root, "sky130A")
    assert not kit.in_model_range("nfet_01v8", 0.42, 0.145, root, "sky130A")
    assert not kit.in_model_range("nfet_01v8", 7.005, 0.5, root, "sky130A")
    assert kit.out_of_range("nfet_01v8", 0.415, 0.15, root, "sky130A") == "width"
    assert kit.out_of_range("nfet_01v8", 0.42, 1.005, root, "sky130A") == "length"


def test_kit_minimum_widths():
    assert kit.minimum_size("nfet_01v8_lvt")[0] == pytest.approx(0.42)
    assert kit.minimum_size("pfet_01v8_lvt")[1] == pytest.approx(0.35)


def test_garbled_bin_fails(tmp_path):
    root = fake_kit(tmp_path, "models_fet_garbled.spice")
    with pytest.raises(kit.KitError, match="lacks"):
        kit.model_bins("nfet_01v8", root, "sky130A")


def test_device_missing_from_file_fails(tmp_path):
    root = fake_kit(tmp_path, "models_fet.spice")
    with pytest.raises(kit.KitError, match="no subcircuit"):
        kit.model_bins("pfet_01v8", root, "sky130A")


def test_missing_model_file_fails(tmp_path):
    root = fake_kit(tmp_path, None)
    with pytest.raises(kit.KitError, match="missing"):
        kit.model_bins("nfet_01v8", root, "sky130A")


def test_unknown_kit_and_flavour_fail():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.model_bins("nfet_01v8", pdk="nokit")
    with pytest.raises(kit.KitError, match="flavour"):
        kit.model_bins("nfet_05v0")
