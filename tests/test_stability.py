import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
TOY = ROOT / "tests" / "cases" / "stability_toy.spice"
VDD = 1.8
GATE = 10e-15


def phase_margin(gain, c1, c2, r1=100e3, r2=1e3):
    """Margin of the toy's two-pole loops: gain / ((1 + s r1 c1) (1 + s r2 c2))."""

    def ratio(f):
        s = 2j * np.pi * f
        return gain / ((1 + s * r1 * c1) * (1 + s * r2 * c2))

    unity = brentq(lambda f: abs(ratio(f)) - 1, 1, 1e12)
    return 180 + np.degrees(np.angle(ratio(unity)))


def expected():
    boost = phase_margin(100, 1e-12 + GATE, 0.2e-12 + GATE)
    # v(sum) is the input through 500 Ohm, less the share lost in the sense mirror's 100 kOhm
    bias = [phase_margin(100 * current * 500 * 100e3 / 100510 / 0.1, 1e-12 + GATE, 0.1e-12) for current in (50e-6, 100e-6, 150e-6)]
    mirror = [
        phase_margin(100 * (1 + p2b), c1, c2)
        for p2b in (VDD, 0.0)
        for c1, c2 in ((1e-12 + 2 * GATE, 0.1e-12), (1e-12 + GATE, 0.3e-12), (1e-12 + GATE, 0.2e-12))
    ]
    return {"pm_boost_deg": boost, "pm_bias_deg": min(bias), "pm_mirror_deg": min(mirror)}, bias, mirror


def run(tmp_path, netlist):
    init = tmp_path / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = tmp_path / "header.spice"
    header.write_text(f'.lib "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice" tt\n.temp 27\n.param vdd={VDD}\n')
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "benches/stability.py"], cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)


def assert_expected_margins(done, figures):
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert list(printed) == list(figures)
    for name, value in figures.items():
        assert float(printed[name]) == pytest.approx(value, abs=0.2), name


def test_toy_cell_gives_the_worst_margin_of_each_figure(tmp_path):
    figures, bias, mirror = expected()
    assert_expected_margins(run(tmp_path, TOY), figures)

    # The bias worst is the last input, the mirror worst the first state, and neither is a tie
    assert np.argmin(bias) == 2 and sorted(bias)[1] - min(bias) > 1
    assert np.argmin(mirror) == 1 and sorted(mirror)[1] - min(mirror) > 1


def test_a_swapped_loop_fails_the_bench(tmp_path):
    swapped = tmp_path / "swapped.spice"
    text = TOY.read_text()
    assert "xmcas nx vcg vss vss toyfet gm=1m" in text
    swapped.write_text(text.replace("xmcas nx vcg vss vss toyfet gm=1m", "xmcas nx vcg vss vss toyfet gm=-1m"))
    done = run(tmp_path, swapped)
    assert done.returncode == 1 and not done.stdout
    assert "vcg, sampling state, 50 uA" in done.stderr and "positive" in done.stderr


def test_a_missing_setting_fails_the_bench(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "benches/stability.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 1 and "SIGNOFF_HEADER" in done.stderr


def test_a_flat_core_gives_the_same_margins(tmp_path):
    figures, _, _ = expected()
    assert_expected_margins(run(tmp_path, TOY.with_name("stability_toy_flat.spice")), figures)


def test_a_core_with_only_some_blocks_fails_the_bench(tmp_path):
    partial = tmp_path / "partial.spice"
    text = TOY.with_name("stability_toy_flat.spice").read_text()
    partial.write_text(text + "\n.subckt pacsi_boost vdd vss sum drain vbp\nr1 sum vss 1k\n.ends pacsi_boost\n")
    done = run(tmp_path, partial)
    assert done.returncode == 1 and "only some of the blocks" in done.stderr
