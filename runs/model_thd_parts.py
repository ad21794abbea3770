"""Held samples of the model bench's THD parts against the whole run of the thd bench, at one corner."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from figures import MeasurementError  # noqa: E402
from figures.post_thd import CYCLES, SAMPLES  # noqa: E402
from figures.thd import thd_dbc  # noqa: E402
from model.fit import transistor_held  # noqa: E402


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: model_thd_parts.py THD_RECORD MODEL_FOLDER VDD")
    whole_record, folder, vdd = Path(sys.argv[1]), Path(sys.argv[2]), float(sys.argv[3])
    parts = sorted(folder.glob("thd_*.dat"))
    if not parts:
        sys.exit(f"{folder} holds no thd_*.dat")
    try:
        whole, joined = transistor_held([whole_record], vdd), transistor_held(parts, vdd)
    except MeasurementError as error:
        sys.exit(str(error))
    difference = (joined - whole) * 1e9
    print(f"whole run: THD {thd_dbc(whole, CYCLES, SAMPLES):.4f} dBc")
    print(f"{len(parts)} parts: THD {thd_dbc(joined, CYCLES, SAMPLES):.4f} dBc")
    print(f"held samples differ by {np.abs(difference).max():.3f} nA at most, {np.sqrt(np.mean(difference**2)):.3f} nA rms")


if __name__ == "__main__":
    main()
