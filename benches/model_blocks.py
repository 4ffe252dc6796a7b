import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.data import figure, printed_values, read_columns
from measure.edges import crossings, mean_over
from measure.model import format_params, overhead, steady_period

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model_blocks.inc"

RELEASE = 100e-6
SENSOR = 25.92e-12  # humidity sensor at 0 %RH
SENSOR_SLOPE = 0.0133e-12  # per %RH
HUMIDITY = 50.0  # the block runs and the transistor runs hold the sensor here

SPAN = 0.02  # table rows at 2 % either side of each operating current
SETTLED = 50e-6  # largest relative difference of the two periods timed in an overhead run
ADJOINING = 1.04  # operating currents closer than this share one pair of table rows

# An ngspice run that prints any of these is void, even where it goes on to write its data.
FAILURES = re.compile(r"\berror\b|too small|aborted|singular|stepping failed|no convergence|\bnan\b", re.IGNORECASE)


def sensor(humidity):
    return SENSOR + SENSOR_SLOPE * humidity


def control_pins(**changes):
    """The .param line of the control pins in model_blocks.inc: both oscillators idle in temperature mode."""
    values = {"release_a": 1, "release_b": 1, "mode_start": 0, "mode_change": 1, "mode_end": 0} | changes
    return ".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items())


@dataclass
class Simulator:
    """Where and how the block runs are made: the run folder, the corner's header and netlist, and VDDD."""

    folder: Path
    header: Path
    netlist: Path
    vddd: float
    cpu: dict = field(default_factory=dict)
    timepoints: dict = field(default_factory=dict)

    @classmethod
    def from_environment(cls):
        return cls(
            folder=Path(os.environ["SIGNOFF_DIR"]),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            vddd=float(os.environ["SIGNOFF_VDDD"]),
        )

    def deck(self, title, body, control):
        lines = [title, f".include {self.header}", f".include {self.netlist}", *body, ".control", "set num_threads=1"]
        return "\n".join(lines + control + ["rusage all", ".endc", ".end", ""])

    def run(self, name, text):
        """Run one deck in the run folder, failing on a non-zero exit or any failure printed in its log."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        with log.open("w") as output:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=output,
                                       stderr=subprocess.STDOUT)
            # waited for by its own process id, so that runs made at once each get their own CPU time
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[name] = usage.ru_utime + usage.ru_stime

        record = log.read_text(errors="replace")
        if process.returncode != 0:
            raise MeasureError(f"{log}: ngspice ended with exit status {process.returncode}")
        failure = FAILURES.search(record)
        if failure:
            line = record[record.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0]
            raise MeasureError(f"{log}: {line.strip()}")
        self.timepoints[name] = sum(int(count) for count in re.findall(r"Accepted timepoints = (\d+)", record))

    def transient(self, name, title, body, stop, vectors):
        """A transient from 0 to stop, checked to reach stop, returning the saved vectors."""
        columns = [f"v({vector})" if not vector.startswith("i(") else vector for vector in vectors]
        control = [f"save {' '.join(columns)}", f"tran 200n {stop:.9g}", f"wrdata {name}.dat {' '.join(columns)}"]
        self.run(name, self.deck(title, body, control))
        names = [re.sub(r"\W", "_", vector) for vector in vectors]
        data = read_columns(self.folder / f"{name}.dat", names)
        if data["x"][-1] < stop * (1 - 1e-6):
            raise MeasureError(f"{name}: the transient ended at {data['x'][-1]:.6g} s, before {stop:.6g} s")
        return {vector: data[column] for vector, column in zip(vectors, names)} | {"time": data["x"]}


# BLOCK RUNS
def printed_capacitances(path, names):
    """Capacitances that an AC run printed, each checked to be one."""
    found = printed_values(path, names)
    for name, value in found.items():
        if not 0 < value < 1e-9:
            raise MeasureError(f"{Path(path).name}: {name} = {value} is not a capacitance")
    return found


def capacitances(simulator):
    """Capacitance at each capacitor node of trevik_core and its own capacitance at the CRH pin.

    Each node is fed 1 A of AC in its own unpowered core, where every switch is off, so the node stands alone with
    its capacitor, its wiring and the junctions of its own switches.
    """
    grounded = " ".join(["0"] * 12)
    body = [
        "* UNPOWERED CORES",
        f"xcore_a {grounded} crh_a osc_a_a osc_b_a trevik_core",
        f"xcore_t {grounded} crh_t osc_a_t osc_b_t trevik_core",
        f"xcore_h {grounded} crh_h osc_a_h osc_b_h trevik_core",
        "iac_a 0 xcore_a.cref dc 0 ac 1",
        "iac_t 0 xcore_t.ct dc 0 ac 1",
        "iac_h 0 crh_h dc 0 ac 1",
    ]
    nodes = {"c_a": "xcore_a.cref", "c_b_temp": "xcore_t.ct", "crh_pin": "crh_h"}
    control = ["ac lin 1 100k 100k"]
    control += [f"let {name} = imag(1/v({node}))/(2*pi*100e3)" for name, node in nodes.items()]
    control += [f"print {name}" for name in nodes]
    simulator.run("model_caps", simulator.deck("model block run: capacitor nodes of the unpowered core", body, control))

    return printed_capacitances(simulator.folder / "model_caps.log", nodes)


def bias(simulator):
    """Currents reaching each oscillator and each oscillator's thresholds, from the idle circuit in each mode.

    Run stays low. The circuit idles in temperature mode until the mode changes at 100 us, and each mode is read
    over the last 20 us before its end.
    """
    body = [
        control_pins(mode_change=100e-6, mode_end=1),
        f".include {BLOCKS}",
        "* GENERATORS TO CORE",
        "vjoin_t it_gen it 0",
        "vjoin_a iref_a_gen iref_a 0",
        "vjoin_b iref_b_gen iref_b 0",
    ]
    vectors = ["i(vjoin_t)", "i(vjoin_a)", "i(vjoin_b)", "xcore.vh_a", "xcore.vl_a", "xcore.vh_b", "xcore.vl_b"]
    run = simulator.transient("model_bias", "model block run: idle currents and thresholds in each mode", body,
                              200e-6, vectors)

    def mean(vector, end):
        return mean_over(run["time"], run[vector], end - 20e-6, end)

    found = {
        "i_a": mean("i(vjoin_a)", 200e-6),
        "i_b_temp": mean("i(vjoin_t)", 100e-6),
        "i_b_hum": mean("i(vjoin_b)", 200e-6),
    }
    for side in "ab":
        found[f"vh_{side}"] = mean(f"xcore.vh_{side}", 200e-6)
        found[f"vl_{side}"] = mean(f"xcore.vl_{side}", 200e-6)
    if min(found["i_a"], found["i_b_temp"], found["i_b_hum"]) <= 0:
        raise MeasureError("a generator output is not sourcing current into the core")
    return found


def table_currents(operating):
    """Table rows at SPAN either side of each operating current, one pair for currents that adjoin."""
    low, high = min(operating), max(operating)
    if high / low < ADJOINING:
        return [low * (1 - SPAN), high * (1 + SPAN)]
    return [low * (1 - SPAN), low * (1 + SPAN), high * (1 - SPAN), high * (1 + SPAN)]


def overhead_run(simulator, side, current, capacitance, window):
    """Overhead per half period of one oscillator running alone on a test current into its input.

    The test current rises with VDDA, since a current pushed into the unpowered circuit made the operating point
    fall back to source stepping at slow_cold. Oscillator b runs in temperature mode, on C_T. The generator output that the test current replaces is loaded
    by a diode like the oscillator's own input. The half period is taken from the two steady periods after the
    first, and C (V_H - V_L)/I uses this run's own buffer outputs, averaged over those periods.
    """
    port, generator = {"a": ("iref_a", "iref_a_gen"), "b": ("it", "it_gen")}[side]
    body = [
        control_pins(**{f"release_{side}": RELEASE}),
        f".include {BLOCKS}",
        "* GENERATORS TO CORE",
    ]
    body += [f"vjoin_{name} {name}_gen {name} 0" for name in ("it", "iref_a", "iref_b") if name != port]
    body += [
        "* TEST CURRENT",
        f"itest vdda {port} pwl(0 0 10u {current:.9e})",
        f"xload {generator} {generator} 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u",
    ]
    # the estimate leaves the overhead out, which is under 2 % of a period
    period = 2 * capacitance * window / current
    name = f"model_overhead_{side}_{current * 1e9:.0f}n"
    run = simulator.transient(name, f"model block run: oscillator {side} alone on {current * 1e6:.4f} uA", body,
                              RELEASE + 3.15 * period, [f"osc_{side}", f"xcore.vh_{side}", f"xcore.vl_{side}"])

    rises = crossings(run["time"], run[f"osc_{side}"], simulator.vddd / 2)
    rises = rises[rises > RELEASE]
    steady = steady_period(rises, RELEASE, 2, SETTLED)
    high = mean_over(run["time"], run[f"xcore.vh_{side}"], rises[0], rises[2])
    low = mean_over(run["time"], run[f"xcore.vl_{side}"], rises[0], rises[2])
    return overhead(steady, capacitance, low, high, current), high - low


def block_runs(simulator, at_once=1):
    """Every block run at the corner, returning the model's values and tables and the figures to print.

    With at_once above 1, up to that many runs that do not need each other's results are made together, each its
    own single-thread ngspice process. A conversion's post script does so, since it is the end of its bench; the
    model bench runs them one at a time beside the conversions that run in the other workers.
    """
    with ThreadPoolExecutor(max_workers=min(2, at_once)) as pool:
        caps_run, bias_run = pool.submit(capacitances, simulator), pool.submit(bias, simulator)
        caps, values = caps_run.result(), bias_run.result()
    values["c_a"] = caps["c_a"]
    values["c_b_temp"] = caps["c_b_temp"]
    # the sensor is outside the core, so the pin adds the core's own capacitance at CRH to it
    values["c_b_hum"] = sensor(HUMIDITY) + caps["crh_pin"]

    operating = {"a": [values["i_a"]], "b": [values["i_b_temp"], values["i_b_hum"]]}
    jobs = []
    for side in "ab":
        capacitance = values[f"c_{side}" if side == "a" else "c_b_temp"]
        window = values[f"vh_{side}"] - values[f"vl_{side}"]
        jobs += [(side, current, capacitance, window) for current in table_currents(operating[side])]
    with ThreadPoolExecutor(max_workers=min(len(jobs), at_once)) as pool:
        results = list(pool.map(lambda job: overhead_run(simulator, *job), jobs))
    tables, windows = {f"overhead_{side}": [] for side in "ab"}, {}
    for (side, current, _, _), (seconds, own_window) in zip(jobs, results):
        tables[f"overhead_{side}"].append((current, seconds))
        windows[(side, current)] = own_window

    figures = {
        "i_a_ua": 1e6 * values["i_a"],
        "i_b_temp_ua": 1e6 * values["i_b_temp"],
        "i_b_hum_ua": 1e6 * values["i_b_hum"],
        "vh_a": values["vh_a"],
        "vl_a": values["vl_a"],
        "vh_b": values["vh_b"],
        "vl_b": values["vl_b"],
        "c_a_pf": 1e12 * values["c_a"],
        "c_b_temp_pf": 1e12 * values["c_b_temp"],
        "crh_pin_ff": 1e15 * caps["crh_pin"],
    }
    for side in "ab":
        rows = tables[f"overhead_{side}"]
        figures[f"overhead_{side}_ns"] = 1e9 * float(np.mean([seconds for _, seconds in rows]))
        # the idle window that the model uses against the running one that each overhead was taken with
        idle = values[f"vh_{side}"] - values[f"vl_{side}"]
        figures[f"window_shift_{side}_uv"] = 1e6 * max((windows[(side, current)] - idle for current, _ in rows),
                                                        key=abs)
    return values, tables, figures


def print_cpu(*simulators):
    """CPU time of each ngspice run, and of the rest, printed without an equals sign since none is a figure."""
    spice = 0.0
    for simulator in simulators:
        for name, seconds in simulator.cpu.items():
            print(f"cpu {name}: {seconds:.1f} s, {simulator.timepoints.get(name, 0)} timepoints")
            spice += seconds
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu python: {own.ru_utime + own.ru_stime:.1f} s, icarus: {children.ru_utime + children.ru_stime - spice:.1f} s")


def write_params(path, values, tables, corner):
    notes = [f"Trevik analog model parameters from block runs at {corner} (transistors), written by "
             "benches/model_blocks.py", f"C_RH is the sensor at {HUMIDITY:g} %RH plus the core's own capacitance at CRH"]
    Path(path).write_text(format_params(values, tables, notes))


def main():
    parser = argparse.ArgumentParser(description="block runs at the corner of $SIGNOFF_DIR, $SIGNOFF_HEADER and "
                                     "$SIGNOFF_NETLIST, written as a parameter file of the analog model")
    parser.add_argument("params", type=Path, help="parameter file to write")
    arguments = parser.parse_args()
    simulator = Simulator.from_environment()
    values, tables, figures = block_runs(simulator)
    write_params(arguments.params, values, tables, os.environ.get("SIGNOFF_CORNER", "an unnamed corner"))
    for name, value in figures.items():
        print(figure(name, value))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"model_blocks: {error}")
