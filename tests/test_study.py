"""Helpers of the pre-driver enable study: the deck's two runs and the settling time of a node"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("predriver_study", ROOT / "blocks" / "predriver" / "study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A stand-in for the netlisted enable bench and block"""
    netlist = tmp_path / "predriver.spice"
    netlist.write_text(".subckt predriver VDD VSS IBIAS INP INN OUTP OUTN EN\n.ends\n")
    deck = tmp_path / "predriver_enable.spice"
    deck.write_text("** sch_path: bench\nVDD vdd 0 {vdd}\n"
                    "VEN en 0 pwl(0 {held * vdd} 1e-07 {held * vdd} 1.01e-07 {vdd})\n"
                    "VSP sp 0 dc 0 sin(0 0.01 1e+08)\nXDUT vdd vss ib inp inn outp outn en predriver\n"
                    "**** begin user architecture code\n.param held = 1\n")
    monkeypatch.setattr(study, "NETLIST", netlist)
    monkeypatch.setattr(study, "BENCH", deck)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return deck


def test_deck_runs_the_held_sample_first_and_then_steps_it(bench):
    text = study.deck({"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27, "params": {"ibias": 1e-5}}, seed=4)
    lines = text.splitlines()
    held, step, stepped = (lines.index(line) for line in ("wrdata held.dat " + " ".join(
        f"s{index}" for index in range(len(study.NODES) + len(study.WINDOWS))), "alterparam held = 0",
        "wrdata nodes.dat " + " ".join(f"s{index}" for index in range(len(study.NODES) + len(study.WINDOWS)))))
    assert held < step < stepped
    assert lines.index("reset") == step + 1
    assert ".param held = 1" in lines
    assert ".option rshunt=1e12 seed=4" in lines
    print("deck: held run, alterparam, reset, stepped run, one seed")


def test_deck_drops_the_tone(bench):
    text = study.deck({"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27})
    assert "sin(" not in text


def test_deck_without_the_bench_fails(bench):
    bench.unlink()
    with pytest.raises(study.StudyError):
        study.deck({"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27})


def test_settle_time_by_hand():
    # 1 V stepping down to 0.1 V at 20 ns, then 0.004 V from 30 ns: within 5 mV of 0 from 30 ns
    time = np.arange(0, 50e-9, 1e-9)
    value = np.where(time < 20e-9, 1.0, np.where(time < 30e-9, 0.1, 0.004))
    assert study.settle_time(time, value, 0.0, 5e-3, 10e-9) == pytest.approx(20e-9)
    assert study.settle_time(time, value, 0.0, 0.2, 10e-9) == pytest.approx(10e-9)


def test_settle_time_of_a_node_never_within_the_band_is_none():
    time = np.arange(0, 50e-9, 1e-9)
    assert study.settle_time(time, np.full(time.shape, 0.3), 0.0, 5e-3, 0.0) is None


def test_settle_time_of_a_node_inside_from_the_start_is_zero():
    time = np.arange(0, 50e-9, 1e-9)
    assert study.settle_time(time, np.full(time.shape, 1e-3), 0.0, 5e-3, 0.0) == 0.0
