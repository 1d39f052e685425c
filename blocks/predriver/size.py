"""Pre-driver output stage sizing."""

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

from pegab import kit  # noqa: E402
from pegab.rf import classes  # noqa: E402

HERE = Path(__file__).resolve().parent
TARGETS = HERE / "targets.toml"
SIZES = HERE / "sizes.toml"
WORK = ROOT / "build" / "predriver" / "size"
COMMAND = "$PYTHON_EXE blocks/predriver/size.py"

# kit and sign-off range
CORNERS = ("tt", "ss", "ff")
DEVICES = {"nmos": ("sg13_hv_nmos", "nmosHV"), "pmos": ("sg13_hv_pmos", "pmosHV")}
TEMPERATURES = (-40.0, 125.0)
VDD_MAX = 3.6

# sweep and fit limits
SWEEP_STEP = 0.005
FIT_PASSES = 50
FIT_SETTLED = 1e-9
FIT_POINTS = 5
SWEEP_PASSES = 8
FINGER_SETTLED = 0.01

# ngspice cannot be held to a count of steps, so a hung run is cut off by this generous time-out
TIMEOUT = 600
ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)

SCHEMA = {
    "kit": {"corner": str, "temp_c": float, "vdd_v": float},
    "curve": {"reference_width_um": float, "fit_low": float, "fit_high": float},
    "drive": {"conduction_angle_deg": float, "quiescent_ma": float, "peak_ma": float,
              "gate_amplitude_v": float, "reference_ua": float},
    "nmos": {"length_um": float},
    "pmos": {"length_um": float},
}
OPTIONAL = {("drive", "conduction_angle_deg"), ("drive", "quiescent_ma")}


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
    length: float
    fit: Fit
    swept_width: float
    width: float
    finger_width: float
    fingers: int
    replica_fingers: int
    ratio: int
    quiescent: float
    bias: float
    amplitude: float
    half_angle: float
    dc_at_peak: float
    curve_bias: float


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where} must be a finite number, not {value!r}")
    return float(value)


def within(value, low, high, where, low_open=False, high_open=False):
    below = value <= low if low_open else value < low
    above = value >= high if high_open else value > high
    if below or above:
        left = "(" if low_open else "["
        right = ")" if high_open else "]"
        raise SizingError(f"{where} = {value:g} is outside {left}{low:g}, {high:g}{right}")
    return value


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
                if (section, key) in OPTIONAL:
                    continue
                raise SizingError(f"{where} is missing")
            value = table[section][key]
            if kind is str:
                if not isinstance(value, str):
                    raise SizingError(f"{where} must be a string, not {value!r}")
                targets[section, key] = value
            else:
                targets[section, key] = number(value, where)
    return check_targets(targets, path.name)


def check_targets(targets, name="targets"):
    """Limits of every target; the angle or the quiescent current is given, not both."""
    if targets["kit", "corner"] not in CORNERS:
        raise SizingError(f"{name} [kit] corner {targets['kit', 'corner']!r} is not one of {CORNERS}")
    within(targets["kit", "temp_c"], *TEMPERATURES, f"{name} [kit] temp_c")
    vdd = within(targets["kit", "vdd_v"], 0.0, VDD_MAX, f"{name} [kit] vdd_v", low_open=True)
    low = within(targets["curve", "fit_low"], 0.0, 1.0, f"{name} [curve] fit_low",
                 low_open=True, high_open=True)
    within(targets["curve", "fit_high"], low, 1.0, f"{name} [curve] fit_high", low_open=True)

    # check the drive
    peak = within(targets["drive", "peak_ma"], 0.0, math.inf, f"{name} [drive] peak_ma", low_open=True)
    within(targets["drive", "gate_amplitude_v"], 0.0, vdd / 2, f"{name} [drive] gate_amplitude_v",
           low_open=True)
    within(targets["drive", "reference_ua"], 0.0, math.inf, f"{name} [drive] reference_ua", low_open=True)
    angle = ("drive", "conduction_angle_deg") in targets
    pair = ("drive", "quiescent_ma") in targets
    if angle == pair:
        raise SizingError(f"{name} [drive] needs conduction_angle_deg or quiescent_ma, exactly one of them")
    if angle:
        within(targets["drive", "conduction_angle_deg"], 180.0, 360.0,
               f"{name} [drive] conduction_angle_deg", low_open=True)
    else:
        within(targets["drive", "quiescent_ma"], 0.0, peak / 2, f"{name} [drive] quiescent_ma", low_open=True)

    # check lengths and the reference width
    for device, (_, prefix) in DEVICES.items():
        within(targets["curve", "reference_width_um"], kit.rule(prefix + "_minW"), kit.rule(prefix + "_maxW"),
               f"{name} [curve] reference_width_um")
        within(targets[device, "length_um"], kit.rule(prefix + "_minL"), kit.rule(prefix + "_maxL"),
               f"{name} [{device}] length_um")
    return targets


def target_half_angle(targets):
    peak = targets["drive", "peak_ma"] * 1e-3
    if ("drive", "conduction_angle_deg") in targets:
        return math.radians(targets["drive", "conduction_angle_deg"]) / 2
    return classes.half_angle_for_quiescent(targets["drive", "quiescent_ma"] * 1e-3, peak)


def models(corner):
    library = kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    if not library.is_file():
        raise SizingError(f"model library missing: {library}")
    return library, f"mos_{corner}"


def sweep_deck(targets, widths):
    library, section = models(targets["kit", "corner"])
    vdd = targets["kit", "vdd_v"]
    nmos, pmos = DEVICES["nmos"][0], DEVICES["pmos"][0]
    return "\n".join([
        "* Ids against Vgs at VDD/2, one finger of each device",
        f".lib {library} {section}",
        f".temp {targets['kit', 'temp_c']:g}",
        f"VDN dn 0 {vdd / 2:g}",
        "VGN gn 0 0",
        f"XMN dn gn 0 0 {nmos} w={widths['nmos']:g}u l={targets['nmos', 'length_um']:g}u ng=1",
        f"VSP sp 0 {vdd:g}",
        f"VDP dp 0 {vdd / 2:g}",
        "VGP gp sp 0",
        f"XMP dp gp sp sp {pmos} w={widths['pmos']:g}u l={targets['pmos', 'length_um']:g}u ng=1",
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
    count = round(vdd / SWEEP_STEP) + 1
    if len(rows) != len(lines) - 1 or rows.shape != (count, 2):
        raise SizingError(f"{path}: {len(lines) - 1} rows, expected {count} of two columns")
    gate = sign * rows[:, 0]
    if not np.allclose(gate, np.arange(count) * SWEEP_STEP, atol=1e-9):
        raise SizingError(f"{path}: sweep values are not 0 to {vdd:g} V in {SWEEP_STEP:g} V steps")
    if not np.all(np.isfinite(rows[:, 1])):
        raise SizingError(f"{path}: current is not finite")
    return gate, rows[:, 1]


def sweep(targets, folder, widths, ngspice="ngspice", timeout=TIMEOUT):
    """Kit curves of one finger of the given widths: {device: (|Vgs|, |Ids|)}."""
    folder = Path(folder)
    for stale in ("nmos.txt", "pmos.txt"):
        (folder / stale).unlink(missing_ok=True)
    run_ngspice(folder, "sweep", sweep_deck(targets, widths), ngspice, timeout)
    vdd = targets["kit", "vdd_v"]
    return {"nmos": read_curve(folder / "nmos.txt", vdd, 1.0),
            "pmos": read_curve(folder / "pmos.txt", vdd, -1.0)}


def fit_line(gate, current, low, high):
    """Least-squares line of current against gate voltage between two currents."""
    inside = (current >= low) & (current <= high)
    count = int(np.count_nonzero(inside))
    if count < FIT_POINTS:
        raise SizingError(f"only {count} swept points between {low * 1e3:.4g} and {high * 1e3:.4g} mA; "
                          f"the fit needs {FIT_POINTS}")
    first, last = np.flatnonzero(inside)[[0, -1]]
    if last - first + 1 != count:
        raise SizingError(f"the swept current leaves {low * 1e3:.4g} to {high * 1e3:.4g} mA and comes back")
    slope, intercept = np.polyfit(gate[inside], current[inside], 1)
    if slope <= 0:
        raise SizingError(f"fitted slope {slope:g} A/V is not positive")
    error = float(np.max(np.abs(current[inside] - (slope * gate[inside] + intercept))) / high)
    return Fit(float(-intercept / slope), float(slope), low, high, float(gate[first]), float(gate[last]),
               count, error)


def rising_from(current):
    """Index from which the swept current never falls again."""
    falls = np.flatnonzero(np.diff(current) < 0)
    return int(falls[-1]) + 1 if falls.size else 0


def fit_device(gate, current, theta0, amplitude, fractions):
    """Fit over the fractions of the peak current that the sized device carries.

    The peak current at the reference width depends on the width, which depends on
    the slope, so the fit is repeated until the range stops moving.
    """
    overdrive = classes.peak_overdrive(amplitude, theta0)
    low, high = fractions
    start = rising_from(current)
    reference_peak = float(current[-1]) / 2
    for _ in range(FIT_PASSES):
        if high * reference_peak > current[-1]:
            raise SizingError(f"the fit range reaches {high * reference_peak * 1e3:.4g} mA, "
                              f"beyond the sweep's {current[-1] * 1e3:.4g} mA")

        # Leakage may wander below the fit range, but the current must rise all through it.
        if current[start] > low * reference_peak:
            raise SizingError(f"the swept current falls at {gate[start - 1]:.3f} V, inside the fit range")
        fit = fit_line(gate, current, low * reference_peak, high * reference_peak)
        following = fit.slope * overdrive
        if abs(following - reference_peak) <= FIT_SETTLED * reference_peak:
            return fit
        reference_peak = following
    raise SizingError(f"the fit range did not settle in {FIT_PASSES} passes")


def size_device(name, curve, targets, theta0, swept_width):
    gate, current = curve
    model, prefix = DEVICES[name]
    vdd = targets["kit", "vdd_v"]
    peak = targets["drive", "peak_ma"] * 1e-3
    reference = targets["drive", "reference_ua"] * 1e-6
    amplitude = targets["drive", "gate_amplitude_v"]
    fractions = (targets["curve", "fit_low"], targets["curve", "fit_high"])
    fit = fit_device(gate, current, theta0, amplitude, fractions)

    # find the least width that reaches the peak, (5.48)
    slope_per_um = fit.slope / swept_width
    least = peak / (slope_per_um * classes.peak_overdrive(amplitude, theta0))

    # round the mirror ratio, then build the width from whole replicas
    ratio = round(classes.quiescent_current(peak, theta0) / reference)
    if ratio < 1:
        raise SizingError(f"{name}: quiescent current {classes.quiescent_current(peak, theta0) * 1e3:.4g} mA "
                          f"is below half the {reference * 1e6:g} uA reference")
    replica_fingers = max(1, math.ceil(least / (ratio * kit.rule(prefix + "_maxW")) - 1e-9))
    finger_width = kit.snap(least / (ratio * replica_fingers))
    if finger_width < kit.rule(prefix + "_minW"):
        raise SizingError(f"{name}: finger width {finger_width:g} um is below the kit's minimum")
    fingers = ratio * replica_fingers
    width = round(fingers * finger_width, 6)
    quiescent = ratio * reference

    # bias the mirrored device, (5.43), (5.47) and (5.42)
    transconductance = slope_per_um * width
    bias = fit.pinch_off + quiescent / transconductance
    forward = fit.pinch_off + peak / transconductance
    needed = forward - bias
    if bias - needed < 0 or forward > vdd:
        raise SizingError(f"{name}: the gate swings from {bias - needed:.4f} to {forward:.4f} V, "
                          f"outside 0 to {vdd:g} V")
    half = classes.half_angle(fit.pinch_off, bias, needed)

    # read the bias off the rising part of the swept curve at the mirrored current
    density = quiescent * swept_width / width
    start = rising_from(current)
    if not current[start] < density < current[-1]:
        raise SizingError(f"{name}: quiescent current density is outside the rising part of the sweep")
    curve_bias = float(np.interp(density, current[start:], gate[start:]))

    return Device(name, model, targets[name, "length_um"], fit, swept_width, width, finger_width, fingers,
                  replica_fingers, ratio, quiescent, bias, needed, half, classes.dc_current(peak, half),
                  curve_bias)


def size(targets, curves, widths):
    theta0 = target_half_angle(targets)
    return theta0, [size_device(name, curves[name], targets, theta0, widths[name]) for name in DEVICES]


def settled(moves):
    """True when no device's finger moved by more than FINGER_SETTLED."""
    return all(abs(move) <= FINGER_SETTLED for move in moves.values())


def run(targets, work, ngspice="ngspice", timeout=TIMEOUT):
    """Sweep and size until the swept finger is the finger that sizing arrives at."""
    widths = {name: targets["curve", "reference_width_um"] for name in DEVICES}
    for count in range(1, SWEEP_PASSES + 1):
        curves = sweep(targets, Path(work) / f"pass{count}", widths, ngspice, timeout)
        theta0, devices = size(targets, curves, widths)
        moves = {device.name: device.finger_width / widths[device.name] - 1 for device in devices}
        print("pass", count, ", ".join(f"{name} finger {widths[name]:g} um, moves {move * 100:+.2f} %"
                                       for name, move in moves.items()), flush=True)
        if settled(moves):
            return theta0, devices
        widths = {device.name: device.finger_width for device in devices}
    raise SizingError(f"the finger width did not settle within {FINGER_SETTLED:.0%} in {SWEEP_PASSES} sweeps")


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else str(path)


def render(targets, theta0, devices, targets_path=TARGETS):
    peak = targets["drive", "peak_ma"] * 1e-3
    corner = targets["kit", "corner"]
    lines = [
        "# Generated by blocks/predriver/size.py; edit targets.toml and run it again rather than this file.",
        f"# Command: {COMMAND}",
        f"# Inputs: {relative(targets_path)}, and sg13_hv_nmos and sg13_hv_pmos of {kit.KIT}",
        f"# (cornerMOShv.lib, section mos_{corner}, {targets['kit', 'temp_c']:g} C) swept in ngspice.",
        "# PMOS voltages are source-gate magnitudes. vgg_v and gate_amplitude_v follow the fitted",
        "# line; curve_vgg_v is where the swept curve carries the mirrored current, the bias that",
        "# the replica sets. fit_error_pct is the largest distance of a swept point from the line,",
        "# in % of the top current of the fit.",
        "",
        f'corner = "{corner}"',
        f"temp_c = {targets['kit', 'temp_c']:g}",
        f"vdd_v = {targets['kit', 'vdd_v']:g}",
        f"peak_ma = {targets['drive', 'peak_ma']:g}",
        f"reference_ua = {targets['drive', 'reference_ua']:g}",
        f"gate_amplitude_v = {targets['drive', 'gate_amplitude_v']:g}",
        f"target_conduction_angle_deg = {math.degrees(2 * theta0):.2f}",
        f"target_quiescent_ma = {classes.quiescent_current(peak, theta0) * 1e3:.4f}",
    ]
    for device in devices:
        fit = device.fit
        lines += [
            "",
            f"[{device.name}]",
            f'model = "{device.model}"',
            f"length_um = {device.length:g}",
            f"pinch_off_v = {fit.pinch_off:.4f}",
            f"swept_finger_um = {device.swept_width:g}",
            f"slope_ma_per_v_um = {fit.slope / device.swept_width * 1e3:.5f}",
            f"fit_from_v = {fit.gate_low:.3f}",
            f"fit_to_v = {fit.gate_high:.3f}",
            f"fit_points = {fit.points}",
            f"fit_error_pct = {fit.error * 100:.2f}",
            f"width_um = {device.width:.3f}",
            f"finger_width_um = {device.finger_width:.3f}",
            f"fingers = {device.fingers}",
            f"replica_fingers = {device.replica_fingers}",
            f"mirror_ratio = {device.ratio}",
            f"quiescent_ma = {device.quiescent * 1e3:.4f}",
            f"vgg_v = {device.bias:.4f}",
            f"gate_amplitude_v = {device.amplitude:.4f}",
            f"conduction_angle_deg = {math.degrees(2 * device.half_angle):.2f}",
            f"dc_at_peak_ma = {device.dc_at_peak * 1e3:.4f}",
            f"curve_vgg_v = {device.curve_bias:.4f}",
        ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the pre-driver's output devices on the kit's curves.")
    parser.add_argument("--targets", type=Path, default=TARGETS)
    parser.add_argument("--out", type=Path, default=SIZES)
    parser.add_argument("--work", type=Path, default=WORK, help="ngspice run folder")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    try:
        targets = load_targets(args.targets)
        theta0, devices = run(targets, args.work, args.ngspice)
    except (SizingError, classes.ClassError, kit.KitError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1

    # report and write
    for device in devices:
        print(f"{device.name}: Vp {device.fit.pinch_off:.4f} V, slope "
              f"{device.fit.slope / device.swept_width * 1e3:.5f} mA/V/um, W {device.width:.3f} um, "
              f"ratio {device.ratio}, Iq {device.quiescent * 1e3:.3f} mA, Vgg {device.bias:.4f} V, "
              f"vg {device.amplitude:.4f} V, alpha {math.degrees(2 * device.half_angle):.2f} deg")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(render(targets, theta0, devices, args.targets))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
