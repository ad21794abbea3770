import importlib.util
import sys
from pathlib import Path

import pytest

from figures import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_thd_deck_is_the_thd_bench_on_the_given_netlist():
    deck = bench.thd_deck(Path("/h.spice"), Path("/n.spice"), "CELLS\n")
    body = (ROOT / "benches" / "thd.sp").read_text()
    assert deck.startswith("* pacsi THD")
    assert deck.index('.include "/h.spice"') < deck.index('.include "/n.spice"') < deck.index("CELLS")
    for line in (".param ftone=1.09375e6", "isense 0 sense sin(100u 25u {ftone})", ".options reltol=1e-6 vntol=1e-7", "wrdata thd.dat"):
        assert line in body and line in deck
    assert "rsense sense 0 100k" in deck and "vclk clk_src 0 pulse" in deck
    assert ".param vdd=1.8" not in deck and "../cells/pacsi.spice" not in deck
    assert deck.index(".control") < deck.index("set num_threads=1") < deck.index("tran ")


def test_thd_deck_refuses_a_changed_bench(tmp_path, monkeypatch):
    changed = tmp_path / "thd.sp"
    changed.write_text((ROOT / "benches" / "thd.sp").read_text().replace(".include fixture.spice\n", ""))
    monkeypatch.setattr(bench, "THD_DECK", changed)
    with pytest.raises(MeasurementError, match="two includes"):
        bench.thd_deck(Path("/h.spice"), Path("/n.spice"), "")


@pytest.mark.parametrize("part, phase, record", [(0, "0", "thd_0.dat"), (1, "270", "thd_1.dat"), (2, "180", "thd_2.dat"), (3, "90", "thd_3.dat")])
def test_each_part_advances_the_sine_and_shortens_the_run(part, phase, record):
    deck = bench.thd_deck(Path("/h.spice"), Path("/n.spice"), "", part, 4)
    whole = bench.thd_deck(Path("/h.spice"), Path("/n.spice"), "")
    assert f"isense 0 sense sin(100u 25u {{ftone}} 0 0 {phase})" in deck
    assert "tran 0.1n 2.55e-06 0 0.2n" in deck and "tran 0.1n 7.35u 0 0.2n" in whole
    assert f"wrdata {record} v(clk)" in deck and "thd.dat" not in deck
    assert deck.replace(f" 0 0 {phase})", ")").replace("2.55e-06", "7.35u").replace(record, "thd.dat") == whole


def test_parts_refuse_a_sine_that_they_can_not_advance(tmp_path, monkeypatch):
    changed = tmp_path / "thd.sp"
    changed.write_text((ROOT / "benches" / "thd.sp").read_text().replace("sin(100u 25u {ftone})", "sin(100u 25u {ftone} 0 0 30)"))
    monkeypatch.setattr(bench, "THD_DECK", changed)
    monkeypatch.setattr(bench, "BENCHES", ROOT / "benches")
    with pytest.raises(MeasurementError, match="sine, tran and wrdata"):
        bench.thd_deck(Path("/h.spice"), Path("/n.spice"), "", 1, 4)


def test_spice_numbers():
    assert bench.number("7.35u") == pytest.approx(7.35e-6)
    assert bench.number("1.09375e6") == 1.09375e6
    assert bench.number("2Meg") == 2e6
    with pytest.raises(MeasurementError, match="not a number"):
        bench.number("7.35us")


def test_phased_top_drops_the_generator_and_takes_its_phases():
    phased = bench.phased_top((ROOT / "cells" / "pacsi.spice").read_text())
    assert phased.split("\n")[0] == ".subckt pacsi_phased vdd vss iref in out p1c p1 p2 p2b p2d"
    assert "pacsi_clkgen" not in phased and "cp1c p1c vss 10f" in phased
    assert phased.rstrip().endswith(".ends pacsi_phased")
    with pytest.raises(MeasurementError, match="pacsi_clkgen"):
        bench.phased_top(".subckt pacsi vdd vss iref in out clk\nxcore a b pacsi_core\n.ends pacsi\n")


def test_block_decks_hold_every_level():
    gates = {level: {"vgc": 0.65, "vgf": 0.66} for level in bench.fit.LEVELS_UA}
    read = bench.static_deck(Path("/h"), Path("/n"), "", "read", gates)
    assert read.count("\nop\n") == len(bench.fit.LEVELS_UA)
    assert "vp2 p2 0 dc {vdd}" in read and "vgc xdut.xcore.gc 0 dc {level_vgc}" in read
    fine = bench.fine_deck(Path("/h"), Path("/n"), "")
    assert [f"wrdata fine_{level}.dat" in fine for level in (50, 100, 150)] == [True] * 3
    staircase = bench.staircase_deck(Path("/h"), Path("/n"), "")
    assert "7.03e-07 62.5u" in staircase and "2.103e-06 150u" in staircase


def test_an_unknown_mode_fails(monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["model.py", "thd"])
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code == 1 and "usage: model.py [fit]" in capsys.readouterr().err
