import os
import re
import sys
from pathlib import Path

from rules import RuleError, WIDE_RULES, load, tie_distance_misses, well_space_misses, wide_space_misses

BUILD = Path(os.environ.get("LAYOUT_BUILD", Path(__file__).resolve().parent.parent / "build" / "layout"))
USAGE = "usage: leaves.py [--strict] LEAF..."


def read(path):
    if not path.is_file():
        raise RuleError(f"no file {path}")
    return path.read_text(errors="replace")


def magic_drc(leaf):
    found = re.findall(r"^drc_errors = (\d+)$", read(BUILD / f"{leaf}_check.log"), re.MULTILINE)
    if len(found) != 1:
        raise RuleError(f"{leaf}: {len(found)} DRC counts in its check log, one expected")
    return int(found[0])


def lvs_mismatch(leaf):
    report = read(BUILD / f"{leaf}_lvs.out")
    if "Circuits match uniquely" in report and "Property errors" not in report:
        return 0
    return 1


def kit_drc_fail(leaf):
    report = read(BUILD / f"{leaf}_klayout.log")
    if "DRC Check Passed" in report:
        return 0
    if "DRC Check Failed" in report:
        return 1
    raise RuleError(f"{leaf}: the kit's KLayout log gives no verdict")


def rule_counts(leaf):
    layout, cell = load(BUILD / f"{leaf}.gds", leaf)
    wide = sum(wide_space_misses(layout, cell, *rule) for rule in WIDE_RULES)
    return tie_distance_misses(layout, cell) + well_space_misses(layout, cell) + wide


def main(argv):
    strict = "--strict" in argv
    leaves = [name for name in argv[1:] if name != "--strict"]
    if not leaves:
        raise RuleError(USAGE)

    totals = dict.fromkeys(("drc_errors", "lvs_mismatches", "rule_violations"), 0)
    for leaf in leaves:
        counts = (magic_drc(leaf) + kit_drc_fail(leaf), lvs_mismatch(leaf), rule_counts(leaf))
        for name, value in zip(totals, counts):
            print(f"{leaf}_{name} = {value}")
            totals[name] += value

    print(f"leaves = {len(leaves)}")
    for name, value in totals.items():
        print(f"{name} = {value}")
    if strict and any(totals.values()):
        raise RuleError("a leaf misses a check, see the counts above")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RuleError as error:
        sys.exit(f"leaves: {error}")
