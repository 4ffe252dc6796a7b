import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rules"


def draw(case, folder):
    """A GDS of the case's boxes (layer/datatype x1 y1 x2 y2, in um) under the top cell 'case'."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for line in (CASES / case).read_text().splitlines():
        line = line.split("#")[0].split()
        if not line:
            continue
        layer, datatype = (int(part) for part in line[0].split("/"))
        box = db.DBox(*(float(value) for value in line[1:]))
        top.shapes(layout.layer(layer, datatype)).insert(box)
    path = folder / "case.gds"
    layout.write(str(path))
    return path


def rules(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def figures(case, folder):
    result = rules(draw(case, folder), "case")
    assert result.returncode == 0, result.stderr
    return {name.strip(): int(value) for name, value in (line.split("=") for line in result.stdout.splitlines())}


def test_a_tie_within_reach_passes(tmp_path):
    assert figures("tie_near.txt", tmp_path)["lu_b_violations"] == 0


def test_a_tie_out_of_reach_on_the_diagonal_is_found(tmp_path):
    assert figures("tie_diagonal.txt", tmp_path)["lu_b_violations"] == 1


def test_well_taps_are_exempt_and_a_tie_needs_a_contact(tmp_path):
    assert figures("tie_in_well.txt", tmp_path)["lu_b_violations"] == 1


def test_a_line_close_to_a_wide_plate_is_found(tmp_path):
    values = figures("metal5_wide.txt", tmp_path)
    assert values["metal5_w10_space"] == 1
    assert values["metal5_w0p39_space"] == 0
    assert values["wide_space_violations"] == 1


def test_narrow_lines_and_short_runs_are_exempt(tmp_path):
    values = figures("metal1_narrow.txt", tmp_path)
    assert values["metal1_w0p3_space"] == 1
    assert values["wide_space_violations"] == 1


def test_top_metal_needs_a_long_run(tmp_path):
    values = figures("topmetal2_wide.txt", tmp_path)
    assert values["topmetal2_w5_space"] == 1
    assert values["wide_space_violations"] == 1


def test_a_missing_layout_fails(tmp_path):
    result = rules(tmp_path / "absent.gds", "case")
    assert result.returncode != 0 and "no layout" in result.stderr


def test_a_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a stream file\n")
    result = rules(path, "case")
    assert result.returncode != 0 and "cannot be read" in result.stderr


def test_a_missing_top_cell_fails(tmp_path):
    result = rules(draw("tie_near.txt", tmp_path), "other")
    assert result.returncode != 0 and "no cell other" in result.stderr


def test_wells_closer_than_nw_b1_are_found(tmp_path):
    assert figures("wells_close.txt", tmp_path)["nw_b1_violations"] == 1


def test_wells_at_nw_b1_pass(tmp_path):
    assert figures("wells_apart.txt", tmp_path)["nw_b1_violations"] == 0
