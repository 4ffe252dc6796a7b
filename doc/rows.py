import argparse
import csv
import fnmatch
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATION = [ROOT / "signoff" / "trevik.limits.toml", ROOT / "signoff" / "trevik.toml"]
CORNERS = ("slow_cold", "typ", "fast_hot")
TABLE = ROOT / "doc" / "rows.rst"
README = ROOT / "README.md"
BEGIN = "<!-- rows: written by doc/rows.py -->"
END = "<!-- end of rows -->"
SOURCE = re.compile(r"\(([^()]*)\)(?:, reported)?$")
# rows whose description names no source
SOURCES = {"flow_*": "OpenROAD flow", "layout_*": "drawn core", "leaf_*": "drawn leaves"}


class RowError(Exception):
    pass


def rows_of_configuration():
    rows = []
    for path in CONFIGURATION:
        rows += tomllib.loads(path.read_text()).get("spec", [])
    return rows


def pending_reasons():
    reasons = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.startswith("trevik:spec:"):
            key, reason = line.split(maxsplit=1)
            reasons[key.removeprefix("trevik:spec:")] = reason
    return reasons


def read_values(runs):
    """Every value of every run, by row and corner, with the run that made it."""
    values = defaultdict(lambda: defaultdict(list))
    for run, folder in runs:
        path = Path(folder) / "spec" / "values.csv"
        if not path.is_file():
            raise RowError(f"{path}: no such file")
        with path.open() as table:
            for entry in csv.DictReader(table):
                corner = entry["where"].replace(",", " ").split()[0]
                if corner not in CORNERS:
                    raise RowError(f"{path}: no corner in '{entry['where']}'")
                try:
                    number = float(entry["value"])
                except ValueError:
                    raise RowError(f"{path}: '{entry['value']}' is not a number") from None
                values[entry["row"]][corner].append((number, run, entry["netlist"]))
    return values


def worst(row, entries):
    numbers = [number for number, _, _ in entries]
    return min(numbers) if "min" in row and "max" not in row else max(numbers)


def bound(row, key):
    if row.get("unit") == "1":
        return f"{100 * row[key]:g} %"
    return f"{row[key]:g} {row.get('unit', '')}".strip()


def limit_text(row):
    statistic = f"{row['statistic']} " if "statistic" in row else ""
    parts = []
    if "min" in row:
        parts.append(f"{statistic}at least {bound(row, 'min')}")
    if "max" in row:
        parts.append(f"{statistic}at most {bound(row, 'max')}")
    text = " and ".join(parts) or "reported"
    if "samples" in row:
        text += f", {row['samples']} samples"
    return text


def cell(row, entries):
    if not entries:
        return "not run" if "corners" not in row else ""
    number = worst(row, entries)
    if row.get("statistic") == "sigma/mean" or row.get("unit") == "1":
        return f"{100 * number:.2f} %"
    return f"{number:.3g}"


def status(row, values, reasons):
    if any(fnmatch.fnmatchcase(row["name"], key) for key in reasons):
        return "open"
    found = [number for entries in values.values() for number, _, _ in entries]
    if not found:
        return "not run"
    low, high = row.get("min"), row.get("max")
    for entries in values.values():
        number = worst(row, entries)
        if (low is not None and number < low) or (high is not None and number > high):
            return "missed"
    return "met" if low is not None or high is not None else "reported"


def table_rows(runs):
    values = read_values(runs)
    reasons = pending_reasons()
    lines = []
    for row in rows_of_configuration():
        found = values.get(row["name"], {})
        match = SOURCE.search(row.get("about", ""))
        source = match.group(1) if match else ""
        source = next((text for key, text in SOURCES.items() if fnmatch.fnmatchcase(row["name"], key)), source)
        netlists = sorted({netlist for entries in found.values() for _, _, netlist in entries})
        made_by = sorted({run for entries in found.values() for _, run, _ in entries})
        if netlists == ["schematic"] and "extracted" in source:
            # a row written for the extracted core, judged so far on the schematic core
            source = "transistors"
        if netlists and netlists != ["configured"]:
            source = f"{source}, {' and '.join(netlists)}"
        lines.append([row["name"], limit_text(row)] + [cell(row, found.get(corner, [])) for corner in CORNERS]
                     + [source, ", ".join(made_by), status(row, found, reasons)])
    return lines


HEADER = ["Row", "Limit", "slow_cold", "typ", "fast_hot", "Source", "Run", "Status"]


def restructured(lines):
    text = [".. Written by doc/rows.py from the runs it names; edit that script, not this file.", "",
            ".. list-table::", "   :header-rows: 1", ""]
    for line in [HEADER] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {value}" for value in line[1:]]
    return "\n".join(text) + "\n"


def markdown(lines):
    text = [BEGIN, "| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    text += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(text + [END])


def main():
    parser = argparse.ArgumentParser(description="the datasheet's and the README's table of rows from stored runs")
    parser.add_argument("runs", nargs="+", metavar="RUN=FOLDER", help="a run's name and its signoff output folder")
    arguments = parser.parse_args()
    runs = []
    for argument in arguments.runs:
        run, separator, folder = argument.partition("=")
        if not separator:
            raise RowError(f"'{argument}' is not RUN=FOLDER")
        runs.append((run, folder))

    lines = table_rows(runs)
    TABLE.write_text(restructured(lines))
    readme = README.read_text()
    if readme.count(BEGIN) != 1 or readme.count(END) != 1:
        raise RowError(f"{README.name}: the table's markers are not there exactly once")
    head, rest = readme.split(BEGIN)
    README.write_text(head + markdown(lines) + rest.split(END, 1)[1])
    print(f"wrote {TABLE} and the table of {README.name}")


if __name__ == "__main__":
    try:
        main()
    except (RowError, OSError, KeyError) as error:
        sys.exit(f"rows: {error}")
