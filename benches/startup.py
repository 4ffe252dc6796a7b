import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.data import figure, read_columns
from measure.settling import settling_time

TOLERANCE = 0.01


def main():
    run = read_columns(Path(os.environ["SIGNOFF_DIR"]) / "startup.dat", ["it", "iref"])
    for name, current in (("ptat", run["it"]), ("ref", run["iref"])):
        if current[-1] <= 0:
            raise MeasureError(f"the {name} generator sources no current at the end of the run")
        print(figure(f"{name}_us", 1e6 * settling_time(run["x"], current, TOLERANCE)))
        print(figure(f"{name}_final_ua", 1e6 * current[-1]))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"startup: {error}")
