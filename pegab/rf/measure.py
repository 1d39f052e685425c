"""RF figures of the pre-driver benches."""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import waves

FREQUENCY = 100e6
TONES = (95e6, 105e6)
LOAD_OHMS = 100.0
PERIODS = 10
TWO_TONE_PERIODS = 2
DRIFT_DB = 0.05
COMPRESSION_DB = 1.0
STEP_DB = 0.5
SMALL_SIGNAL_LEVELS = 3
AC_AGREEMENT_DB = 0.1
TONE_DBM = 0.0
TONE_WINDOW_DB = 0.5
SETTLE_DB = 0.5
END_DB = 0.1
GRID_PERIODS = 1

# a tone's injection below this share of the largest one counts as missing
INJECTION_SHARE = 1e-3

# vector names a bench writes
INPUT = ("vin", "iin")
OUTPUT = "vout"
SUPPLIES = (("vdd", "idd"), ("vbias", "ibias"))
ENABLE = "ven"
LOOP = ("vd", "id")
COMMON_MODE = "vcm"
VOLTAGE_INJECTION = "vinj"
CURRENT_INJECTION = "iinj"

# pin of each supply current
PINS = {"idd": "VDD", "ibias": "IBIAS"}

# numeric options, and whether each must be positive
NUMBERS = {"frequency": True, "f1": True, "f2": True, "load": True, "drift_db": True, "tone_dbm": False,
           "tone_window_db": True, "vdd": True}

# file names in the run folder
FILES = {
    "ac": "ac.dat",
    "levels": "levels.txt",
    "twotone": "twotone.dat",
    "enable": "enable.dat",
    "enable_high": "enable_high.dat",
    "efficiency": "efficiency.dat",
    "loop_voltage": "loop_voltage.dat",
    "loop_current": "loop_current.dat",
    "tones": "tones.txt",
}


class MeasureError(RuntimeError):
    pass


@dataclass
class Point:
    """Powers of one record at one drive level, in watts."""
    name: str
    pin: float
    pout: float
    pdc: float = None
    idd: float = None
    idd_fundamental: float = None

    @property
    def gain_db(self):
        return 10 * math.log10(self.pout / self.pin)


@dataclass
class Compression:
    op1db_dbm: float
    ip1db_dbm: float
    small_signal_db: float
    pdc: float
    de_pct: float
    pae_pct: float
    below: str
    above: str


@dataclass
class TwoTone:
    im3_dbc: float
    lower_dbc: float
    upper_dbc: float
    side: str
    tone_dbm: tuple


@dataclass
class Enable:
    t_enable: float
    crossing: float
    reference: float
    end_db: float


@dataclass
class Loop:
    tones: np.ndarray
    gain: np.ndarray
    phase_deg: np.ndarray
    peak_db: float
    peak_frequency: float
    out_cm: float
    ugf: float = None
    pm_deg: float = None


def read(path, names):
    try:
        return waves.read(path, names)
    except waves.WaveError as error:
        raise MeasureError(str(error)) from None


def settled(record, frequency, periods, drift_limit, base=None):
    """Fail when the output's amplitude still moves across the window."""
    if not 0 < drift_limit < math.inf:
        raise MeasureError(f"drift limit {drift_limit} dB is not positive and finite")
    try:
        drift = waves.drift_db(record.time, record[OUTPUT], frequency, periods, base)
    except waves.WaveError as error:
        raise MeasureError(f"{record.path}: {error}") from None
    if abs(drift) > drift_limit:
        raise MeasureError(f"{record.path}: the output amplitude moves {drift:+.3f} dB across the last "
                           f"{periods} periods, more than {drift_limit} dB; the bias has not settled")


def positive(value, what, path, hint):
    if not value > 0:
        raise MeasureError(f"{path}: {what} is {value:.6g} W, not positive; {hint}")
    return value


def point(record, frequency=FREQUENCY, periods=PERIODS, load=LOAD_OHMS, drift_limit=DRIFT_DB,
          pins=SUPPLIES, has_input=True):
    """Input, output and supply power of one record."""
    settled(record, frequency, periods, drift_limit)
    time = record.time
    try:
        pout = waves.resistor_power(time, record[OUTPUT], load, frequency, periods)
        pin = waves.port_power(time, record[INPUT[0]], record[INPUT[1]], frequency, periods) if has_input else 0.0
        result = Point(record.path.name, pin, pout)
        powers = {current: waves.dc_power(time, record[voltage], record[current], frequency, periods)
                  for voltage, current in pins}
        if pins:
            result.pdc = sum(powers.values())
            result.idd = waves.mean(time, record[SUPPLIES[0][1]], frequency, periods)
            result.idd_fundamental = waves.amplitude(time, record[SUPPLIES[0][1]], frequency, periods)
    except waves.WaveError as error:
        raise MeasureError(f"{record.path}: {error}") from None

    # check signs
    positive(pout, "the output power", record.path, "vout carries no tone")
    if has_input:
        positive(pin, "the power into the input port", record.path, "iin must flow into the port")
    for voltage, current in pins:
        if powers[current] < 0:
            raise MeasureError(f"{record.path}: the DC power into the {PINS[current]} pin, the mean of {voltage} "
                               f"times {current}, is {powers[current]:.6g} W; {current} must flow into the pin, "
                               "not out of it")
    if pins:
        positive(result.pdc, "the supply power", record.path, "the supply currents must flow into the pins")
    return result


def efficiencies(pout, pin, pdc, path):
    """Drain efficiency (5.6) and PAE (5.7) in percent."""
    de = 100 * pout / pdc
    pae = 100 * (pout - pin) / pdc
    if de > 100:
        raise MeasureError(f"{path}: drain efficiency {de:.4g} % is above 100 %; "
                           "a supply current is off by a unit or misses a pin")
    return de, pae


def gain(record, frequency=FREQUENCY, periods=PERIODS, load=LOAD_OHMS, drift_limit=DRIFT_DB):
    """Power gain 10 log(Pout/Pin) (5.1)."""
    return point(record, frequency, periods, load, drift_limit, pins=())


def read_levels(path):
    """(record file, nominal level in dBm) rows of a level file, in rising order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected 'FILE LEVEL_DBM', got {line.strip()!r}")
        try:
            level = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: level {fields[1]!r} is not a number") from None
        if not math.isfinite(level):
            raise MeasureError(f"{path}:{number}: level {fields[1]!r} is not finite")
        if rows and level <= rows[-1][1]:
            raise MeasureError(f"{path}:{number}: level {level:g} dBm does not rise from {rows[-1][1]:g} dBm")
        rows.append((fields[0], level))
    if len(rows) < SMALL_SIGNAL_LEVELS + 1:
        raise MeasureError(f"{path}: {len(rows)} levels, at least {SMALL_SIGNAL_LEVELS + 1} needed")
    return rows


def compression(levels, points, ac_gain_db, path="sweep"):
    """Output P1dB, interpolated in dB between the two levels that bracket 1 dB of compression."""
    if len(levels) != len(points) or len(points) < SMALL_SIGNAL_LEVELS + 1:
        raise MeasureError(f"{path}: {len(points)} levels, at least {SMALL_SIGNAL_LEVELS + 1} needed")
    pin = np.array([waves.dbm(entry.pin) for entry in points])
    pout = np.array([waves.dbm(entry.pout) for entry in points])
    gains = pout - pin

    # check the input power rises with the level
    falls = np.flatnonzero(np.diff(pin) <= 0)
    if falls.size:
        index = falls[0] + 1
        raise MeasureError(f"{path}: the input power at {points[index].name} ({pin[index]:.3f} dBm) "
                           f"does not rise from {points[index - 1].name} ({pin[index - 1]:.3f} dBm)")

    # take the small-signal gain from the lowest levels
    if gains[0] - ac_gain_db <= -COMPRESSION_DB:
        raise MeasureError(f"{path}: the sweep is already compressed at its first level, {levels[0]:g} dBm, "
                           f"{ac_gain_db - gains[0]:.3f} dB below the ac gain")
    small = float(np.mean(gains[:SMALL_SIGNAL_LEVELS]))
    if abs(small - ac_gain_db) > AC_AGREEMENT_DB:
        raise MeasureError(f"{path}: the small-signal gain of the sweep, {small:.3f} dB, differs from the ac "
                           f"gain, {ac_gain_db:.3f} dB, by more than {AC_AGREEMENT_DB} dB")
    drop = gains - small

    # find the first compressed level
    compressed = np.flatnonzero(drop <= -COMPRESSION_DB)
    if not compressed.size:
        deepest = int(np.argmin(drop))
        raise MeasureError(f"{path}: the sweep never compresses by {COMPRESSION_DB:g} dB; the most is "
                           f"{-drop[deepest]:.3f} dB at {levels[deepest]:g} dBm")
    above = int(compressed[0])
    if above < SMALL_SIGNAL_LEVELS:
        raise MeasureError(f"{path}: the sweep starts compressed; level {levels[above]:g} dBm, one of the "
                           f"{SMALL_SIGNAL_LEVELS} lowest, is {-drop[above]:.3f} dB below their mean gain")
    below = above - 1
    step = levels[above] - levels[below]
    if step > STEP_DB + 1e-9:
        raise MeasureError(f"{path}: levels {levels[below]:g} and {levels[above]:g} dBm bracket compression "
                           f"with a {step:g} dB step, more than {STEP_DB:g} dB")

    # interpolate in dB between the bracketing levels
    fraction = (drop[below] + COMPRESSION_DB) / (drop[below] - drop[above])
    op1db = pout[below] + fraction * (pout[above] - pout[below])
    ip1db = pin[below] + fraction * (pin[above] - pin[below])
    de = pae = pdc = None
    if points[below].pdc is not None:
        pdc = float(points[below].pdc + fraction * (points[above].pdc - points[below].pdc))
        de, pae = efficiencies(waves.watts(op1db), waves.watts(ip1db), pdc, path)
    return Compression(float(op1db), float(ip1db), small, pdc, de, pae,
                       points[below].name, points[above].name)


def sweep(folder, level_file=FILES["levels"], ac_file=FILES["ac"], frequency=FREQUENCY, periods=PERIODS,
          load=LOAD_OHMS, drift_limit=DRIFT_DB, report=print):
    """Output P1dB, drain efficiency and PAE of a power sweep."""
    folder = Path(folder)
    reference = gain(read(folder / ac_file, INPUT + (OUTPUT,)), frequency, periods, load, drift_limit)
    report(f"ac {reference.name}: gain {reference.gain_db:.3f} dB")
    levels = read_levels(folder / level_file)
    names = INPUT + (OUTPUT,) + tuple(name for pair in SUPPLIES for name in pair)
    points = []
    for name, level in levels:
        entry = point(read(folder / name, names), frequency, periods, load, drift_limit)
        report(f"level {level:g} dBm {name}: pin {waves.dbm(entry.pin):.3f} dBm, "
               f"pout {waves.dbm(entry.pout):.3f} dBm, gain {entry.gain_db:.3f} dB, pdc {entry.pdc * 1e3:.4f} mW")
        points.append(entry)
    return compression([level for _, level in levels], points, reference.gain_db, folder / level_file)


def two_tone(record, tones=TONES, periods=TWO_TONE_PERIODS, load=LOAD_OHMS, drift_limit=DRIFT_DB,
             tone_dbm=TONE_DBM, tone_window=TONE_WINDOW_DB):
    """IM3 by 5.8 and 5.9, the worse side."""
    low, high = sorted(tones)
    if not 0 < low < high < math.inf or any(tone != round(tone) for tone in tones):
        raise MeasureError(f"tones {low:g} and {high:g} Hz must be distinct whole numbers of hertz")
    if not 0 < tone_window < math.inf or not math.isfinite(tone_dbm):
        raise MeasureError(f"a tone window of {tone_window} dB around {tone_dbm} dBm is not positive and finite")
    base = math.gcd(round(low), round(high))
    lower, upper = 2 * low - high, 2 * high - low
    if lower <= 0:
        raise MeasureError(f"tones {low:g} and {high:g} Hz put the lower IM3 product at {lower:g} Hz")
    for tone in (low, high):
        settled(record, tone, periods, drift_limit, base)
    try:
        power = {frequency: waves.resistor_power(record.time, record[OUTPUT], load, frequency, periods, base)
                 for frequency in (lower, low, high, upper)}
    except waves.WaveError as error:
        raise MeasureError(f"{record.path}: {error}") from None

    # check the tone levels
    levels = tuple(waves.dbm(positive(power[tone], f"the tone at {tone:g} Hz", record.path, "vout carries no tone"))
                   for tone in (low, high))
    for tone, level in zip((low, high), levels):
        if abs(level - tone_dbm) > tone_window:
            raise MeasureError(f"{record.path}: the tone at {tone:g} Hz is {level:.3f} dBm at the output, "
                               f"not within {tone_window:g} dB of {tone_dbm:g} dBm")

    # compare each product with its neighbouring tone
    for frequency in (lower, upper):
        if not power[frequency] > 0:
            raise MeasureError(f"{record.path}: no IM3 product at {frequency:g} Hz")
    lower_dbc = 10 * math.log10(power[lower] / power[low])
    upper_dbc = 10 * math.log10(power[upper] / power[high])
    worse, side = max((lower_dbc, "lower"), (upper_dbc, "upper"))
    if worse >= 0:
        raise MeasureError(f"{record.path}: the {side} IM3 product is {worse:+.3f} dBc, not below its tone")
    return TwoTone(worse, lower_dbc, upper_dbc, side, levels)


def crossing(time, values, threshold):
    """First time values rise through threshold, interpolated."""
    if values[0] >= threshold:
        raise MeasureError(f"EN starts at {values[0]:.4g} V, not below VDD/2 = {threshold:.4g} V")
    above = np.flatnonzero(values >= threshold)
    if not above.size:
        raise MeasureError(f"EN never reaches VDD/2 = {threshold:.4g} V")
    index = above[0]
    fraction = (threshold - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def enable_time(record, high, vdd, frequency=FREQUENCY, periods=PERIODS, drift_limit=DRIFT_DB,
                settle_db=SETTLE_DB, end_db=END_DB):
    """Time from EN at VDD/2 until the amplitude per period stays within settle_db of the EN-high run."""
    if not vdd > 0:
        raise MeasureError(f"VDD {vdd:g} V is not positive")
    settled(high, frequency, periods, drift_limit)
    try:
        reference = waves.amplitude(high.time, high[OUTPUT], frequency, periods)
    except waves.WaveError as error:
        raise MeasureError(f"{high.path}: {error}") from None
    if not reference > 0:
        raise MeasureError(f"{high.path}: the EN-high run has no output at {frequency:g} Hz")

    # cut the enable run into periods, one of them before EN rises
    time = record.time
    try:
        rise = crossing(time, record[ENABLE], vdd / 2)
    except MeasureError as error:
        raise MeasureError(f"{record.path}: {error}") from None
    period = 1.0 / frequency
    if rise - period < time[0]:
        raise MeasureError(f"{record.path}: EN rises at {rise * 1e9:.3f} ns, less than one period "
                           "after the record starts")
    count = int(math.floor((time[-1] - rise) / period * (1 + 1e-9)))
    if count < 2:
        raise MeasureError(f"{record.path}: the record holds {count} whole periods after EN rises")
    starts = rise + period * np.arange(-1, count)
    try:
        amplitudes = waves.period_amplitudes(time, record[OUTPUT], frequency, starts)
    except waves.WaveError as error:
        raise MeasureError(f"{record.path}: {error}") from None
    with np.errstate(divide="ignore"):
        deviation = np.abs(20 * np.log10(amplitudes / reference))

    # check both ends of the window
    if deviation[0] <= settle_db:
        raise MeasureError(f"{record.path}: the output is already within {settle_db:g} dB of the EN-high run "
                           "in the period before EN rises")
    if deviation[-1] > end_db:
        raise MeasureError(f"{record.path}: the last period ends {deviation[-1]:.3f} dB from the EN-high run, "
                           f"more than {end_db:g} dB; the output has not settled within the window")

    # interpolate between period centres around the last one outside the band
    centres = starts + period / 2
    centres[0] = rise
    last = int(np.flatnonzero(deviation > settle_db)[-1])
    outside, inside = deviation[last], deviation[last + 1]
    fraction = (outside - settle_db) / (outside - inside) if math.isfinite(outside) else 1.0
    settle = centres[last] + fraction * (centres[last + 1] - centres[last])
    return Enable(float(settle - rise), rise, reference, float(deviation[-1]))


def read_tones(path):
    """Test tones of a loop record in Hz, one a row, in the order written."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    tones = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        try:
            tone = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: tone {text!r} is not a number") from None
        if not 0 < tone < math.inf or tone != round(tone):
            raise MeasureError(f"{path}:{number}: tone {text} Hz is not a positive whole number of hertz")
        if tone in tones:
            raise MeasureError(f"{path}:{number}: tone {tone:g} Hz is written twice")
        tones.append(tone)
    if len(tones) < 2:
        raise MeasureError(f"{path}: {len(tones)} tones, at least 2 needed")
    return tones


def tone_grid(tones, frequency):
    """Common grid of the tones and the drive, refusing a tone that meets another's image."""
    if frequency != round(frequency):
        raise MeasureError(f"the drive at {frequency:g} Hz is not a whole number of hertz")
    drive = round(frequency)
    for tone in tones:
        if round(tone) % drive == 0:
            raise MeasureError(f"the tone at {tone:g} Hz is a harmonic of the {frequency:g} Hz drive")

    # the drive mixes each tone to n F - f, which must miss every tone
    for first in tones:
        if 2 * round(first) % drive == 0:
            raise MeasureError(f"the tone at {first:g} Hz is its own image about a harmonic of the "
                               f"{frequency:g} Hz drive")
        for second in tones:
            if first != second and (round(first) + round(second)) % drive == 0:
                raise MeasureError(f"the tones at {first:g} and {second:g} Hz are images of each other about "
                                   f"a harmonic of the {frequency:g} Hz drive")
            if first != second and (round(first) - round(second)) % drive == 0:
                raise MeasureError(f"the tones at {first:g} and {second:g} Hz lie a harmonic of the "
                                   f"{frequency:g} Hz drive apart")
    return float(math.gcd(drive, *(round(tone) for tone in tones)))


def tian(vd1, id1, vd2, id2):
    """Loop gain from a voltage run and a current run, as the cmloop bench writes it."""
    delta = vd1 * id2 - vd2 * id1
    forward = id2 / delta - 1
    source = -vd2 / delta
    load = id1 / vd1
    return forward / (1 + source * load)


def tone_phasors(record, names, tones, base, periods, injection):
    """Phasors of the named vectors at each tone, over the injection's phasor there."""
    try:
        injected = np.array([waves.phasor(record.time, record[injection], tone, periods, base) for tone in tones])
        values = [np.array([waves.phasor(record.time, record[name], tone, periods, base) for tone in tones])
                  for name in names]
    except waves.WaveError as error:
        raise MeasureError(f"{record.path}: {error}") from None
    largest = float(np.max(np.abs(injected)))
    if not largest > 0:
        raise MeasureError(f"{record.path}: {injection} carries none of the tones")
    weak = np.flatnonzero(np.abs(injected) < INJECTION_SHARE * largest)
    if weak.size:
        tone = tones[weak[0]]
        raise MeasureError(f"{record.path}: {injection} at {tone:g} Hz is {abs(injected[weak[0]]):.4g}, less than "
                           f"{INJECTION_SHARE:g} of the largest tone's {largest:.4g}; the tone is missing")
    return [value / injected for value in values]


def drive_loop(voltage, current, tones, frequency=FREQUENCY, periods=GRID_PERIODS, drift_limit=DRIFT_DB):
    """Loop gain at each tone by Tian's method from two runs under drive, with the unity-gain
    frequency and phase margin where the gain first falls through unity."""
    base = tone_grid(tones, frequency)
    drive_periods = round(periods * frequency / base)
    for record in (voltage, current):
        try:
            waves.window(record.time, base, periods)
        except waves.WaveError as error:
            raise MeasureError(f"{record.path}: {error}") from None
        settled(record, frequency, drive_periods, drift_limit)
    vd1, id1 = tone_phasors(voltage, LOOP, tones, base, periods, VOLTAGE_INJECTION)
    vd2, id2 = tone_phasors(current, LOOP, tones, base, periods, CURRENT_INJECTION)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = tian(vd1, id1, vd2, id2)
    singular = np.flatnonzero(~np.isfinite(gain))
    if singular.size:
        raise MeasureError(f"Tian's formula has no finite value at {tones[singular[0]]:g} Hz")
    try:
        out_cm = waves.mean(voltage.time, voltage[COMMON_MODE], base, periods)
    except waves.WaveError as error:
        raise MeasureError(f"{voltage.path}: {error}") from None

    # sort by frequency, the phase continuous from the lowest tone up
    order = np.argsort(tones)
    tones = np.asarray(tones, dtype=float)[order]
    gain = gain[order]
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    peak = int(np.argmax(magnitude_db))
    result = Loop(tones, gain, phase, float(magnitude_db[peak]), float(tones[peak]), out_cm)

    # find the first fall through unity
    falls = np.flatnonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))
    if falls.size:
        result.ugf, crossing = unity(np.log(tones), magnitude_db, phase, int(falls[0]))
        result.pm_deg = 180 + crossing
    return result


def unity(log_tones, magnitude_db, phase, index):
    """Frequency and phase where the gain falls through 0 dB between tones index and index + 1.

    Gain and phase are fitted in log frequency through these two tones and one more on each side,
    because a straight line between tones 25 % apart misses the phase by a few tenths of a degree."""
    first, last = max(index - 1, 0), min(index + 3, len(log_tones))
    scale = log_tones[first:last] - log_tones[index]
    gain = np.polynomial.Polynomial.fit(scale, magnitude_db[first:last], last - first - 1)
    turn = np.polynomial.Polynomial.fit(scale, phase[first:last], last - first - 1)

    # halve the bracket, whose ends hold the measured gains
    low, high = 0.0, log_tones[index + 1] - log_tones[index]
    for _ in range(60):
        middle = (low + high) / 2
        if gain(middle) >= 0:
            low = middle
        else:
            high = middle
    middle = (low + high) / 2
    return float(np.exp(log_tones[index] + middle)), float(turn(middle))


def single(record, frequency=FREQUENCY, periods=PERIODS, load=LOAD_OHMS, drift_limit=DRIFT_DB):
    """Powers of one record with the supply pins and input port that it holds."""
    pins = tuple(pair for pair in SUPPLIES if any(name in record for name in pair))
    has_input = any(name in record for name in INPUT)
    return point(record, frequency, periods, load, drift_limit, pins, has_input), pins, has_input


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def folder_of(args):
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder; give --dir or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def number(text, name, positive=True):
    """A finite number from an option or the environment."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} {text} is not finite")
    if positive and not value > 0:
        raise MeasureError(f"{name} {text} is not positive")
    return value


def whole_number(text, name):
    try:
        value = int(text)
    except ValueError:
        value = 0
    if value < 1:
        raise MeasureError(f"{name} {text} is not a positive whole number")
    return value


def check_options(args):
    """Convert the numeric options, refusing any out of range before a record is read."""
    for option, needs_positive in NUMBERS.items():
        text = getattr(args, option)
        if text is not None:
            setattr(args, option, number(text, "--" + option.replace("_", "-"), needs_positive))
    if args.periods is None:
        args.periods = {"twotone": TWO_TONE_PERIODS, "cmdrive": GRID_PERIODS}.get(args.kind, PERIODS)
    else:
        args.periods = whole_number(args.periods, "--periods")


def supply_voltage(args):
    if args.vdd is not None:
        return args.vdd
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("no VDD; give --vdd or set SIGNOFF_VDD")
    return number(text, "SIGNOFF_VDD")


def run_ac(args, folder):
    record = read(folder / (args.file or FILES["ac"]), INPUT + (OUTPUT,))
    result = gain(record, args.frequency, args.periods, args.load, args.drift_db)
    figure("gain_db", result.gain_db)
    figure("pin_dbm", waves.dbm(result.pin))
    figure("pout_dbm", waves.dbm(result.pout))


def run_p1db(args, folder):
    result = sweep(folder, args.levels, args.ac, args.frequency, args.periods, args.load, args.drift_db)
    print(f"compression between {result.below} and {result.above}", flush=True)
    figure("op1db_dbm", result.op1db_dbm)
    figure("ip1db_dbm", result.ip1db_dbm)
    figure("gain_ss_db", result.small_signal_db)
    figure("pdc_mw", result.pdc * 1e3)
    figure("de_pct", result.de_pct)
    figure("pae_pct", result.pae_pct)


def run_twotone(args, folder):
    record = read(folder / (args.file or FILES["twotone"]), (OUTPUT,))
    result = two_tone(record, (args.f1, args.f2), args.periods, args.load, args.drift_db, args.tone_dbm,
                      args.tone_window_db)
    print(f"worse side {result.side}", flush=True)
    figure("im3_dbc", result.im3_dbc)
    figure("im3_lower_dbc", result.lower_dbc)
    figure("im3_upper_dbc", result.upper_dbc)
    figure("tone_low_dbm", result.tone_dbm[0])
    figure("tone_high_dbm", result.tone_dbm[1])


def run_enable(args, folder):
    vdd = supply_voltage(args)
    high = read(folder / args.high, (OUTPUT,))
    record = read(folder / (args.file or FILES["enable"]), (OUTPUT, ENABLE))
    result = enable_time(record, high, vdd, args.frequency, args.periods, args.drift_db)
    print(f"EN crosses {vdd / 2:.4g} V at {result.crossing * 1e9:.3f} ns; the window ends "
          f"{result.end_db:.3f} dB from the EN-high run", flush=True)
    figure("t_enable_ns", result.t_enable * 1e9)


def run_efficiency(args, folder):
    record = read(folder / (args.file or FILES["efficiency"]), (OUTPUT,) + SUPPLIES[0])
    result, pins, has_input = single(record, args.frequency, args.periods, args.load, args.drift_db)
    print(f"supply pins {', '.join(voltage for voltage, _ in pins)}, input port "
          f"{'counted' if has_input else 'absent'}", flush=True)
    de, pae = efficiencies(result.pout, result.pin, result.pdc, record.path)
    figure("pout_dbm", waves.dbm(result.pout))
    figure("pdc_mw", result.pdc * 1e3)
    figure("idd_ma", result.idd * 1e3)
    figure("idd_h1_ma", result.idd_fundamental * 1e3)
    figure("de_pct", de)
    if has_input:
        figure("pin_dbm", waves.dbm(result.pin))
        figure("pae_pct", pae)


def run_cmdrive(args, folder):
    tones = read_tones(folder / args.tones)
    voltage = read(folder / args.voltage, LOOP + (OUTPUT, COMMON_MODE, VOLTAGE_INJECTION))
    current = read(folder / args.current, LOOP + (OUTPUT, CURRENT_INJECTION))
    result = drive_loop(voltage, current, tones, args.frequency, args.periods, args.drift_db)
    for tone, gain, phase in zip(result.tones, result.gain, result.phase_deg):
        print(f"tone {tone / 1e6:g} MHz: loop gain {20 * math.log10(abs(gain)):.3f} dB at {phase:.2f} deg",
              flush=True)
    figure("out_cm_v", result.out_cm)
    figure("cmfb_drive_peak_db", result.peak_db)
    if result.ugf is None:
        low, high = result.tones[0], result.tones[-1]
        raise MeasureError(f"the loop gain never falls through unity between {low:g} and {high:g} Hz; its peak "
                           f"is {result.peak_db:+.3f} dB at {result.peak_frequency:g} Hz")
    figure("cmfb_drive_ugf_hz", result.ugf)
    figure("cmfb_drive_pm_deg", result.pm_deg)


RUNS = {"ac": run_ac, "p1db": run_p1db, "twotone": run_twotone, "enable": run_enable,
        "efficiency": run_efficiency, "cmdrive": run_cmdrive}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pegab.rf.measure", description=__doc__)
    parser.add_argument("kind", choices=sorted(RUNS))
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--file", help="record of ac, twotone, enable or efficiency")
    parser.add_argument("--levels", default=FILES["levels"], help="level file of p1db")
    parser.add_argument("--ac", default=FILES["ac"], help="small-signal record of p1db")
    parser.add_argument("--high", default=FILES["enable_high"], help="EN-high record of enable")
    parser.add_argument("--voltage", default=FILES["loop_voltage"], help="voltage-injection record of cmdrive")
    parser.add_argument("--current", default=FILES["loop_current"], help="current-injection record of cmdrive")
    parser.add_argument("--tones", default=FILES["tones"], help="tone file of cmdrive")
    parser.add_argument("--frequency", default=FREQUENCY, help="tone in Hz")
    parser.add_argument("--f1", default=TONES[0], help="lower two-tone frequency in Hz")
    parser.add_argument("--f2", default=TONES[1], help="upper two-tone frequency in Hz")
    parser.add_argument("--periods", help="whole periods in the Fourier window (of the tone grid for cmdrive)")
    parser.add_argument("--load", default=LOAD_OHMS, help="differential load in ohms")
    parser.add_argument("--drift-db", default=DRIFT_DB, help="largest drift across the window")
    parser.add_argument("--tone-dbm", default=TONE_DBM, help="output power per tone")
    parser.add_argument("--tone-window-db", default=TONE_WINDOW_DB,
                        help="largest miss of the output power per tone")
    parser.add_argument("--vdd", help="supply in volts (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    try:
        check_options(args)
        folder = folder_of(args)
        print(f"measure {args.kind} in {folder}", flush=True)
        RUNS[args.kind](args, folder)
    except (MeasureError, waves.WaveError) as error:
        print(f"error: measure {args.kind}: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
