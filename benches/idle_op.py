import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.data import direct_operating_points, figure, printed_values

# each mode prints the capacitors on its own V_L buffers, the unselected one included
HOLDS = {"temp": ("hold_a", "hold_b", "hold_crh"), "hum": ("hold_a", "hold_b", "hold_ct")}


def main():
    record = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    direct_operating_points(record)
    names = [f"{name}_{mode}_{unit}" for mode in HOLDS for name, unit in (("idle", "ua"), ("window", "v"))]
    names += [f"{hold}_{mode}_mv" for mode, holds in HOLDS.items() for hold in holds]
    values = printed_values(record, names)

    # every capacitor, selected or not, must sit at its V_L buffer, and the ladder must carry its current
    print(figure("hold_mv", max(value for name, value in values.items() if name.startswith("hold_"))))
    print(figure("window_v", min(values[f"window_{mode}_v"] for mode in HOLDS)))
    print(figure("idle_ua", max(values[f"idle_{mode}_ua"] for mode in HOLDS)))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"idle_op: {error}")
