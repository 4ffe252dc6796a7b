import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

CLEAN = {
    "check": "drc_errors = 0\n",
    "lvs": "Circuits match uniquely.\n",
    "klayout": "INFO | KLayout DRC Check Passed: No DRC violations detected in the layout.\n",
}


def build(folder, leaf, check=CLEAN["check"], lvs=CLEAN["lvs"], klayout=CLEAN["klayout"]):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell(leaf).shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(folder / f"{leaf}.gds"))
    for suffix, text in (("check.log", check), ("lvs.out", lvs), ("klayout.log", klayout)):
        if text is not None:
            (folder / f"{leaf}_{suffix}").write_text(text)


def leaves(folder, *arguments):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "leaves.py"), *arguments], capture_output=True,
                            text=True, env={**os.environ, "LAYOUT_BUILD": str(folder)})
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, {name: int(value) for name, value in values.items()}


def test_clean_leaves_count_nothing(tmp_path):
    build(tmp_path, "one")
    build(tmp_path, "two")
    code, values = leaves(tmp_path, "--strict", "one", "two")
    assert code == 0
    assert values["leaves"] == 2
    assert values["drc_errors"] == values["lvs_mismatches"] == values["rule_violations"] == 0


def test_errors_and_a_mismatch_are_counted_and_fail_strict(tmp_path):
    build(tmp_path, "one", check="drc_errors = 3\n")
    build(tmp_path, "two", lvs="Netlists do not match.\n",
          klayout="ERROR | KLayout DRC Check Failed: Violations were detected in the layout.\n")
    code, values = leaves(tmp_path, "one", "two")
    assert code == 0
    assert values["one_drc_errors"] == 3
    assert values["two_drc_errors"] == 1
    assert values["drc_errors"] == 4
    assert values["lvs_mismatches"] == 1
    assert leaves(tmp_path, "--strict", "one", "two")[0] != 0


def test_a_missing_report_or_an_unread_count_fails(tmp_path):
    build(tmp_path, "one", lvs=None)
    assert leaves(tmp_path, "one")[0] != 0
    build(tmp_path, "two", check="drc errors: none\n")
    assert leaves(tmp_path, "two")[0] != 0
    build(tmp_path, "three", klayout="INFO | run ended\n")
    assert leaves(tmp_path, "three")[0] != 0
