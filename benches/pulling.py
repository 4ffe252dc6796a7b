import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.data import figure, read_columns
from measure.edges import crossings, edge_ratio
from measure.pulling import pulling_ppm

CYCLES = 64
SINGLE_CYCLES = 6
TARGET = 1.001
TOLERANCE = 2e-4
LEVEL = 0.5

def edges(path, names):
    run = read_columns(path, names)
    return [crossings(run["x"], run[name], LEVEL)[1:] for name in names]

def period(rising):
    if rising.size < SINGLE_CYCLES + 1:
        raise MeasureError(f"{rising.size} edges, {SINGLE_CYCLES + 1} needed")
    return (rising[SINGLE_CYCLES] - rising[0]) / SINGLE_CYCLES

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    (alone_a,) = edges(folder / "pulling_a.dat", ["osc_a"])
    (alone_b,) = edges(folder / "pulling_b.dat", ["osc_b"])
    coupled_a, coupled_b = edges(folder / "pulling_ab.dat", ["osc_a", "osc_b"])

    # humidity mode: B is the reference and A measures, so the ratio is f_A / f_B = T_B / T_A
    single = period(alone_b) / period(alone_a)
    coupled = edge_ratio(coupled_a, coupled_b, CYCLES)
    print(figure("single_ratio", single, 8))
    print(figure("coupled_ratio", coupled, 8))
    if abs(single / TARGET - 1) > TOLERANCE:
        raise MeasureError(f"the single-oscillator ratio {single:.6f} is not within 0.02 % of {TARGET}")
    print(figure("error_ppm", pulling_ppm(coupled, single)))

if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"pulling: {error}")
