import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from walp.cells import CELLS, RINGED, RINGED_PASSIVES
from walp.checks import guard_rings
from walp.layermap import TABLE, load_table
from walp.primitives.layout import build_all

CASES = Path(__file__).parent / "cases" / "guard_rings"


@pytest.fixture(scope="session")
def cases():
    subprocess.run([sys.executable, str(CASES / "make_cases.py")], check=True)
    return CASES


def run(capsys, *argv):
    status = guard_rings.main([str(argument) for argument in argv])
    output = capsys.readouterr()
    return status, output.out.splitlines(), output.err


VERDICTS = {
    "closed": (0, ["closed substrate vss pass"]),
    "closed_nwell": (0, ["closed_nwell nwell vdd pass"]),
    "nested": (0, ["nested substrate vss pass", "nested substrate vss pass"]),
    "slit_tap": (1, ["slit_tap substrate vss FAIL open in tap"]),
    "slit_li1": (1, ["slit_li1 substrate vss FAIL open in li1"]),
    "slit_met1": (1, ["slit_met1 substrate vss FAIL open in met1"]),
    "licon1_at_limit": (0, ["licon1_at_limit substrate vss pass"]),
    "licon1_past_limit": (1, ["licon1_past_limit substrate vss FAIL open in licon1"]),
    "licon1_missing": (1, ["licon1_missing substrate vss FAIL open in licon1"]),
    "mcon_at_limit": (0, ["mcon_at_limit substrate vss pass"]),
    "mcon_past_limit": (1, ["mcon_past_limit substrate vss FAIL open in mcon"]),
    "mcon_missing": (1, ["mcon_missing substrate vss FAIL open in mcon"]),
    "licon1_off_tap": (1, ["licon1_off_tap substrate - FAIL open in licon1; untied"]),
    "mcon_off_li": (1, ["mcon_off_li substrate - FAIL open in mcon; untied"]),
    "tap_gap_found": (1, ["tap_gap_found substrate vss FAIL open in tap; open in licon1"]),
    "tap_gap_lost": (1, ["tap_gap_lost - - FAIL no guard ring found", "tap_gap_lost substrate - FAIL tap outside every ring"]),
    "untied": (1, ["untied substrate - FAIL untied"]),
    "island_label": (1, ["island_label substrate - FAIL untied"]),
    "other_net": (1, ["other_net substrate out FAIL tied to out, not vss"]),
    "two_labels": (1, ["two_labels substrate out,vss FAIL labels out, vss on one ring"]),
    "nwell_as_vss": (1, ["nwell_as_vss nwell vss FAIL tied to vss, not vdd"]),
    "ntap_no_well": (1, ["ntap_no_well nwell vdd FAIL n-tap outside its n-well"]),
    "ptap_in_well": (1, ["ptap_in_well substrate vss FAIL p-tap in an n-well"]),
    "no_ring": (1, ["no_ring - - FAIL no guard ring found"]),
    "two_closed": (0, ["two_closed substrate vss pass", "two_closed substrate vss pass"]),
    "two_open_left": (1, ["two_open_left substrate vss FAIL open in li1", "two_open_left substrate vss pass"]),
    "two_open_right": (1, ["two_open_right substrate vss pass", "two_open_right substrate vss FAIL open in li1"]),
    "two_one_lost": (1, ["two_one_lost substrate vss pass", "two_one_lost substrate - FAIL tap outside every ring"]),
    "two_near": (0, ["two_near substrate vss pass (2 devices inside", "two_near substrate vss pass (1 devices inside"]),
    "two_near_open_left": (
        1,
        ["two_near_open_left substrate vss FAIL open in li1 (2 devices", "two_near_open_left substrate vss pass (1 devices"],
    ),
    "two_near_open_right": (
        1,
        ["two_near_open_right substrate vss pass (2 devices", "two_near_open_right substrate vss FAIL open in li1 (1 devices"],
    ),
    "two_near_other_net": (
        1,
        ["two_near_other_net substrate vss pass", "two_near_other_net substrate out FAIL tied to out, not vss"],
    ),
    "two_near_tap_gap": (
        1,
        ["two_near_tap_gap substrate vss pass", "two_near_tap_gap substrate vss FAIL open in tap; open in licon1"],
    ),
    "shared_side": (0, ["shared_side substrate vss pass (3 devices inside"]),
    "nothing_inside": (1, ["nothing_inside substrate vss FAIL nothing inside (0 devices inside"]),
    "diff_outside": (1, ["diff_outside substrate vss FAIL nothing inside (0 devices inside"]),
    "poly_only": (0, ["poly_only substrate vss pass (0 devices inside"]),
    "capm_only": (0, ["capm_only substrate vss pass (0 devices inside"]),
    "diff_only": (0, ["diff_only substrate vss pass (0 devices inside"]),
    "corner_tap": (1, ["corner_tap substrate vss FAIL open in tap"]),
    "corner_li1": (1, ["corner_li1 substrate vss FAIL open in li1"]),
    "corner_met1": (1, ["corner_met1 substrate vss FAIL open in met1"]),
    "corner_label": (1, ["corner_label substrate - FAIL untied"]),
    "edge_label": (0, ["edge_label substrate vss pass"]),
}


@pytest.mark.parametrize("name", VERDICTS)
def test_verdict(cases, capsys, name):
    status, lines, errors = run(capsys, cases / f"{name}.gds")
    expected_status, expected = VERDICTS[name]
    assert status == expected_status, lines
    assert len(lines) == len(expected), lines
    for line, start in zip(lines, expected):
        assert line == start or line.startswith(start if "(" in start else start + " ("), line
    assert errors == ""


def test_open_ring_fails_a_run_of_several_files(cases, capsys):
    status, lines, _ = run(capsys, cases / "closed.gds", cases / "slit_li1.gds", cases / "closed_nwell.gds")
    assert status == 1
    assert [line.split()[3] for line in lines] == ["pass", "FAIL", "pass"]


@pytest.mark.parametrize("name", ["two_closed", "two_near"])
@pytest.mark.parametrize("count, status", [(2, 0), (1, 1), (3, 1)])
def test_ring_count(cases, capsys, name, count, status):
    got, lines, _ = run(capsys, "--rings", count, cases / f"{name}.gds")
    assert got == status, lines


@pytest.mark.parametrize("name", ["truncated", "empty", "text", "bad_header", "absent"])
def test_bad_gds_fails(cases, capsys, name):
    status, lines, errors = run(capsys, cases / f"{name}.gds")
    assert status == 2
    assert lines == []
    assert f"{name}.gds" in errors


def test_bad_gds_among_good_still_fails(cases, capsys):
    status, lines, _ = run(capsys, cases / "closed.gds", cases / "truncated.gds")
    assert status == 2
    assert len(lines) == 1


def test_missing_layer_table_fails(cases, capsys, tmp_path):
    status, _, errors = run(capsys, "--layers", tmp_path / "none.tsv", cases / "closed.gds")
    assert status == 2 and errors


def test_layer_table_without_tap_fails(cases, capsys, tmp_path):
    table = tmp_path / "layers.tsv"
    table.write_text("".join(line for line in TABLE.read_text().splitlines(True) if not line.startswith("tap\t")))
    status, lines, errors = run(capsys, "--layers", table, cases / "closed.gds")
    assert status == 2
    assert "tap" in errors and lines == []


def shapes(path, layer):
    number, datatype = load_table()[(layer, "drawing")]
    (cell,) = gdstk.read_gds(str(path)).top_level()
    return [polygon for polygon in cell.get_polygons() if (polygon.layer, polygon.datatype) == (number, datatype)]


def middle(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return ((x0 + x1) / 2, (y0 + y1) / 2)


def test_two_ring_counts_match_the_shapes(cases, capsys):
    """Cuts and gates of each ring counted by reading its shapes, against the check's line."""
    path = cases / "two_closed.gds"
    taps = shapes(path, "tap")
    split = 12.5
    counted = []
    for side in (lambda x: x < split, lambda x: x > split):
        ring_taps = [tap for tap in taps if side(middle(tap)[0])]
        (x0, y0), (x1, y1) = ring_taps[0].bounding_box()
        for tap in ring_taps[1:]:
            (a0, b0), (a1, b1) = tap.bounding_box()
            x0, y0, x1, y1 = min(x0, a0), min(y0, b0), max(x1, a1), max(y1, b1)
        figures = {"box": (x0, y0, x1, y1)}
        for layer in ("licon1", "mcon"):
            figures[layer] = sum(any(tap.contain(middle(cut)) for tap in ring_taps) for cut in shapes(path, layer))
        figures["devices"] = sum(x0 < middle(poly)[0] < x1 for poly in shapes(path, "poly"))
        counted.append(figures)

    # 10 um by 8 um rings, cuts at a 0.5 um pitch on the 9.5 um by 7.5 um centre line
    assert [figures["licon1"] for figures in counted] == [2 * (19 + 15)] * 2
    assert [figures["mcon"] for figures in counted] == [2 * (19 + 15)] * 2
    assert [figures["devices"] for figures in counted] == [2, 1]

    status, lines, _ = run(capsys, path)
    assert status == 0
    for line, figures in zip(lines, counted):
        x0, y0, x1, y1 = figures["box"]
        assert line.endswith(
            f"({figures['devices']} devices inside, {figures['licon1']} licon1, {figures['mcon']} mcon, "
            f"ring {x0:g} {y0:g} {x1:g} {y1:g})"
        ), line


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    assert build_all(CELLS, folder, folder) == 0
    return folder


@pytest.mark.parametrize("cell", RINGED, ids=lambda cell: cell.name)
def test_built_cell_ring_passes(built, capsys, cell):
    status, lines, errors = run(capsys, "--rings", 1, built / f"{cell.name}.gds")
    assert status == 0, lines + [errors]
    (line,) = lines
    devices = sum(cell.counts().values()) + 2
    assert line.startswith(f"{cell.name} {cell.kind} {cell.body} pass ({devices} devices inside, ")


@pytest.mark.parametrize("cell", RINGED_PASSIVES, ids=lambda cell: cell.name)
def test_built_resistor_ring_passes(built, capsys, cell):
    status, lines, errors = run(capsys, "--rings", 1, built / f"{cell.name}.gds")
    assert status == 0, lines + [errors]
    (line,) = lines
    assert line.startswith(f"{cell.name} substrate vss pass (0 devices inside, ")


@pytest.mark.parametrize(
    "cell", [cell for cell in CELLS if cell not in RINGED + RINGED_PASSIVES], ids=lambda cell: cell.name
)
def test_built_cell_without_ring_fails(built, capsys, cell):
    status, lines, _ = run(capsys, built / f"{cell.name}.gds")
    assert status == 1
    assert lines[0] == f"{cell.name} - - FAIL no guard ring found"


def test_planted_open_ring_fails_every_ringed_cell(tmp_path, capsys):
    root = Path(__file__).resolve().parents[1]
    tree = tmp_path / "tree"
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True, check=True).stdout
    for name in filter(None, listed.decode().split("\0")):
        if (root / name).is_file():
            (tree / name).parent.mkdir(parents=True, exist_ok=True)
            (tree / name).write_bytes((root / name).read_bytes())
    patch = root / "tests" / "faults" / "ring_li_side_missing.patch"
    subprocess.run(["git", "apply", str(patch)], cwd=tree, check=True)

    folder = tmp_path / "cells"
    script = (
        "import sys; from walp.cells import RINGED; from walp.primitives.layout import build_all; "
        f"sys.exit(build_all(RINGED, {str(folder)!r}, {str(folder)!r}))"
    )
    subprocess.run([sys.executable, "-c", script], cwd=tree, check=True, capture_output=True)
    for cell in RINGED:
        status, lines, _ = run(capsys, "--rings", 1, folder / f"{cell.name}.gds")
        assert status == 1
        (line,) = lines
        assert line.startswith(f"{cell.name} {cell.kind} {cell.body} FAIL open in licon1; open in li1; open in mcon ("), line
