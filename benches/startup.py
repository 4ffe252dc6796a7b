import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.data import figure, read_columns
from measure.settling import settling_time

TOLERANCE = 0.01
OFF = 1e-9  # below this the generator has not started


def main():
    run = read_columns(Path(os.environ["SIGNOFF_DIR"]) / "startup.dat", ["it", "iref"])
    record = run["x"][-1]
    for name, current in (("ptat", run["it"]), ("ref", run["iref"])):
        if current[-1] < -OFF:
            raise MeasureError(f"the {name} generator sinks current at the end of the run")

        # A generator that is off or still moving at the end has taken longer than the record, so the record
        # length is printed as its start-up time, which fails the row as it should.
        settled = current[-1] > OFF
        time = settling_time(run["x"], current, TOLERANCE, unsettled=record) if settled else record
        print(figure(f"{name}_us", 1e6 * time))
        print(figure(f"{name}_settled", int(settled and time < record)))
        print(figure(f"{name}_final_ua", 1e6 * current[-1]))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"startup: {error}")
