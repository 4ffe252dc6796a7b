import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.data import figure, printed_values, read_columns
from measure.noise import allan_deviation, band_rms

LENGTHS = {"": 256, "_16bit": 65536}  # reference cycles of the 8-bit and the 16-bit conversion, by figure suffix
DECISION_BAND = 10e6  # Hz, above the comparators' own bandwidth
OPERATING = {"it": "i(vit)", "iref": "i(via)", "vh": "v(vh_a)", "vl": "v(vl_a)", "c_ref": "c_ref"}


def operating_point(path):
    printed = printed_values(path, OPERATING.values())
    values = {name: printed[vector] for name, vector in OPERATING.items()}
    if values["it"] <= 0 or values["iref"] <= 0 or values["vh"] <= values["vl"] or not 0 < values["c_ref"] < 1e-9:
        raise MeasureError(f"run.log: the operating point {values} is not one of a running generator")
    return values


def code_noise(point, spectra, cycles):
    """RMS code noise from the currents in each mode and from the thresholds, for one conversion length."""
    # 2^n periods of osc A, each two ramps of C_REF across the window, with the 0.7 % overhead left out
    half_period = point["c_ref"] * (point["vh"] - point["vl"]) / point["iref"]
    window = 2 * cycles * half_period
    code = cycles * point["it"] / point["iref"]

    # CURRENT NOISE
    # The two currents are taken as independent, although they share ip and the supply. In humidity mode both
    # oscillators run on copies of I_REF, taken as independent too, although they share ref_gen's own noise, and
    # the code is near 2^n.
    relative = {name: allan_deviation(spectra[name]["x"], spectra[name]["density"], window) / point[name]
                for name in ("it", "iref")}
    from_currents = code * np.hypot(relative["it"], relative["iref"])
    from_currents_hum = cycles * np.sqrt(2) * relative["iref"]

    # THRESHOLD NOISE
    # Below one decision rate a threshold moves every half period alike, so its Allan deviation over the window
    # scales the window of V_H - V_L. Above it each decision draws its own error, and the errors add up as a random
    # walk over the 2^(n+1) decisions, since each ramp starts where the last decision left the capacitor. Osc B has
    # followers of its own, taken as independent of osc A's with the shared ladder counted twice.
    swing = point["vh"] - point["vl"]
    slow = {name: allan_deviation(spectra[name]["x"], spectra[name]["density"], window) for name in ("vh", "vl")}
    fast = {name: band_rms(spectra[name]["x"], spectra[name]["density"], 1 / half_period, DECISION_BAND)
            for name in ("vh", "vl")}
    from_slow = np.sqrt(2) * np.hypot(slow["vh"], slow["vl"]) / swing
    per_decision = point["c_ref"] * np.hypot(fast["vh"], fast["vl"]) / point["iref"]
    from_fast = np.sqrt(2) * per_decision * np.sqrt(2 * cycles) / window
    relative_thresholds = np.hypot(from_slow, from_fast)

    return {"window": window, "relative": relative, "slow": slow, "fast": fast,
            "current": from_currents, "threshold": code * relative_thresholds,
            "current_hum": from_currents_hum, "threshold_hum": cycles * relative_thresholds}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    point = operating_point(folder / "run.log")
    spectra = {name: read_columns(folder / f"noise_{name}.dat", ["density"], least_rows=20)
               for name in ("it", "iref", "vh", "vl")}

    short = code_noise(point, spectra, LENGTHS[""])
    print(figure("window_ms", 1e3 * short["window"]))
    print(figure("it_allan_ppm", 1e6 * short["relative"]["it"]))
    print(figure("iref_allan_ppm", 1e6 * short["relative"]["iref"]))
    print(figure("vh_allan_uv", 1e6 * short["slow"]["vh"]))
    print(figure("vl_allan_uv", 1e6 * short["slow"]["vl"]))
    print(figure("vh_decision_uv", 1e6 * short["fast"]["vh"]))
    print(figure("vl_decision_uv", 1e6 * short["fast"]["vl"]))
    for suffix, cycles in LENGTHS.items():
        estimate = short if cycles == LENGTHS[""] else code_noise(point, spectra, cycles)
        print(figure(f"current_noise_counts{suffix}", estimate["current"]))
        print(figure(f"threshold_noise_counts{suffix}", estimate["threshold"]))
        print(figure(f"code_noise_counts{suffix}", np.hypot(estimate["current"], estimate["threshold"])))
        print(figure(f"hum_code_noise_counts{suffix}", np.hypot(estimate["current_hum"], estimate["threshold_hum"])))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        sys.exit(f"noise: {error}")
