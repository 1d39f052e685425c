"""Common-mode loop under drive against known loop gains and broken records."""

import cmath
import importlib.util
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from cases import rf_loop as cases
from test_rf_measure import run as run_post
from pegab.rf import measure, waves

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "predriver.toml"



def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


benches = load("predriver_benches", ROOT / "blocks" / "predriver" / "benches.py")


def row(name):
    rows = {entry["name"]: entry for entry in tomllib.loads(CONFIG.read_text())["spec"]}
    return rows[name]


def run(folder, *options):
    """Exit status, figures and error text of the cmdrive post script."""
    return run_post("cmdrive", folder, *options)


def measured(folder):
    voltage = waves.read(folder / "loop_voltage.dat")
    current = waves.read(folder / "loop_current.dat")
    return measure.drive_loop(voltage, current, measure.read_tones(folder / "tones.txt"))


def refused(pattern, call, *args):
    with pytest.raises(measure.MeasureError, match=pattern) as caught:
        call(*args)
    print(f"refused: {caught.value}", flush=True)


def garble(path, row=7):
    lines = Path(path).read_text().splitlines()
    fields = lines[row].split()
    fields[2] = "2.6e-0x"
    lines[row] = " " + " ".join(fields)
    Path(path).write_text("\n".join(lines) + "\n")


# Tian's formula

def test_formula_is_the_ac_bench_formula():
    values = {"vd1": 0.31 - 0.12j, "id1": 2.1e-4 + 0.4e-4j, "vd2": 950 + 310j, "id2": -0.62 + 0.08j}
    lines = benches.tian("2", "vi2", "v2d", ("ac1", "ac2"))

    # evaluate the bench's lines after its four phasors, up to the loop gain
    for line in lines[4:]:
        name, expression = re.fullmatch(r"let (\w+) = (.+)", line).groups()
        if name == "t2":
            values[name] = eval(expression, {}, dict(values))
            break
        values[name] = eval(expression, {}, dict(values))
    ours = measure.tian(values["vd1"], values["id1"], values["vd2"], values["id2"])
    print(f"bench {values['t2']:.9g}, measure {ours:.9g}", flush=True)
    assert ours == pytest.approx(values["t2"], rel=1e-12)


def test_formula_recovers_the_return_ratio():
    gain = 2.4 * cmath.exp(-0.9j)
    amplifier = gain * (1 + cases.AMPLIFIER_OHMS * cases.DEVICE_SIEMENS)
    denominator = 1 + amplifier + cases.AMPLIFIER_OHMS * cases.DEVICE_SIEMENS
    vd1 = 1 / denominator
    vd2 = cases.AMPLIFIER_OHMS / denominator
    result = measure.tian(vd1, cases.DEVICE_SIEMENS * vd1, vd2, cases.DEVICE_SIEMENS * vd2 - 1)
    print(f"return ratio {gain:.6g}, Tian {result:.6g}", flush=True)
    assert result == pytest.approx(gain, rel=1e-12)


# crossing and margin

@pytest.mark.parametrize("ugf, pm_deg", [(6.3e6, 75.0), (8e6, 60.0), (20e6, 45.0)])
def test_two_pole_loop_by_hand(tmp_path, ugf, pm_deg):
    loop = cases.two_pole_loop(ugf, pm_deg)
    hand_ugf, hand_pm = cases.crossing(loop)
    result = measured(cases.loop_records(tmp_path, loop))
    low = 20 * np.log10(abs(loop(cases.TONES[0])))
    print(f"ugf {result.ugf:.6g} Hz (hand {hand_ugf:.6g}), pm {result.pm_deg:.3f} deg (hand {hand_pm:.3f}), "
          f"peak {result.peak_db:.3f} dB (hand {low:.3f}), out cm {result.out_cm:.4f} V", flush=True)
    assert hand_ugf == pytest.approx(ugf, rel=1e-9) and hand_pm == pytest.approx(pm_deg, abs=1e-9)
    assert result.ugf == pytest.approx(ugf, rel=1e-3)
    assert result.pm_deg == pytest.approx(pm_deg, abs=0.05)
    assert result.peak_db == pytest.approx(low, abs=1e-3)
    assert result.peak_frequency == cases.TONES[0]
    assert result.out_cm == pytest.approx(cases.OUT_CM, abs=1e-4)


def test_every_tone_by_hand(tmp_path):
    loop = cases.two_pole_loop(8e6, 60.0)
    result = measured(cases.loop_records(tmp_path, loop))
    hand = np.array([loop(tone) for tone in cases.TONES])
    error = np.max(np.abs(result.gain / hand - 1))
    print(f"largest error of the loop gain over {len(hand)} tones {error:.2e}", flush=True)
    assert error < 1e-3


@pytest.mark.parametrize("pm_deg, verdict", [(44.8, False), (45.2, True)])
def test_phase_margin_just_past_the_limit(tmp_path, pm_deg, verdict):
    cases.loop_records(tmp_path, cases.two_pole_loop(8e6, pm_deg))
    code, figures, _ = run(tmp_path)
    limit = row("cmfb_drive_pm")["min"]
    assert code == 0
    assert figures["cmfb_drive_pm_deg"] == pytest.approx(pm_deg, abs=0.02)
    print(f"cmfb_drive_pm_deg {figures['cmfb_drive_pm_deg']:.3f} against at least {limit}", flush=True)
    assert (figures["cmfb_drive_pm_deg"] >= limit) is verdict


@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_first_fall_through_unity_in_any_order(tmp_path, order):
    loop = cases.peaking_loop()
    count = len(cases.TONES)
    indices = {"rising": list(range(count)), "falling": list(range(count))[::-1],
               "shuffled": list(np.random.default_rng(3).permutation(count))}[order]
    hand_ugf, hand_pm = cases.crossing(loop, low=10e6, high=1e9)
    cases.loop_records(tmp_path, loop, order=indices)
    print(f"tones listed {order}: {(tmp_path / 'tones.txt').read_text().split()[9:13]} ...", flush=True)
    code, figures, _ = run(tmp_path)
    print(f"hand {hand_ugf:.6g} Hz and {hand_pm:.3f} deg", flush=True)
    assert code == 0
    assert abs(loop(cases.TONES[0])) < 1
    assert figures["cmfb_drive_ugf_hz"] == pytest.approx(hand_ugf, rel=2e-3)
    assert figures["cmfb_drive_pm_deg"] == pytest.approx(hand_pm, abs=0.2)


@pytest.mark.parametrize("gain_db, pole", [(-3.0, 5e6), (12.0, 1e9)])
def test_loop_that_never_crosses_unity_fails(tmp_path, gain_db, pole):
    loop = cases.one_pole(gain_db, pole)
    cases.loop_records(tmp_path, loop)
    code, figures, error = run(tmp_path)
    peak = max(20 * np.log10(abs(loop(tone))) for tone in cases.TONES)
    assert code == 1
    assert "error: measure cmdrive: the loop gain never falls through unity between 1e+06 and 7.9e+07 Hz" in error
    assert figures["cmfb_drive_peak_db"] == pytest.approx(peak, abs=1e-3)
    assert "cmfb_drive_pm_deg" not in figures and "cmfb_drive_ugf_hz" not in figures


# settling of the drive

@pytest.mark.parametrize("drift_db, verdict", [(0.045, True), (0.055, False)])
def test_drive_drift_just_past_the_limit(tmp_path, drift_db, verdict):
    cases.loop_records(tmp_path, cases.two_pole_loop(8e6, 60.0), drift_db=drift_db)
    code, figures, error = run(tmp_path)
    if verdict:
        assert code == 0 and "cmfb_drive_pm_deg" in figures
        return
    assert code == 1 and not figures
    assert "error: measure cmdrive: " in error and "the bias has not settled" in error


# broken records

@pytest.mark.parametrize("name", ["loop_voltage.dat", "loop_current.dat", "tones.txt"])
def test_missing_record_fails(tmp_path, name):
    cases.loop_records(tmp_path, cases.two_pole_loop(8e6, 60.0))
    (tmp_path / name).unlink()
    code, figures, error = run(tmp_path)
    assert code == 1 and not figures
    assert f"error: measure cmdrive: {tmp_path / name}: no such file" in error


@pytest.mark.parametrize("name", ["loop_voltage.dat", "loop_current.dat"])
def test_garbled_record_fails(tmp_path, name):
    cases.loop_records(tmp_path, cases.two_pole_loop(8e6, 60.0))
    garble(tmp_path / name)
    code, figures, error = run(tmp_path)
    assert code == 1 and not figures
    assert "error: measure cmdrive: " in error and "is not a number in the form wrdata prints" in error
    assert "Traceback" not in error


@pytest.mark.parametrize("name", ["loop_voltage.dat", "loop_current.dat"])
def test_record_cut_short_fails(tmp_path, name):
    cases.loop_records(tmp_path, cases.two_pole_loop(8e6, 60.0))
    text = (tmp_path / name).read_text()
    (tmp_path / name).write_text(text[: len(text) // 2])
    code, figures, error = run(tmp_path)
    assert code == 1 and not figures
    assert "error: measure cmdrive: " in error and "Traceback" not in error


@pytest.mark.parametrize("name, vector", [("loop_voltage.dat", "vinj"), ("loop_current.dat", "iinj"),
                                          ("loop_voltage.dat", "id"), ("loop_current.dat", "vout")])
def test_record_without_a_vector_fails(tmp_path, name, vector):
    cases.loop_records(tmp_path, cases.two_pole_loop(8e6, 60.0))
    record = waves.read(tmp_path / name)
    kept = {key: values for key, values in record.vectors.items() if key != vector}
    cases.write(tmp_path / name, record.time, kept)
    code, figures, error = run(tmp_path)
    assert code == 1 and not figures
    assert f"lacks {vector}" in error


@pytest.mark.parametrize("share, verdict", [(0.0, False), (0.9e-3, False), (1.1e-3, True)])
def test_weak_tone_in_the_injection(tmp_path, share, verdict):
    loop = cases.two_pole_loop(8e6, 60.0)
    folder = cases.loop_records(tmp_path, loop, weak=4, share=share)
    if not verdict:
        refused(r"vinj at 9e\+06 Hz is .* the tone is missing", measured, folder)
        return
    result = measured(folder)
    print(f"9 MHz at {share:g} of the other tones: {abs(result.gain[4]):.5f} against {abs(loop(9e6)):.5f}",
          flush=True)
    assert result.gain[4] == pytest.approx(loop(9e6), rel=1e-3)


@pytest.mark.parametrize("tones, pattern", [
    ("1000000\n3000000\n50000000\n", "tone at 5e\\+07 Hz is its own image"),
    ("1000000\n30000000\n70000000\n", "images of each other"),
    ("1000000\n100000000\n", "harmonic of the 1e\\+08 Hz drive"),
    ("1000000\n3000000\n103000000\n", "lie a harmonic of the 1e\\+08 Hz drive apart"),
    ("1000000\n3000000\n3000000\n", "written twice"),
    ("1000000\n3500000.5\n", "not a positive whole number of hertz"),
    ("1000000\n3 MHz\n", "'3 MHz' is not a number"),
    ("1000000\n", "1 tones, at least 2 needed"),
])
def test_garbled_tone_file_fails(tmp_path, tones, pattern):
    cases.loop_records(tmp_path, cases.two_pole_loop(8e6, 60.0))
    (tmp_path / "tones.txt").write_text(tones)
    code, figures, error = run(tmp_path)
    assert code == 1 and not figures
    assert re.search(pattern, error), error


def test_tones_off_the_window_fail(tmp_path):
    cases.loop_records(tmp_path, cases.two_pole_loop(8e6, 60.0))
    cases.write_tones(tmp_path / "tones.txt", [1e6, 3e6, 4.5e6])
    code, figures, error = run(tmp_path)
    assert code == 1 and not figures
    assert "the record holds 0.500 periods of 500000 Hz, 1 asked" in error


# options

@pytest.mark.parametrize("option, message", [
    ("--periods=0", "--periods 0 is not a positive whole number"),
    ("--periods=1.5", "--periods 1.5 is not a positive whole number"),
    ("--periods=2", "the record holds 1.000 periods of 1e+06 Hz, 2 asked"),
    ("--frequency=nan", "--frequency nan is not finite"),
    ("--frequency=0", "--frequency 0 is not positive"),
    ("--frequency=100000000.5", "the drive at 1e+08 Hz is not a whole number of hertz"),
    ("--drift-db=0", "--drift-db 0 is not positive"),
    ("--drift-db=inf", "--drift-db inf is not finite"),
])
def test_option_out_of_range_fails(tmp_path, option, message):
    cases.loop_records(tmp_path, cases.two_pole_loop(8e6, 60.0))
    code, figures, error = run(tmp_path, option)
    assert code == 1 and not figures
    assert f"error: measure cmdrive: " in error and message in error and "Traceback" not in error


@pytest.mark.parametrize("option", ["--periods=1", "--frequency=1e8", "--drift-db=0.05"])
def test_option_inside_its_range_passes(tmp_path, option):
    cases.loop_records(tmp_path, cases.two_pole_loop(8e6, 60.0))
    code, figures, _ = run(tmp_path, option)
    assert code == 0 and "cmfb_drive_pm_deg" in figures


# the bench

def test_bench_tones_match_the_records():
    assert benches.DRIVE_TONES_HZ == cases.TONES
    assert benches.DRIVE_WINDOW_S == cases.WINDOW and benches.DRIVE_SETTLE_S == cases.SETTLE
    base = measure.tone_grid(list(benches.DRIVE_TONES_HZ), benches.TONE_HZ)
    print(f"tone grid {base:g} Hz, window {benches.DRIVE_WINDOW_S * base:g} periods of it", flush=True)
    assert base == benches.DRIVE_GRID_HZ
    assert benches.DRIVE_WINDOW_S * base == measure.GRID_PERIODS
    assert benches.STEP_S <= 0.01 / benches.TONE_HZ


def test_bench_holds_the_last_p1db_level():
    text = benches.drive_loop_bench()
    side = benches.amplitude(benches.SWEEP_LEVELS_DBM[-1])
    sources = re.findall(r"name=VS([PN]r?) value=\"dc 0 sin\(0 (\S+) 1e\+08\)\"", text)
    print(f"sources {sources}, {side:.6g} V a side", flush=True)
    assert sorted(name for name, _ in sources) == ["N", "Nr", "P", "Pr"]
    assert all(abs(abs(float(value)) - side) < 1e-5 for _, value in sources)
    assert "wrdata loop_voltage.dat" in text and "wrdata loop_current.dat" in text


# an ideal loop in ngspice, by the ac bench's method and by the drive bench's

RING_OHMS = 10e3
RING_LOAD_OHMS = 40e3
RING_POLES_HZ = (2e6, 30e6)
RING_GAIN = 4.0


def ring_deck():
    """Two transconductance stages in a ring, opened with the drive bench's injections, and a
    100 MHz tone on a load of its own for the drift check"""
    first, second = RING_POLES_HZ
    inner = RING_OHMS * RING_LOAD_OHMS / (RING_OHMS + RING_LOAD_OHMS)
    gm = math.sqrt(RING_GAIN / (RING_OHMS * inner))
    stop = benches.DRIVE_SETTLE_S + benches.DRIVE_WINDOW_S
    tran = f"tran {benches.STEP_S:g} {stop:g} {benches.DRIVE_SETTLE_S:g} {benches.STEP_S:g}"
    common = ["let vout = v(outp)", "let vcm = v(n1)", "let vd = v(v2d)", "let id = -i(vi2)"]
    lines = [
        "ideal loop under the drive bench's injections",
        "VKV kv 0 dc 1",
        "VKI ki 0 dc 0",
        f"BV2 v2d x2 V = v(kv) * {benches.multitone(benches.DRIVE_TONES_HZ, benches.DRIVE_TONE_V)}",
        "VI2 x2 v2a dc 0 ac 0",
        f"BI2 0 j2 I = v(ki) * {benches.multitone(benches.DRIVE_TONES_HZ, benches.DRIVE_TONE_A)}",
        "VJ2 j2 v2d dc 0",
        "II2 0 v2d dc 0 ac 0",
        f"R3 v2d 0 {RING_LOAD_OHMS:g}",
        f"G1 0 n1 v2d 0 {gm:g}",
        f"R1 n1 0 {RING_OHMS:g}",
        f"C1 n1 0 {1 / (2 * math.pi * first * RING_OHMS):g}",
        f"G2 v2a 0 n1 0 {gm:g}",
        f"R2 v2a 0 {RING_OHMS:g}",
        f"C2 v2a 0 {1 / (2 * math.pi * second * inner):g}",
        f"VOUT outp 0 dc 0 sin(0 1 {benches.TONE_HZ:g})",
        ".control",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "alter @vi2[acmag] = 1", "ac dec 50 100k 1g",
        "alter @vi2[acmag] = 0", "alter @ii2[acmag] = 1", "ac dec 50 100k 1g", "alter @ii2[acmag] = 0",
    ]
    lines += benches.tian("2", "vi2", "v2d", ("ac1", "ac2"))
    lines += ["meas ac cmfb_ugf_hz when m2=1 fall=1", "meas ac cmfb_phase find p2 when m2=1 fall=1",
              "let cmfb_pm_deg = 180 + cmfb_phase", "print cmfb_pm_deg"]
    lines += [tran, *common, "let vinj = v(v2d) - v(v2a)"]
    lines += benches.window_record("loop_voltage.dat", ("vout", "vcm", "vd", "id", "vinj"))
    lines += ["alter vkv dc = 0", "alter vki dc = 1", tran, *common, "let iinj = i(vj2)"]
    lines += benches.window_record("loop_current.dat", ("vout", "vcm", "vd", "id", "iinj"))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_ideal_loop_in_ngspice_against_the_ac_method(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    (tmp_path / "ring.sp").write_text(ring_deck())
    cases.write_tones(tmp_path / "tones.txt", benches.DRIVE_TONES_HZ)

    # run both methods in one deck
    print(f"ngspice {tmp_path / 'ring.sp'}", flush=True)
    result = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    ac = {name: float(value) for name, value in
          re.findall(r"^(cmfb_ugf_hz|cmfb_pm_deg)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)}
    assert set(ac) == {"cmfb_ugf_hz", "cmfb_pm_deg"}, result.stdout[-2000:]

    # measure the transients
    code, figures, _ = run(tmp_path)
    assert code == 0
    print(f"ac {ac['cmfb_ugf_hz']:.6g} Hz and {ac['cmfb_pm_deg']:.3f} deg, transients "
          f"{figures['cmfb_drive_ugf_hz']:.6g} Hz and {figures['cmfb_drive_pm_deg']:.3f} deg", flush=True)
    assert figures["cmfb_drive_ugf_hz"] == pytest.approx(ac["cmfb_ugf_hz"], rel=2e-3)
    assert figures["cmfb_drive_pm_deg"] == pytest.approx(ac["cmfb_pm_deg"], abs=0.2)
