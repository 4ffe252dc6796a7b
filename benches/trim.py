import argparse
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.data import figure, read_columns
from measure.model import format_params, half_period
from model import Model
from model_blocks import ROOT, Simulator, print_cpu, printed_capacitances

MIDDLE = 37.0
SPAN = (30.0, 45.0)  # C, where the trimmed error is judged
SWEEP = (28.0, 47.0, 1.0)  # C, wider than the span so that a trimmed ratio can be read at either end
# The overhead is left out of both curves, because one transient overhead run costs about 45 s. It is 0.7 % of a
# half period in both oscillators alike, so it shapes the sample's curve and the nominal one together.
ZERO_OVERHEAD = [(0.5e-6, 0.0), (2e-6, 0.0)]

# The kit switches mismatch by its library sections, so the nominal header names the same sections without it.
MISMATCH_SECTION = re.compile(r"^(\.lib\s+\S+\s+\S+?)_mismatch\s*$", re.IGNORECASE | re.MULTILINE)

SWEPT = {"it": "i(vit)", "iref_a": "i(via)", "iref_b": "i(vib)",
         "vh_a": "v(vh_a)", "vl_a": "v(vl_a)", "vh_b": "v(vh_b)", "vl_b": "v(vl_b)"}
CAPACITORS = {"c_a": "xcore_a.cref", "c_b_temp": "xcore_t.ct"}


# The typical corner of the locked limits, for a run at another corner that reads through the typical curve.
TYPICAL_SECTIONS = {"mos": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "dio": "tt"}
TYPICAL_PARAMS = {"vdd": 3.3, "vddd": 1.2}
SECTION = re.compile(r"^(\.lib\s+\S+\s+)(mos|res|cap|hbt|dio)_(\w+?)(_mismatch)?\s*$", re.IGNORECASE | re.MULTILINE)


def nominal_header(header, folder, typical):
    text = header.read_text()
    nominal, count = MISMATCH_SECTION.subn(r"\1", text)
    if typical:
        nominal = SECTION.sub(lambda match: match.group(1) + match.group(2) + "_"
                              + TYPICAL_SECTIONS[match.group(2).lower()], nominal)
        for name, value in TYPICAL_PARAMS.items():
            nominal, found = re.subn(rf"^\.param\s+{name}\s*=.*$", f".param {name}={value:g}", nominal,
                                     flags=re.IGNORECASE | re.MULTILINE)
            if found != 1:
                raise MeasureError(f"{header}: no single .param {name}")
    path = folder / "header_nominal.spice"
    path.write_text(nominal)
    return path, count


# BLOCK RUN
def block_body():
    body = [
        "* SUPPLY",
        "vdda vdda 0 dc {vdd}",
        "",
        "* GENERATORS",
        "xptat vdda 0 it ip pbias ptat_gen",
        "xref vdda 0 ip iref_a iref_b vh vl ref_gen",
        "",
        "* OSCILLATOR INPUTS",
        "vit it it_load 0",
        "xload_t it_load it_load 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u",
        "via iref_a iref_a_load 0",
        "xload_a iref_a_load iref_a_load 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u",
        "vib iref_b iref_b_load 0",
        "xload_b iref_b_load iref_b_load 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u",
        "",
        "* THRESHOLD BUFFERS",
        "* Four followers as in trevik_core, one for each threshold of each oscillator, so that each draws its own",
        "* offset. The core's own cannot be read at DC, since its idle operating point is not robust.",
        "xbuf_ha vdda 0 pbias vh vh_a thr_buf",
        "xbuf_la vdda 0 pbias vl vl_a thr_buf",
        "xbuf_hb vdda 0 pbias vh vh_b thr_buf",
        "xbuf_lb vdda 0 pbias vl vl_b thr_buf",
        "",
        "* UNPOWERED CORES",
        f"xcore_a {' '.join(['0'] * 12)} crh_a osc_a_a osc_b_a trevik_core",
        f"xcore_t {' '.join(['0'] * 12)} crh_t osc_a_t osc_b_t trevik_core",
        "iac_a 0 xcore_a.cref dc 0 ac 1",
        "iac_t 0 xcore_t.ct dc 0 ac 1",
        "",
        "* A 1 C step moves I_T by 0.3 %, so the default reltol would blur the curve.",
        ".option reltol=1e-6 abstol=1e-15 vntol=1e-9",
        "* Under KLU, which the configuration sets, the sweep prints a singular-matrix warning at a resistor's or a",
        "* buffer's internal node, and the block run counts any such warning as a failure, so it factors with Sparse 1.3.",
        ".option sparse",
    ]
    start, stop, step = SWEEP
    control = [
        f"save {' '.join(SWEPT.values())} {' '.join(f'v({node})' for node in CAPACITORS.values())}",
        f"dc temp {start:g} {stop:g} {step:g}",
        f"wrdata trim_sweep.dat {' '.join(SWEPT.values())}",
        f"option temp={MIDDLE:g}",
        "ac lin 1 100k 100k",
    ]
    control += [f"let {name} = imag(1/v({node}))/(2*pi*100e3)" for name, node in CAPACITORS.items()]
    control += [f"print {name}" for name in CAPACITORS]
    return body, control


def block_run(simulator, name):
    body, control = block_body()
    simulator.run(name, simulator.deck(f"trim block run: generators, thresholds and capacitors, {name}", body,
                                       control))
    sweep = read_columns(simulator.folder / "trim_sweep.dat", list(SWEPT), least_rows=3)
    (simulator.folder / "trim_sweep.dat").rename(simulator.folder / f"{name}.dat")
    expected = np.arange(SWEEP[0], SWEEP[1] + SWEEP[2] / 2, SWEEP[2])
    if sweep["x"].size != expected.size or not np.allclose(sweep["x"], expected):
        raise MeasureError(f"{name}: the sweep does not run from {SWEEP[0]:g} to {SWEEP[1]:g} C")
    for current in ("it", "iref_a", "iref_b"):
        if np.any(sweep[current] <= 0):
            raise MeasureError(f"{name}: {current} is not sourcing current")

    return sweep, printed_capacitances(simulator.folder / f"{name}.log", CAPACITORS)


# MODEL RUNS
def model_curve(model, sweep, capacitors, folder, name):
    """Edge-timed temperature-mode ratio of the model at each temperature of the sweep."""
    ratios = []
    for index, temperature in enumerate(sweep["x"]):
        values = {
            "i_a": sweep["iref_a"][index],
            "i_b_temp": sweep["it"][index],
            "i_b_hum": sweep["iref_b"][index],
            "c_a": capacitors["c_a"],
            "c_b_temp": capacitors["c_b_temp"],
            # humidity mode is not run, and the file format needs a value
            "c_b_hum": capacitors["c_b_temp"],
        } | {threshold: sweep[threshold][index] for threshold in ("vh_a", "vl_a", "vh_b", "vl_b")}
        tables = {"overhead_a": ZERO_OVERHEAD, "overhead_b": ZERO_OVERHEAD}
        params = folder / f"{name}_params_{temperature:g}.txt"
        params.write_text(format_params(values, tables, [f"{name} at {temperature:g} C, written by benches/trim.py"]))
        ratio, _ = model.ratio(params, False, f"{name}_model_{temperature:g}")
        expected = half_period(values, tables, "a") / half_period(values, tables, "b")
        if abs(ratio / expected - 1) > 1e-6:
            raise MeasureError(f"{name} at {temperature:g} C: model ratio {ratio} against {expected} from its "
                               "parameters")
        ratios.append(ratio)
    return np.array(ratios)


# TRIM
def trimmed_errors(temperatures, nominal, sample):
    """Temperature read through the nominal curve from the sample's ratio trimmed at 37 C, less the true one."""
    if np.any(np.diff(nominal) <= 0):
        raise MeasureError("the nominal ratio does not rise with temperature")
    middle = np.isclose(temperatures, MIDDLE)
    if np.count_nonzero(middle) != 1:
        raise MeasureError(f"the sweep has no point at {MIDDLE:g} C")
    trimmed = sample * nominal[middle][0] / sample[middle][0]
    inside = (temperatures >= SPAN[0] - 1e-9) & (temperatures <= SPAN[1] + 1e-9)
    if np.any(trimmed[inside] < nominal[0]) or np.any(trimmed[inside] > nominal[-1]):
        raise MeasureError("a trimmed ratio lies outside the nominal curve")
    read = np.interp(trimmed, nominal, temperatures)
    return temperatures[inside], (read - temperatures)[inside]


def main():
    parser = argparse.ArgumentParser(description="one-point trim at 37 C of one mismatch sample, read through the "
                                     "nominal curve of the model")
    parser.add_argument("--analog", type=Path, default=ROOT / "model" / "trevik_analog.sv")
    parser.add_argument("--typical-curve", action="store_true",
                        help="read through the curve of the typical corner in place of this corner's own")
    arguments = parser.parse_args()

    simulator = Simulator.from_environment()
    folder = simulator.folder
    header, sections = nominal_header(simulator.header, folder, arguments.typical_curve)
    # without mismatch the sample would be its own nominal curve, and its error zero
    if sections == 0 and not arguments.typical_curve:
        raise MeasureError(f"{simulator.header}: no mismatch library, so this is not a sample")
    nominal_simulator = replace(simulator, header=header, cpu={}, timepoints={})

    sample_sweep, sample_caps = block_run(simulator, "trim_sample")
    nominal_sweep, nominal_caps = block_run(nominal_simulator, "trim_nominal")

    model = Model(folder, arguments.analog.resolve())
    sample = model_curve(model, sample_sweep, sample_caps, folder, "trim_sample")
    nominal = model_curve(model, nominal_sweep, nominal_caps, folder, "trim_nominal")

    temperatures, errors = trimmed_errors(sample_sweep["x"], nominal, sample)
    middle = np.isclose(sample_sweep["x"], MIDDLE)
    print(figure("error_c", float(np.max(np.abs(errors)))))
    print(figure("ratio37", float(sample[middle][0]), 8))
    print(figure("ratio37_nominal", float(nominal[middle][0]), 8))
    print(figure("error_30_c", float(errors[0])))
    print(figure("error_45_c", float(errors[-1])))
    for temperature, error in zip(temperatures, errors):
        print(f"error at {temperature:g} C: {error:+.4f} C")
    for temperature, own, curve in zip(sample_sweep["x"], sample, nominal):
        print(f"ratio at {temperature:g} C: {own:.8f}, nominal {curve:.8f}")

    # CPU TIME
    print_cpu(simulator, nominal_simulator)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        sys.exit(f"trim: {error}")
