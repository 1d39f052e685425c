"""Pre-driver output stage point."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

# Put the repository root on the path, so that pegab imports when the script is run by its path.
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from pegab import kit, limits  # noqa: E402
from pegab.rf import classes  # noqa: E402

HERE = Path(__file__).resolve().parent
TARGETS = HERE / "targets.toml"
SIZES = HERE / "sizes.toml"
WORK = ROOT / "build" / "predriver" / "size"
COMMAND = "$PYTHON_EXE blocks/predriver/size.py"

# kit and sign-off range
CORNERS = ("tt", "ss", "ff")
FAMILY = "hv"
DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
CORRECTION = "pmos"
TEMPERATURES = (-40.0, 125.0)
VDD_MAX = 3.6

# sweep and fit limits
SWEEP_STEP = 0.005
FIT_POINTS = 5

# ngspice cannot be held to a count of steps, so a hung run is cut off by this generous time-out
TIMEOUT = 600
ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)

OUTPUT_KEYS = {"finger_width_um": float, "fingers": int, "length_um": float, "replica_fingers": int,
               "line_units": int}
SCHEMA = {
    "kit": {"corner": str, "temp_c": float, "vdd_v": float},
    "curve": {"fit_low": float, "fit_high": float},
    "drive": {"peak_ma": float},
    "bias": {"ibias_ua": float, "units_per_ibias": int},
    "nmos": OUTPUT_KEYS,
    "pmos": OUTPUT_KEYS,
    "correction": {"finger_width_um": float, "fingers": int, "length_um": float},
}


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Fit:
    pinch_off: float
    slope: float
    low: float
    high: float
    gate_low: float
    gate_high: float
    points: int
    error: float


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    finger_width: float
    fingers: int
    width: float
    length: float
    replica_fingers: int
    ratio: int
    line_units: int
    line_current: float
    quiescent: float
    fit: Fit
    bias: float
    amplitude: float
    half_angle: float
    curve_bias: float
    curve_amplitude: float


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where} must be a finite number, not {value!r}")
    return float(value)


def count(value, where):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SizingError(f"{where} must be a whole number, not {value!r}")
    return value


def within(value, low, high, where, low_open=False, high_open=False):
    below = value <= low if low_open else value < low
    above = value >= high if high_open else value > high
    if below or above:
        left = "(" if low_open else "["
        right = ")" if high_open else "]"
        raise SizingError(f"{where} = {value:g} is outside {left}{low:g}, {high:g}{right}")
    return value


def kit_limit(where, check, *args, **options):
    """Run a pegab.limits check, with its refusal raised as a SizingError."""
    try:
        return check(*args, **options)
    except limits.SizeLimitError as error:
        raise SizingError(f"{where}: {error}") from None


def load_targets(path=TARGETS):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"targets file missing: {path}")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None

    # check sections and keys
    if set(table) != set(SCHEMA):
        raise SizingError(f"{path}: sections are {sorted(table)}, expected {sorted(SCHEMA)}")
    targets = {}
    for section, keys in SCHEMA.items():
        if not isinstance(table[section], dict):
            raise SizingError(f"{path}: [{section}] is not a table")
        unknown = set(table[section]) - set(keys)
        if unknown:
            raise SizingError(f"{path}: [{section}] has unknown keys {sorted(unknown)}")
        for key, kind in keys.items():
            where = f"{path.name} [{section}] {key}"
            if key not in table[section]:
                raise SizingError(f"{where} is missing")
            value = table[section][key]
            if kind is str:
                if not isinstance(value, str):
                    raise SizingError(f"{where} must be a string, not {value!r}")
                targets[section, key] = value
            elif kind is int:
                targets[section, key] = count(value, where)
            else:
                targets[section, key] = number(value, where)
    return check_targets(targets, path.name)


def line_current(targets, name):
    """Current of a device's bias line, its units of IBIAS / units_per_ibias."""
    unit = targets["bias", "ibias_ua"] * 1e-6 / targets["bias", "units_per_ibias"]
    return targets[name, "line_units"] * unit


def quiescent_current(targets, name):
    return targets[name, "fingers"] // targets[name, "replica_fingers"] * line_current(targets, name)


def correction_share(targets):
    """What the correction PMOS carries nominally, so that the PMOS side matches the NMOS side."""
    return quiescent_current(targets, "nmos") - quiescent_current(targets, "pmos")


def check_targets(targets, name="targets"):
    """Limits of every input, and the currents that they give."""
    if targets["kit", "corner"] not in CORNERS:
        raise SizingError(f"{name} [kit] corner {targets['kit', 'corner']!r} is not one of {CORNERS}")
    within(targets["kit", "temp_c"], *TEMPERATURES, f"{name} [kit] temp_c")
    within(targets["kit", "vdd_v"], 0.0, VDD_MAX, f"{name} [kit] vdd_v", low_open=True)
    low = within(targets["curve", "fit_low"], 0.0, 1.0, f"{name} [curve] fit_low",
                 low_open=True, high_open=True)
    within(targets["curve", "fit_high"], low, 1.0, f"{name} [curve] fit_high", low_open=True)

    # check the drive and the bias
    peak = within(targets["drive", "peak_ma"], 0.0, math.inf, f"{name} [drive] peak_ma", low_open=True)
    within(targets["bias", "ibias_ua"], 0.0, math.inf, f"{name} [bias] ibias_ua", low_open=True)
    kit_limit(f"{name} [bias]", limits.whole, "units_per_ibias", targets["bias", "units_per_ibias"], 1)

    # check every device against the kit's PCell
    for section in (*DEVICES, "correction"):
        polarity = CORRECTION if section == "correction" else section
        kit_limit(f"{name} [{section}]", limits.check_device, FAMILY, polarity,
                  targets[section, "finger_width_um"], targets[section, "length_um"],
                  targets[section, "fingers"])

    # check the replicas and bias lines
    for section in DEVICES:
        where = f"{name} [{section}]"
        fingers = targets[section, "fingers"]
        replica = kit_limit(where, limits.whole, "replica_fingers", targets[section, "replica_fingers"], 1,
                            fingers)
        if fingers % replica:
            raise SizingError(f"{where} fingers {fingers} are not a whole multiple of replica_fingers "
                              f"{replica}, so the mirror ratio is not whole")
        kit_limit(where, limits.whole, "line_units", targets[section, "line_units"], 1)
        quiescent = quiescent_current(targets, section) * 1e3
        if quiescent > peak / 2:
            raise SizingError(f"{where} quiescent current {quiescent:.4g} mA is above half the "
                              f"{peak:g} mA peak, past class A")

    # check that the correction PMOS is left a current to carry
    if correction_share(targets) <= 0:
        raise SizingError(f"{name}: the PMOS quiescent current {quiescent_current(targets, 'pmos') * 1e3:.4g} mA "
                          f"is not below the NMOS one {quiescent_current(targets, 'nmos') * 1e3:.4g} mA, "
                          "which leaves the correction PMOS nothing to carry")
    return targets


def models(corner):
    library = kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    if not library.is_file():
        raise SizingError(f"model library missing: {library}")
    return library, f"mos_{corner}"


def width(targets, name):
    return round(targets[name, "fingers"] * targets[name, "finger_width_um"], 6)


def shape(targets, name):
    return f"w={width(targets, name):g}u l={targets[name, 'length_um']:g}u ng={targets[name, 'fingers']}"


def sweep_deck(targets):
    library, section = models(targets["kit", "corner"])
    vdd = targets["kit", "vdd_v"]
    return "\n".join([
        "* Ids against Vgs at VDD/2, each output device whole",
        f".lib {library} {section}",
        f".temp {targets['kit', 'temp_c']:g}",
        f"VDN dn 0 {vdd / 2:g}",
        "VGN gn 0 0",
        f"XMN dn gn 0 0 {DEVICES['nmos']} {shape(targets, 'nmos')}",
        f"VSP sp 0 {vdd:g}",
        f"VDP dp 0 {vdd / 2:g}",
        "VGP gp sp 0",
        f"XMP dp gp sp sp {DEVICES['pmos']} {shape(targets, 'pmos')}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc VGN 0 {vdd:g} {SWEEP_STEP:g}",
        "let ids = -i(vdn)",
        "wrdata nmos.txt ids",
        f"dc VGP 0 {-vdd:g} {-SWEEP_STEP:g}",
        "let ids = i(vdp)",
        "wrdata pmos.txt ids",
        ".endc",
        ".end",
        "",
    ])


def run_ngspice(folder, name, deck, ngspice="ngspice", timeout=TIMEOUT):
    """Run one deck in batch mode in its own folder; returns ngspice's output."""
    folder = Path(folder)
    executable = shutil.which(ngspice)
    if executable is None:
        raise SizingError(f"ngspice not found: {ngspice!r}")
    spiceinit = kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SizingError(f"kit .spiceinit missing: {spiceinit}")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)

    # Set PDK for the run, because .spiceinit reads it and the shell's PDK may name another kit.
    env = dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1")
    print(f"ngspice -b {folder / name}.sp", flush=True)
    try:
        result = subprocess.run([executable, "-b", f"{name}.sp"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice did not finish {name}.sp within {timeout} s") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SizingError(f"ngspice exited with {result.returncode} on {name}.sp:\n{output[-2000:]}")
    errors = [line for line in output.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise SizingError(f"ngspice reported an error on {name}.sp: {errors[0].strip()}")
    return output


def read_curve(path, vdd, sign):
    """|Vgs| and |Ids| from a wrdata file of one sweep from 0 to sign * VDD."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"ngspice wrote no curve {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != ["v-sweep", "ids"]:
        raise SizingError(f"{path}: header is not 'v-sweep ids'")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:] if len(line) == 2])
    except ValueError as error:
        raise SizingError(f"{path}: unreadable row ({error})") from None
    steps = round(vdd / SWEEP_STEP) + 1
    if len(rows) != len(lines) - 1 or rows.shape != (steps, 2):
        raise SizingError(f"{path}: {len(lines) - 1} rows, expected {steps} of two columns")
    gate = sign * rows[:, 0]
    if not np.allclose(gate, np.arange(steps) * SWEEP_STEP, atol=1e-9):
        raise SizingError(f"{path}: sweep values are not 0 to {vdd:g} V in {SWEEP_STEP:g} V steps")
    if not np.all(np.isfinite(rows[:, 1])):
        raise SizingError(f"{path}: current is not finite")
    return gate, rows[:, 1]


def sweep(targets, folder, ngspice="ngspice", timeout=TIMEOUT):
    """Kit curves of the whole output devices: {device: (|Vgs|, |Ids|)}."""
    folder = Path(folder)
    for stale in ("nmos.txt", "pmos.txt"):
        (folder / stale).unlink(missing_ok=True)
    run_ngspice(folder, "sweep", sweep_deck(targets), ngspice, timeout)
    vdd = targets["kit", "vdd_v"]
    return {"nmos": read_curve(folder / "nmos.txt", vdd, 1.0),
            "pmos": read_curve(folder / "pmos.txt", vdd, -1.0)}


def fit_line(gate, current, low, high):
    """Least-squares line of current against gate voltage between two currents."""
    inside = (current >= low) & (current <= high)
    points = int(np.count_nonzero(inside))
    if points < FIT_POINTS:
        raise SizingError(f"only {points} swept points between {low * 1e3:.4g} and {high * 1e3:.4g} mA; "
                          f"the fit needs {FIT_POINTS}")
    first, last = np.flatnonzero(inside)[[0, -1]]
    if last - first + 1 != points:
        raise SizingError(f"the swept current leaves {low * 1e3:.4g} to {high * 1e3:.4g} mA and comes back")
    slope, intercept = np.polyfit(gate[inside], current[inside], 1)
    if slope <= 0:
        raise SizingError(f"fitted slope {slope:g} A/V is not positive")
    error = float(np.max(np.abs(current[inside] - (slope * gate[inside] + intercept))) / high)
    return Fit(float(-intercept / slope), float(slope), low, high, float(gate[first]), float(gate[last]),
               points, error)


def rising_from(current):
    """Index from which the swept current never falls again."""
    falls = np.flatnonzero(np.diff(current) < 0)
    return int(falls[-1]) + 1 if falls.size else 0


def fit_device(gate, current, peak, fractions):
    """Fit over the given fractions of the peak current."""
    low, high = fractions[0] * peak, fractions[1] * peak
    if high > current[-1]:
        raise SizingError(f"the fit range reaches {high * 1e3:.4g} mA, "
                          f"beyond the sweep's {current[-1] * 1e3:.4g} mA")

    # Leakage may wander below the fit range, but the current must rise all through it.
    start = rising_from(current)
    if current[start] > low:
        raise SizingError(f"the swept current falls at {gate[start - 1]:.3f} V, inside the fit range")
    return fit_line(gate, current, low, high)


def on_curve(gate, current, level, what):
    """Gate voltage at which the rising part of the swept curve carries level."""
    start = rising_from(current)
    if level <= current[start]:
        raise SizingError(f"{what} {level * 1e3:.4g} mA is below the rising part of the sweep, "
                          f"which starts at {current[start] * 1e3:.4g} mA")
    if level > current[-1]:
        raise SizingError(f"the swept curve stops at {current[-1] * 1e3:.4g} mA, short of the "
                          f"{what} {level * 1e3:.4g} mA")
    return float(np.interp(level, current[start:], gate[start:]))


def operate(name, curve, targets):
    """The line model and the swept curve of one output device at its mirrored current."""
    gate, current = curve
    vdd = targets["kit", "vdd_v"]
    peak = targets["drive", "peak_ma"] * 1e-3
    fit = fit_device(gate, current, peak, (targets["curve", "fit_low"], targets["curve", "fit_high"]))
    fingers = targets[name, "fingers"]
    replica = targets[name, "replica_fingers"]
    quiescent = quiescent_current(targets, name)

    # bias the line at the mirrored current, (5.43), (5.47) and (5.42)
    bias = fit.pinch_off + quiescent / fit.slope
    forward = fit.pinch_off + peak / fit.slope
    amplitude = forward - bias
    if bias - amplitude < 0 or forward > vdd:
        raise SizingError(f"{name}: the gate swings from {bias - amplitude:.4f} to {forward:.4f} V, "
                          f"outside 0 to {vdd:g} V")
    half = classes.half_angle(fit.pinch_off, bias, amplitude)

    # read the bias and the crest off the swept curve
    curve_bias = on_curve(gate, current, quiescent, f"{name} quiescent current")
    curve_crest = on_curve(gate, current, peak, f"{name} peak")

    return Device(name, DEVICES[name], targets[name, "finger_width_um"], fingers, width(targets, name),
                  targets[name, "length_um"], replica, fingers // replica, targets[name, "line_units"],
                  line_current(targets, name), quiescent, fit, bias, amplitude, half, curve_bias,
                  curve_crest - curve_bias)


def run(targets, work, ngspice="ngspice", timeout=TIMEOUT):
    curves = sweep(targets, Path(work), ngspice, timeout)
    return [operate(name, curves[name], targets) for name in DEVICES]


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else str(path)


def render(targets, devices, targets_path=TARGETS):
    corner = targets["kit", "corner"]
    unit = targets["bias", "ibias_ua"] / targets["bias", "units_per_ibias"]
    lines = [
        "# Generated by blocks/predriver/size.py; edit targets.toml and run it again rather than this file.",
        f"# Command: {COMMAND}",
        f"# Inputs: {relative(targets_path)}, and sg13_hv_nmos and sg13_hv_pmos of {kit.KIT}",
        f"# (cornerMOShv.lib, section mos_{corner}, {targets['kit', 'temp_c']:g} C) swept whole in ngspice.",
        "# PMOS voltages are source-gate magnitudes. quiescent_ma is the mirror ratio times the",
        "# bias line's current. vgg_v, gate_amplitude_v and conduction_angle_deg follow the fitted",
        "# line at that current and the peak; curve_vgg_v and curve_gate_amplitude_v are read off",
        "# the swept curve. fit_error_pct is the largest distance of a swept point from the line,",
        "# in % of the top current of the fit.",
        "",
        f'corner = "{corner}"',
        f"temp_c = {targets['kit', 'temp_c']:g}",
        f"vdd_v = {targets['kit', 'vdd_v']:g}",
        f"peak_ma = {targets['drive', 'peak_ma']:g}",
        f"ibias_ua = {targets['bias', 'ibias_ua']:g}",
        f"unit_ua = {unit:.4f}",
    ]
    for device in devices:
        fit = device.fit
        lines += [
            "",
            f"[{device.name}]",
            f'model = "{device.model}"',
            f"finger_width_um = {device.finger_width:g}",
            f"fingers = {device.fingers}",
            f"width_um = {device.width:g}",
            f"length_um = {device.length:g}",
            f"replica_fingers = {device.replica_fingers}",
            f"mirror_ratio = {device.ratio}",
            f"line_units = {device.line_units}",
            f"line_ua = {device.line_current * 1e6:.4f}",
            f"quiescent_ma = {device.quiescent * 1e3:.4f}",
            f"curve_vgg_v = {device.curve_bias:.4f}",
            f"pinch_off_v = {fit.pinch_off:.4f}",
            f"slope_ma_per_v = {fit.slope * 1e3:.4f}",
            f"fit_from_v = {fit.gate_low:.3f}",
            f"fit_to_v = {fit.gate_high:.3f}",
            f"fit_points = {fit.points}",
            f"fit_error_pct = {fit.error * 100:.2f}",
            f"vgg_v = {device.bias:.4f}",
            f"gate_amplitude_v = {device.amplitude:.4f}",
            f"conduction_angle_deg = {math.degrees(2 * device.half_angle):.2f}",
            f"curve_gate_amplitude_v = {device.curve_amplitude:.4f}",
        ]
    lines += [
        "",
        "[correction]",
        f'model = "{DEVICES[CORRECTION]}"',
        f"finger_width_um = {targets['correction', 'finger_width_um']:g}",
        f"fingers = {targets['correction', 'fingers']}",
        f"width_um = {width(targets, 'correction'):g}",
        f"length_um = {targets['correction', 'length_um']:g}",
        f"share_ma = {correction_share(targets) * 1e3:.4f}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Report the pre-driver's output devices on the kit's curves.")
    parser.add_argument("--targets", type=Path, default=TARGETS)
    parser.add_argument("--out", type=Path, default=SIZES)
    parser.add_argument("--work", type=Path, default=WORK, help="ngspice run folder")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    try:
        targets = load_targets(args.targets)
        devices = run(targets, args.work, args.ngspice)
    except (SizingError, classes.ClassError, kit.KitError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1

    # report and write
    for device in devices:
        print(f"{device.name}: {device.fingers} x {device.finger_width:g} um, ratio {device.ratio}, "
              f"Iq {device.quiescent * 1e3:.4f} mA, curve Vgg {device.curve_bias:.4f} V, "
              f"Vp {device.fit.pinch_off:.4f} V, gm {device.fit.slope * 1e3:.4f} mA/V, "
              f"line Vgg {device.bias:.4f} V, line vg {device.amplitude:.4f} V, "
              f"curve vg {device.curve_amplitude:.4f} V, alpha {math.degrees(2 * device.half_angle):.2f} deg",
              flush=True)
    print(f"correction: {correction_share(targets) * 1e3:.4f} mA", flush=True)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(render(targets, devices, args.targets))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
