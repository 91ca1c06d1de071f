import subprocess
import sys
from pathlib import Path

import pytest

from walp.blocks import reference_layout
from walp.checks import antenna

CASES = Path(__file__).parent / "cases" / "antenna"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("antenna")
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(folder)], check=True)
    return folder


def test_reference_passes(tmp_path):
    gds = tmp_path / f"{reference_layout.NAME}.gds"
    reference_layout.draw().write_gds(gds)
    assert antenna.main([str(gds), reference_layout.NAME]) == 0


@pytest.mark.parametrize("name, status", [("long_strap", 1), ("strap_past_limit", 1), ("strap_at_limit", 0)])
def test_strap_on_a_gate(cases, name, status, capsys):
    assert antenna.main([str(cases / f"{name}.gds"), "antenna_gate"]) == status
    assert ("0 antenna violations" in capsys.readouterr().out) == (status == 0)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no GDS"):
        antenna.check(tmp_path / "walp_follower.gds", "walp_follower")
    assert antenna.main([str(tmp_path / "walp_follower.gds"), "walp_follower"]) == 2


def test_cell_not_in_the_gds_fails(cases):
    with pytest.raises(antenna.AntennaError, match="holds no cell"):
        antenna.check(cases / "long_strap.gds", "walp_follower")


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a library")
    with pytest.raises(antenna.AntennaError):
        antenna.check(garbled, "antenna_gate")


def test_without_magic_fails(cases, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(antenna.AntennaError, match="not on PATH"):
        antenna.check(cases / "long_strap.gds", "antenna_gate")
