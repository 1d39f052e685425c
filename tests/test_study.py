"""Helpers of the pre-driver enable study: the split of the enable bench and the period mean"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("predriver_study", ROOT / "blocks" / "predriver" / "study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

from pegab.rf import waves  # noqa: E402

BODY = """VDD vdd 0 {vdd}
VSSr vssr 0 0
IBr vdd ibr {ibias}
RLr outpr outnr 100 m=1
VSS vss 0 0
IB vdd ib pwl(0 0 1e-07 0 1.01e-07 {ibias})
RL outp outn 100 m=1
XREF vdd vssr ibr inpr innr outpr outnr enr predriver
XDUT vdd vss ib inp inn outp outn en predriver"""


def test_stepped_only_drops_the_held_copy_and_its_harness():
    kept = study.stepped_only(BODY).splitlines()
    assert kept == ["VDD vdd 0 {vdd}", "VSS vss 0 0", "IB vdd ib pwl(0 0 1e-07 0 1.01e-07 {ibias})",
                    "RL outp outn 100 m=1", "XDUT vdd vss ib inp inn outp outn en predriver"]


def test_stepped_only_keeps_an_element_whose_name_ends_in_r_alone():
    # RTERr has no RTER beside it, so it is not part of the held copy's harness
    kept = study.stepped_only(BODY + "\nRTERr a b 1k").splitlines()
    assert "RTERr a b 1k" in kept


@pytest.mark.parametrize("body", [BODY.replace("XREF", "XONE"), BODY.replace("XDUT", "XTWO"), ""])
def test_stepped_only_without_the_pair_fails(body):
    with pytest.raises(study.StudyError):
        study.stepped_only(body)


def record(time, **vectors):
    return waves.Record(Path("made.dat"), np.asarray(time), {name: np.asarray(value) for name, value in vectors.items()})


def test_period_mean_of_a_tone_on_a_level():
    # 1.5 V plus a 0.3 V tone at 100 MHz: the mean over one whole period is 1.5 V
    time = np.arange(0, 40e-9, 5e-11)
    made = record(time, x=1.5 + 0.3 * np.sin(2 * math.pi * 1e8 * time + 0.4))
    assert study.period_mean(made, "x", 12.3e-9) == pytest.approx(1.5, abs=1e-4)


def test_period_mean_of_a_ramp_is_its_middle():
    time = np.arange(0, 40e-9, 5e-11)
    made = record(time, x=time * 1e8)
    assert study.period_mean(made, "x", 20e-9) == pytest.approx(2.5, abs=1e-3)


@pytest.mark.parametrize("start", [-1e-9, 31e-9])
def test_period_mean_outside_the_record_fails(start):
    time = np.arange(0, 40e-9, 5e-11)
    with pytest.raises(study.StudyError):
        study.period_mean(record(time, x=time), "x", start)


def test_period_mean_of_a_missing_vector_fails():
    time = np.arange(0, 40e-9, 5e-11)
    with pytest.raises(waves.WaveError):
        study.period_mean(record(time, x=time), "y", 0.0)


def test_sample_count_out_of_range_is_refused():
    with pytest.raises(SystemExit):
        study.main(["--samples", "0"])
    with pytest.raises(SystemExit):
        study.main(["--samples", "3", "--jobs", "9"])
