import math
import re
from pathlib import Path

import numpy as np

from measure import MeasureError


def read_columns(path, names, least_rows=2):
    """Read an ngspice wrdata file, which holds a (scale, value) column pair for each vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where {2 * len(names)} were expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)

    if len(rows) < least_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {least_rows} needed")
    table = np.array(rows)
    scale = table[:, 0]
    if np.any(table[:, 0::2] != scale[:, None]):
        raise MeasureError(f"{path}: the vectors do not share one scale")
    columns = {"x": scale}
    columns.update({name: table[:, 2 * index + 1] for index, name in enumerate(names)})
    return columns


def printed_values(path, names):
    """Values that an ngspice log printed as 'name = value', one line each."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    record = path.read_text(errors="replace")
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", record, re.MULTILINE)
        if len(found) != 1:
            raise MeasureError(f"{path.name}: {len(found)} values of {name}, one expected")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasureError(f"{path.name}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{path.name}: {name} is not finite")
    return values


def figure(name, value, digits=6):
    """One line in the form the sign-off tool reads."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name}: no finite value")
    return f"{name} = {value:.{digits}g}"


def largest(values, magnitude=False):
    """The worst of named figures: the largest value, or the largest magnitude."""
    if not values:
        raise MeasureError("no figures to pick the worst from")
    key = abs if magnitude else (lambda value: value)
    if not all(map(math.isfinite, values.values())):
        raise MeasureError("a figure is not finite")
    return max(values.values(), key=key)


def direct_operating_points(path):
    """Fail unless every operating point in an ngspice log was found without the transient fallback."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    record = path.read_text(errors="replace")
    if "Transient op started" in record:
        raise MeasureError(f"{path.name}: an operating point needed ngspice's transient fallback")
