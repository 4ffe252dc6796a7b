"""Parameter files and run logs of the Trevik analog model."""

import math
from pathlib import Path

import numpy as np

from measure import MeasureError

SCALARS = ("i_a", "i_b_temp", "i_b_hum", "c_a", "c_b_temp", "c_b_hum", "vl_a", "vh_a", "vl_b", "vh_b")
TABLES = ("overhead_a", "overhead_b")


# PARAMETER FILES
def format_params(values, tables, notes=()):
    """Text of a parameter file: one 'name value' line for each scalar, then 'name current seconds' table rows."""
    missing = [name for name in SCALARS if name not in values]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    lines = [f"# {note}" for note in notes]
    for name in SCALARS:
        value = float(values[name])
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} = {value} is not a positive number")
        lines.append(f"{name} {value:.10e}")
    for name in TABLES:
        rows = sorted(tables.get(name, ()))
        if len(rows) < 2:
            raise MeasureError(f"{name} needs at least two rows")
        currents = [current for current, _ in rows]
        if len(set(currents)) != len(currents):
            raise MeasureError(f"{name} has one current twice")
        for current, seconds in rows:
            if not (math.isfinite(current) and current > 0 and math.isfinite(seconds)):
                raise MeasureError(f"{name} row {current} {seconds} is not a current and a time")
            lines.append(f"{name} {current:.10e} {seconds:.10e}")
    return "\n".join(lines) + "\n"


def read_params(path):
    """The scalars and sorted tables of a parameter file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values, tables = {}, {name: [] for name in TABLES}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        name = words[0]
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if name in SCALARS and len(numbers) == 1:
            if name in values:
                raise MeasureError(f"{path}:{number}: {name} given twice")
            values[name] = numbers[0]
        elif name in TABLES and len(numbers) == 2:
            tables[name].append(tuple(numbers))
        else:
            raise MeasureError(f"{path}:{number}: cannot read '{line.strip()}'")
    missing = [name for name in SCALARS if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return values, {name: sorted(rows) for name, rows in tables.items()}


# OSCILLATOR PERIODS
def overhead_at(table, current):
    """Overhead per half period at a current, interpolated linearly in the table as the model does."""
    currents = np.array([row[0] for row in table])
    seconds = np.array([row[1] for row in table])
    if currents.size < 2 or not currents[0] <= current <= currents[-1]:
        raise MeasureError(f"{current} A lies outside the table's {currents[0]} to {currents[-1]} A")
    return float(np.interp(current, currents, seconds))


def half_period(values, tables, side, humidity=False):
    """Half period of oscillator a or b as the model forms it: C (V_H - V_L)/I plus the overhead at I."""
    if side == "a":
        current, capacitance = values["i_a"], values["c_a"]
    elif side == "b":
        current = values["i_b_hum" if humidity else "i_b_temp"]
        capacitance = values["c_b_hum" if humidity else "c_b_temp"]
    else:
        raise MeasureError(f"no oscillator {side}")
    window = values[f"vh_{side}"] - values[f"vl_{side}"]
    return capacitance * window / current + overhead_at(tables[f"overhead_{side}"], current)


def overhead(period, capacitance, low, high, current):
    """Overhead per half period of a steady oscillator: half its period less C (V_H - V_L)/I."""
    if not (period > 0 and capacitance > 0 and current > 0 and high > low):
        raise MeasureError("period, capacitance, current and window must be positive")
    return period / 2 - capacitance * (high - low) / current


def steady_period(rises, release, periods, tolerance):
    """Mean period over the given number of periods after the first one after release.

    The first period carries the release. The periods averaged must agree within the relative tolerance, or the
    oscillator is taken as not yet steady.
    """
    rises = np.asarray(rises, float)
    rises = rises[rises > release]
    if rises.size < periods + 1:
        raise MeasureError(f"{rises.size} rising edges after release, {periods + 1} needed")
    each = np.diff(rises[: periods + 1])
    if np.ptp(each) > tolerance * np.mean(each):
        raise MeasureError(f"the periods {each} differ by more than {tolerance:g} of their mean")
    return float(np.mean(each))


# MODEL RUN LOGS
def read_run_log(text):
    """Release time, rising edges of each oscillator and the code read on SDO, from a model_top log."""
    release, code = None, None
    edges = {"a": [], "b": []}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "release" and len(words) == 2:
                if release is not None:
                    raise MeasureError(f"line {number}: a second release")
                release = float(words[1])
            elif words[0] == "edge" and len(words) == 3 and words[1] in edges:
                edges[words[1]].append(float(words[2]))
            elif words[0] == "code" and len(words) == 2:
                code = int(words[1])
        except ValueError:
            raise MeasureError(f"line {number}: cannot read '{line.strip()}'") from None
        if "error" in line.lower() or "fatal" in line.lower():
            raise MeasureError(f"line {number}: {line.strip()}")
    if release is None:
        raise MeasureError("the log has no release")
    if code is None:
        raise MeasureError("the log has no code")
    return release, {side: np.array(times) for side, times in edges.items()}, code


def reversals(codes):
    """Number of steps at which a code sequence goes down."""
    codes = np.asarray(codes)
    if codes.size < 2:
        raise MeasureError("at least two codes are needed")
    return int(np.count_nonzero(np.diff(codes) < 0))
