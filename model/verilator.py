"""Build the model's testbench with Verilator and run it on a sine."""

import subprocess
from pathlib import Path

from figures import MeasurementError
from model.fit import held_samples, timing_path

MODEL = Path(__file__).resolve().parent
SOURCES = [MODEL / "pacsi.sv", MODEL / "pacsi_tb.sv"]
TIMEOUT = 600


def build(folder):
    """The testbench's binary, built in folder. Verilator's own optimisation flags stand, with no -march."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME", "--build-jobs", "1",
               "--top-module", "pacsi_tb", "-Mdir", str(folder / "obj"), *map(str, SOURCES)]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise MeasurementError("verilator is not installed") from None
    (folder / "build.log").write_text(done.stdout + done.stderr)
    binary = folder / "obj" / "Vpacsi_tb"
    if done.returncode or not binary.is_file():
        raise MeasurementError(f"the Verilator build failed (exit {done.returncode}), see {folder / 'build.log'}")
    return binary


def run(binary, parameters, held, stimulus):
    """Held samples of the model for one sine, from sample 0."""
    held = Path(held).resolve()
    held.unlink(missing_ok=True)
    arguments = [f"+parameters={Path(parameters).resolve()}", f"+timing={timing_path(parameters).resolve()}", f"+held={held}"]
    arguments += [f"+{name}={value}" for name, value in stimulus.items()]
    done = subprocess.run([str(binary), *arguments], cwd=held.parent, capture_output=True, text=True, timeout=TIMEOUT)
    held.with_suffix(".log").write_text(done.stdout + done.stderr)
    if done.returncode or "%Error" in done.stdout + done.stderr:
        raise MeasurementError(f"the model's run failed (exit {done.returncode}), see {held.with_suffix('.log')}")
    return held_samples(held, stimulus["periods"])
