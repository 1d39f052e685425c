"""Synthetic records of the common-mode drive bench."""

import math
from pathlib import Path

import numpy as np

from cases.rf_waves import write

FREQUENCY = 100e6
TONES = tuple(1e6 * tone for tone in (1, 3, 5, 7, 9, 11, 13, 15, 17, 19, 23, 27, 31, 37, 43, 53, 61, 71, 79))
GRID = 1e6
SETTLE = 1e-6
WINDOW = 1e-6
# the bench linearizes its window onto a uniform grid, a whole number of steps to each period
STEP = 1 / FREQUENCY / 100
TONE_V = 1e-3
TONE_A = 0.3e-6
DRIVE_V = 2.0
OUT_CM = 0.8

# amplifier side of the break, a source behind an impedance, and the admittance into V2D
AMPLIFIER_OHMS = 1.5e3 * (1 + 0.2j)
DEVICE_SIEMENS = 1 / (4e3 - 600j)


def two_pole(ugf, pm_deg, first_pole=1e6):
    """Gain and poles of A / ((1 + j f/p1)(1 + j f/p2)) with this crossover and phase margin."""
    second = math.radians(180 - pm_deg) - math.atan(ugf / first_pole)
    if not 0 < second < math.pi / 2:
        raise ValueError(f"no second pole gives {pm_deg} deg at {ugf:g} Hz above a pole at {first_pole:g} Hz")
    second_pole = ugf / math.tan(second)
    gain = abs((1 + 1j * ugf / first_pole) * (1 + 1j * ugf / second_pole))
    return gain, first_pole, second_pole


def two_pole_loop(ugf, pm_deg, first_pole=1e6):
    gain, first, second = two_pole(ugf, pm_deg, first_pole)
    return lambda f: gain / ((1 + 1j * f / first) * (1 + 1j * f / second))


def one_pole(gain_db, pole):
    gain = 10 ** (gain_db / 20)
    return lambda f: gain / (1 + 1j * f / pole)


def peaking_loop(gain=0.5, zero=2e6, poles=(10e6, 20e6)):
    """Below unity at the lowest tones, above it in the middle, below it again at the top."""
    return lambda f: gain * (1 + 1j * f / zero) / ((1 + 1j * f / poles[0]) * (1 + 1j * f / poles[1]))


def schroeder(count):
    return [-math.pi * index * (index - 1) / count for index in range(1, count + 1)]


def waveform(time, phasors, tones):
    """Sum of Re(X exp(j w t)) over the tones."""
    total = np.zeros_like(time)
    for value, tone in zip(phasors, tones):
        total += (value * np.exp(2j * np.pi * tone * time)).real
    return total


def loop_records(folder, loop, tones=TONES, order=None, drift_db=0.0, weak=None, share=0.0):
    """Voltage and current records of a loop whose gain is loop(f), and the tone file.

    The amplifier side drives V2A with -H v(V2D) behind AMPLIFIER_OHMS and the correction device
    side loads V2D with DEVICE_SIEMENS, so that the return ratio is H / (1 + Z Y).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tones = np.asarray(tones, dtype=float)
    time = SETTLE + STEP * np.arange(round(WINDOW / STEP) + 1)
    phases = np.array(schroeder(len(tones)))
    drive = DRIVE_V * 10 ** (drift_db / 20 * (time - SETTLE) / WINDOW)
    vout = drive * np.sin(2 * np.pi * FREQUENCY * time)
    feedthrough = 0.05 * np.sin(2 * np.pi * 2 * FREQUENCY * time + 0.3)

    # solve the break at each tone, with each injection as the bench applies it
    target = np.array([loop(tone) for tone in tones])
    amplifier = target * (1 + AMPLIFIER_OHMS * DEVICE_SIEMENS)
    denominator = 1 + amplifier + AMPLIFIER_OHMS * DEVICE_SIEMENS
    volts = TONE_V * np.exp(1j * (phases - np.pi / 2))
    amperes = TONE_A * np.exp(1j * (phases - np.pi / 2))
    if weak is not None:
        volts[weak] *= share
        amperes[weak] *= share
    vd1 = volts / denominator
    id1 = DEVICE_SIEMENS * vd1
    vd2 = AMPLIFIER_OHMS * amperes / denominator
    id2 = DEVICE_SIEMENS * vd2 - amperes

    columns = {"vout": vout, "vcm": OUT_CM + waveform(time, 0.2 * vd1, tones) + feedthrough}
    write(folder / "loop_voltage.dat", time, {
        **columns, "vd": 2.6 + waveform(time, vd1, tones) + feedthrough, "id": waveform(time, id1, tones),
        "vinj": waveform(time, volts, tones)})
    write(folder / "loop_current.dat", time, {
        **columns, "vd": 2.6 + waveform(time, vd2, tones) + feedthrough, "id": waveform(time, id2, tones),
        "iinj": waveform(time, amperes, tones)})
    listed = list(tones) if order is None else [tones[index] for index in order]
    write_tones(folder / "tones.txt", listed)
    return folder


def write_tones(path, tones):
    lines = ["# test tones in Hz, written by the bench"] + [f"{tone:.0f}" for tone in tones]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def crossing(loop, low=1e5, high=1e9):
    """Frequency where |loop| falls through unity, by bisection in log frequency, and its phase margin."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) >= 1:
            low = middle
        else:
            high = middle
    ugf = math.sqrt(low * high)
    return ugf, 180 + math.degrees(np.angle(loop(ugf)))
