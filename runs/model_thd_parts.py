"""Held samples of the model bench's THD parts against the whole run of the thd bench, at one corner."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from figures.held import after_periods, pairs  # noqa: E402
from figures.post_thd import CYCLES, SAMPLES, SETTLE_PERIODS  # noqa: E402
from figures.thd import thd_dbc  # noqa: E402
from figures.waves import read  # noqa: E402


def held(path, vdd, count):
    wave = read(path)
    instants, _, values = pairs(wave, vdd)
    values = values[after_periods(wave, vdd, instants, SETTLE_PERIODS)]
    if len(values) < count:
        sys.exit(f"{path} holds {len(values)} held samples after {SETTLE_PERIODS} periods, not {count}")
    return values[:count]


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: model_thd_parts.py THD_RECORD MODEL_FOLDER VDD")
    whole_record, folder, vdd = Path(sys.argv[1]), Path(sys.argv[2]), float(sys.argv[3])
    parts = sorted(folder.glob("thd_*.dat"))
    if not parts:
        sys.exit(f"{folder} holds no thd_*.dat")
    whole = held(whole_record, vdd, SAMPLES)
    joined = np.concatenate([held(path, vdd, SAMPLES // len(parts)) for path in parts])
    difference = (joined - whole) * 1e9
    print(f"whole run: THD {thd_dbc(whole, CYCLES, SAMPLES):.4f} dBc")
    print(f"{len(parts)} parts: THD {thd_dbc(joined, CYCLES, SAMPLES):.4f} dBc")
    print(f"held samples differ by {np.abs(difference).max():.3f} nA at most, {np.sqrt(np.mean(difference**2)):.3f} nA rms")


if __name__ == "__main__":
    main()
