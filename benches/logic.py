import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/trevik_ctrl.sv", "model/trevik_analog.sv", "benches/logic/logic_tb.sv"]
BASE = ROOT / "tests/cases/logic_base.params"
RATIOS = [1.33, 1.34, 1.55, 1.99]
STALL_RATIO = 1.33  # the file that the stalled cases start from
HELD = ["0000", "1000", "0111", "1111"]  # START MODE LONG SCLK during the reset test

NAMES = {"i_a", "i_b_temp", "i_b_hum", "c_a", "c_b_temp", "c_b_hum", "vl_a", "vh_a", "vl_b", "vh_b"}


class BenchError(Exception):
    pass


# PARAMETERS
def read_parameters(path):
    values, overheads = {}, {"overhead_a": [], "overhead_b": []}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        name, numbers = fields[0], [float(field) for field in fields[1:]]
        if name in overheads and len(numbers) == 2:
            overheads[name].append(tuple(numbers))
        elif name in NAMES and len(numbers) == 1:
            values[name] = numbers[0]
        else:
            raise BenchError(f"{path}:{number}: cannot read '{line}'")
    if set(values) != NAMES or not all(overheads.values()):
        raise BenchError(f"{path}: incomplete parameters")
    return values, {name: sorted(points) for name, points in overheads.items()}


def overhead(points, current):
    for (low, low_time), (high, high_time) in zip(points, points[1:]):
        if low <= current <= high:
            return low_time + (current - low) / (high - low) * (high_time - low_time)
    raise BenchError(f"{current} A lies outside the overhead table")


def half_period(capacitance, window, points, current):
    return capacitance * window / current + overhead(points, current)


def current_for(half, capacitance, window, points):
    """Input current that gives the half period, by bisection over the overhead table."""
    low, high = points[0][0], points[-1][0]
    if not half_period(capacitance, window, points, high) <= half <= half_period(capacitance, window, points, low):
        raise BenchError(f"a half period of {half} s is out of the table's reach")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if half_period(capacitance, window, points, middle) > half:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def ratio_parameters(values, overheads, ratio):
    """Osc B's currents for f_B/f_A = ratio in temperature mode and f_A/f_B = ratio in humidity mode."""
    half_a = half_period(values["c_a"], values["vh_a"] - values["vl_a"], overheads["overhead_a"], values["i_a"])
    window_b = values["vh_b"] - values["vl_b"]
    return dict(values,
                i_b_temp=current_for(half_a / ratio, values["c_b_temp"], window_b, overheads["overhead_b"]),
                i_b_hum=current_for(half_a * ratio, values["c_b_hum"], window_b, overheads["overhead_b"]))


def write_parameters(path, values, overheads):
    lines = [f"{name} {value!r}" for name, value in values.items()]
    lines += [f"{name} {current!r} {seconds!r}" for name, points in overheads.items() for current, seconds in points]
    path.write_text("\n".join(lines) + "\n")


# RUNS
def simulate(folder, arguments):
    result = subprocess.run(["vvp", "-n", str(folder / "logic_tb.vvp")] + arguments, cwd=folder,
                            capture_output=True, text=True)
    (folder / "vvp.log").open("a").write(" ".join(arguments) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp {' '.join(arguments)} ended with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout.splitlines()


def conversion_case(folder, label, parameters, ratio, sequence):
    lines = simulate(folder, [f"+sequence={sequence}", f"+model_params={parameters}", f"+ratio={ratio!r}"])
    failed, ends = [], []
    for line in lines:
        if line.startswith("FAIL "):
            failed.append(f"FAIL {label}: {line[5:]}")
        elif match := re.fullmatch(r"END checks (\d+) failed (\d+)", line):
            ends.append((int(match[1]), int(match[2])))
        elif not re.match(r"\S+:\d+: \$finish called at", line):
            raise BenchError(f"{label}: unexpected line '{line}'")
    if len(ends) != 1 or ends[0][1] != len(failed):
        raise BenchError(f"{label}: the bench did not finish its sequence")
    return ends[0][0], failed


def reset_case(folder, parameters, held):
    lines = simulate(folder, ["+sequence=reset", f"+model_params={parameters}", f"+held={held}"])
    named, ends = [], []
    for line in lines:
        if line.startswith("UNKNOWN "):
            named.append(line)
        elif match := re.fullmatch(r"END unknown (\d+)", line):
            ends.append(int(match[1]))
        elif not re.match(r"\S+:\d+: \$finish called at", line):
            raise BenchError(f"reset test: unexpected line '{line}'")
    if len(ends) != 1 or ends[0] != len(named):
        raise BenchError(f"reset test with {held} held did not finish")
    return ends[0], named


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "vvp.log").write_text("")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "logic_tb", "-o", str(folder / "logic_tb.vvp")]
                              + [str(ROOT / source) for source in SOURCES], capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stdout or compiled.stderr:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    values, overheads = read_parameters(BASE)
    checks, failed = 0, []

    # CONVERSIONS
    for ratio in RATIOS:
        path = folder / f"ratio_{ratio}.params"
        write_parameters(path, ratio_parameters(values, overheads, ratio), overheads)
        count, failures = conversion_case(folder, f"ratio {ratio}", path, ratio, "ratio")
        checks, failed = checks + count, failed + failures

    # STALLED OSCILLATORS
    stalled = ratio_parameters(values, overheads, STALL_RATIO)
    for sequence, name, ratio in [("stalled_a", "i_a", 0.0), ("stalled_b", "i_b_hum", STALL_RATIO)]:
        path = folder / f"{sequence}.params"
        write_parameters(path, dict(stalled, **{name: 0.0}), overheads)
        count, failures = conversion_case(folder, sequence.replace("_", " "), path, ratio, sequence)
        checks, failed = checks + count, failed + failures

    # RESET
    unknown, named = 0, []
    for held in HELD:
        count, lines = reset_case(folder, folder / f"ratio_{RATIOS[0]}.params", held)
        unknown, named = unknown + count, named + lines

    for line in failed + named:
        print(line)
    print(f"passed {checks - len(failed)} of {checks} checks")
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
