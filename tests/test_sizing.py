"""Pre-driver sizing script."""

import importlib.util
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "blocks" / "predriver" / "size.py"
COMMITTED = ROOT / "blocks" / "predriver" / "sizes.toml"
FIGURE = re.compile(r"^(?:\w+\.)?(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

spec = importlib.util.spec_from_file_location("predriver_size", SCRIPT)
size = importlib.util.module_from_spec(spec)
spec.loader.exec_module(size)

# made-up device: 1 mA/V per 10 um above 0.7 V
PINCH = 0.7
SLOPE_PER_UM = 1e-4


def linear_curve(width=10.0, pinch=PINCH, vdd=3.3):
    gate = np.arange(round(vdd / size.SWEEP_STEP) + 1) * size.SWEEP_STEP
    return gate, SLOPE_PER_UM * width * np.clip(gate - pinch, 0.0, None)


def committed_targets():
    return size.load_targets(size.TARGETS)


def refused(call, pattern=None):
    with pytest.raises(size.SizingError, match=pattern) as caught:
        call()
    print(f"refused: {caught.value}", flush=True)


def fake_ngspice(folder, body):
    path = folder / "fake-ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


# maths on a made-up curve

def test_linear_curve_matches_a_hand_calculation():
    targets = committed_targets()
    theta0 = size.target_half_angle(targets)
    device = size.size_device("nmos", linear_curve(), targets, theta0, 10.0)

    # hand calculation at 190 degrees, 6.3 mA peak and 0.4 V amplitude:
    # Vf - Vp = 0.4 (1 - cos 95 deg) = 0.434862 V
    # least width 6.3 mA / (0.1 mA/V/um * 0.434862 V) = 144.874 um
    # Iq = 6.3 mA * 0.0871557 / 1.0871557 = 0.50507 mA, so a ratio of 51
    # finger 144.874 um / 51 = 2.8407 um, 2.845 um on the grid; W = 51 * 2.845 = 145.095 um
    # gm = 14.5095 mA/V; Vgg = 0.7 + 0.51 / 14.5095 = 0.735149 V; Vf = 0.7 + 6.3 / 14.5095 = 1.134198 V
    # vg = 0.399049 V; theta0 = acos(-0.035149 / 0.399049) = 95.0533 deg
    print(device)
    assert device.fit.pinch_off == pytest.approx(0.7, abs=1e-9)
    assert device.fit.slope == pytest.approx(1e-3, rel=1e-9)
    assert device.ratio == 51
    assert device.replica_fingers == 1
    assert device.fingers == 51
    assert device.finger_width == pytest.approx(2.845)
    assert device.width == pytest.approx(145.095)
    assert device.quiescent == pytest.approx(0.51e-3)
    assert device.bias == pytest.approx(0.735149, abs=1e-6)
    assert device.amplitude == pytest.approx(0.399049, abs=1e-6)
    assert math.degrees(2 * device.half_angle) == pytest.approx(190.1066, abs=1e-3)
    assert device.curve_bias == pytest.approx(device.bias, abs=1e-9)
    assert device.dc_at_peak == pytest.approx(2.10517e-3, rel=1e-5)


def test_quiescent_pair_gives_the_same_half_angle():
    targets = committed_targets()
    del targets["drive", "conduction_angle_deg"]
    targets["drive", "quiescent_ma"] = 0.5
    size.check_targets(targets)
    theta0 = size.target_half_angle(targets)

    # cos(theta0) = -0.5 / (6.3 - 0.5)
    assert math.cos(theta0) == pytest.approx(-0.5 / 5.8)
    device = size.size_device("pmos", linear_curve(), targets, theta0, 10.0)
    assert device.ratio == 50


def test_wide_device_takes_more_fingers_per_replica():
    targets = committed_targets()
    targets["drive", "gate_amplitude_v"] = 0.08
    device = size.size_device("pmos", linear_curve(), targets, size.target_half_angle(targets), 10.0)

    # least width 6.3 / (0.1 * 0.08 * 1.0871557) = 724.37 um, 14.2 um a replica: 2 fingers of 7.105 um
    assert device.replica_fingers == 2
    assert device.finger_width == pytest.approx(7.105)
    assert device.width == pytest.approx(102 * 7.105)


def test_run_settles_on_the_swept_finger(monkeypatch, tmp_path):
    swept = []

    def curves(targets, folder, widths, ngspice="ngspice", timeout=size.TIMEOUT):
        swept.append(dict(widths))
        return {name: linear_curve(width) for name, width in widths.items()}

    monkeypatch.setattr(size, "sweep", curves)
    _, devices = size.run(committed_targets(), tmp_path)
    assert swept == [{"nmos": 10.0, "pmos": 10.0}, {"nmos": 2.845, "pmos": 2.845}]
    assert [device.width for device in devices] == pytest.approx([145.095, 145.095])


def test_run_fails_when_the_finger_does_not_settle(monkeypatch, tmp_path):
    def curves(targets, folder, widths, ngspice="ngspice", timeout=size.TIMEOUT):
        return {name: linear_curve(width * width / 10) for name, width in widths.items()}

    monkeypatch.setattr(size, "sweep", curves)
    refused(lambda: size.run(committed_targets(), tmp_path), "did not settle")


@pytest.mark.parametrize("moves, expected", [
    ({"nmos": 0.0, "pmos": 0.0}, True),
    ({"nmos": 0.01, "pmos": -0.01}, True),
    ({"nmos": 0.0, "pmos": 0.0101}, False),
    ({"nmos": 0.0101, "pmos": 0.0}, False),
    ({"nmos": -0.0101, "pmos": 0.0}, False),
    ({"nmos": 0.0, "pmos": -0.0101}, False),
])
def test_settling_waits_for_every_device(moves, expected):
    assert size.settled(moves) is expected


def test_fit_needs_enough_points():
    gate, current = linear_curve()
    # 5 uA a step from 10 uA: five points up to 30.5 uA, four up to 27.5 uA
    fit = size.fit_line(gate, current, 8e-6, 30.5e-6)
    assert fit.points == size.FIT_POINTS
    refused(lambda: size.fit_line(gate, current, 8e-6, 27.5e-6), "only 4")


def test_fit_refuses_a_curve_that_falls_in_its_range():
    gate, current = linear_curve()
    current[200] = current[199] * 0.5
    refused(lambda: size.fit_device(gate, current, math.radians(95), 0.4, (0.1, 1.0)), "falls at 0.995 V")


def test_fit_takes_leakage_that_wanders_below_its_range():
    gate, current = linear_curve()
    current[:5] = [5.2e-14, 5.1e-14, 5.0e-14, 4.9e-14, 5.3e-14]
    fit = size.fit_device(gate, current, math.radians(95), 0.4, (0.1, 1.0))
    assert fit.pinch_off == pytest.approx(PINCH)


def test_fit_refuses_a_range_beyond_the_sweep():
    gate, current = linear_curve(pinch=3.0)
    refused(lambda: size.fit_device(gate, current, math.radians(95), 1.5, (0.1, 1.0)), "beyond the sweep")


# targets past their limits

LIMITS = [
    (("kit", "temp_c"), -40.001, -40.0),
    (("kit", "temp_c"), 125.001, 125.0),
    (("kit", "vdd_v"), 3.6001, 3.6),
    (("kit", "vdd_v"), 0.0, None),
    (("curve", "reference_width_um"), 0.295, 0.3),
    (("curve", "reference_width_um"), 10.005, 10.0),
    (("curve", "fit_low"), 0.0, 1e-6),
    (("curve", "fit_low"), 1.0, 0.9999),
    (("curve", "fit_high"), 1.0001, 1.0),
    (("curve", "fit_high"), 0.1, 0.1001),
    (("drive", "conduction_angle_deg"), 180.0, 180.001),
    (("drive", "conduction_angle_deg"), 360.001, 360.0),
    (("drive", "peak_ma"), 0.0, 1e-6),
    (("drive", "peak_ma"), -6.3, None),
    (("drive", "gate_amplitude_v"), 0.0, 1e-3),
    (("drive", "gate_amplitude_v"), 1.6501, 1.65),
    (("drive", "reference_ua"), 0.0, 1e-3),
    (("nmos", "length_um"), 0.445, 0.45),
    (("nmos", "length_um"), 10.005, 10.0),
    (("pmos", "length_um"), 0.395, 0.4),
    (("pmos", "length_um"), 10.005, 10.0),
]


@pytest.mark.parametrize("key, past, inside", LIMITS, ids=[f"{key[1]}={past}" for key, past, _ in LIMITS])
def test_target_just_past_its_limit_is_refused(key, past, inside):
    targets = committed_targets()
    if key == ("curve", "fit_low") and past == 1.0:
        targets["curve", "fit_high"] = 1.0
    targets[key] = past
    refused(lambda: size.check_targets(targets), "outside")
    if inside is not None:
        targets[key] = inside
        size.check_targets(targets)


@pytest.mark.parametrize("past, inside", [(0.0, 1e-6), (3.1501, 3.15)])
def test_quiescent_target_past_its_limit_is_refused(past, inside):
    targets = committed_targets()
    del targets["drive", "conduction_angle_deg"]
    targets["drive", "quiescent_ma"] = past
    refused(lambda: size.check_targets(targets), "outside")
    targets["drive", "quiescent_ma"] = inside
    size.check_targets(targets)


def test_angle_and_quiescent_current_together_or_neither_are_refused():
    targets = committed_targets()
    targets["drive", "quiescent_ma"] = 0.5
    refused(lambda: size.check_targets(targets), "exactly one")
    del targets["drive", "quiescent_ma"], targets["drive", "conduction_angle_deg"]
    refused(lambda: size.check_targets(targets), "exactly one")


def test_unknown_corner_is_refused():
    targets = committed_targets()
    targets["kit", "corner"] = "typical"
    refused(lambda: size.check_targets(targets), "corner")


@pytest.mark.parametrize("reference_ua, ratio", [(1011.0, None), (1010.0, 1)])
def test_reference_above_twice_the_quiescent_current_is_refused(reference_ua, ratio):
    targets = committed_targets()
    targets["drive", "reference_ua"] = reference_ua
    theta0 = size.target_half_angle(targets)
    if ratio is None:
        refused(lambda: size.size_device("nmos", linear_curve(), targets, theta0, 10.0), "below half")
    else:
        assert size.size_device("nmos", linear_curve(), targets, theta0, 10.0).ratio == ratio


def test_gate_trough_below_ground_is_refused():
    targets = committed_targets()
    targets["drive", "gate_amplitude_v"] = 1.0
    theta0 = size.target_half_angle(targets)
    device = size.size_device("nmos", linear_curve(pinch=1.2), targets, theta0, 10.0)

    # the trough Vgg - vg moves with the pinch-off voltage alone on this curve
    edge = 1.2 - (device.bias - device.amplitude)
    print(f"trough at 0 V for a pinch-off of {edge:.6f} V")
    size.size_device("nmos", linear_curve(pinch=edge + 1e-4), targets, theta0, 10.0)
    refused(lambda: size.size_device("nmos", linear_curve(pinch=edge - 1e-4), targets, theta0, 10.0),
            "swings")


def test_gate_crest_above_vdd_is_refused():
    targets = committed_targets()
    targets["drive", "gate_amplitude_v"] = 1.0
    theta0 = size.target_half_angle(targets)
    device = size.size_device("nmos", linear_curve(pinch=1.2), targets, theta0, 10.0)
    edge = 3.3 - (device.bias + device.amplitude - 1.2)
    print(f"crest at 3.3 V for a pinch-off of {edge:.6f} V")
    refused(lambda: size.size_device("nmos", linear_curve(pinch=edge + 1e-4), targets, theta0, 10.0))


# targets file

def test_missing_targets_file_fails(tmp_path):
    refused(lambda: size.load_targets(tmp_path / "targets.toml"), "missing")
    assert size.main(["--targets", str(tmp_path / "targets.toml"), "--out", str(tmp_path / "sizes.toml"),
                      "--work", str(tmp_path / "work")]) == 1
    assert not (tmp_path / "sizes.toml").exists()


GARBLED = {
    "not_toml": ("[kit\ncorner = tt\n", "Expected"),
    "empty": ("", "sections"),
    "text_for_number": (None, "finite number", ("peak_ma = 6.3", 'peak_ma = "6.3"')),
    "boolean": (None, "finite number", ("vdd_v = 3.3", "vdd_v = true")),
    "unknown_key": (None, "unknown keys", ("peak_ma = 6.3", "peak_ma = 6.3\npeak_a = 0.0063")),
    "missing_key": (None, "missing", ("gate_amplitude_v = 0.4", "")),
    "missing_section": (None, "sections", ("[pmos]", "[pmos_old]")),
    "corner_number": (None, "string", ('corner = "tt"', "corner = 1")),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_targets_file_fails(tmp_path, case):
    text, pattern, *edit = GARBLED[case]
    if text is None:
        old, new = edit[0]
        source = size.TARGETS.read_text()
        assert old in source
        text = source.replace(old, new)
    path = tmp_path / "targets.toml"
    path.write_text(text)
    refused(lambda: size.load_targets(path), pattern)


# ngspice failures

def test_missing_ngspice_fails(tmp_path):
    missing = str(tmp_path / "no-ngspice")
    refused(lambda: size.run_ngspice(tmp_path, "deck", "* deck\n.end\n", ngspice=missing), "not found")


def test_ngspice_exiting_non_zero_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "echo crashed; exit 3")
    refused(lambda: size.run_ngspice(tmp_path / "run", "deck", "* deck\n", ngspice), "exited with 3")


def test_ngspice_printing_an_error_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "echo 'Error: unknown subckt: xmn'; exit 0")
    refused(lambda: size.run_ngspice(tmp_path / "run", "deck", "* deck\n", ngspice), "unknown subckt")


def test_ngspice_timing_out_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "exec sleep 30")
    refused(lambda: size.run_ngspice(tmp_path / "run", "deck", "* deck\n", ngspice, timeout=1), "within 1 s")


def test_ngspice_writing_no_curve_fails(tmp_path):
    ngspice = fake_ngspice(tmp_path, "exit 0")
    targets = committed_targets()
    refused(lambda: size.sweep(targets, tmp_path / "run", {"nmos": 10.0, "pmos": 10.0}, ngspice), "no curve")


def write_curve(path, rows, header="v-sweep         ids"):
    path.write_text(header + "\n" + "".join(f" {gate:.8e}  {current:.8e}\n" for gate, current in rows))
    return path


def test_curve_reads_back(tmp_path):
    gate, current = linear_curve()
    path = write_curve(tmp_path / "pmos.txt", zip(-gate, current))
    read_gate, read_current = size.read_curve(path, 3.3, -1.0)
    assert read_gate == pytest.approx(gate)
    assert read_current == pytest.approx(current)


@pytest.mark.parametrize("case", ["header", "short", "text", "grid", "nan", "columns"])
def test_garbled_curve_fails(tmp_path, case):
    gate, current = linear_curve()
    rows = list(zip(gate, current))
    header = "v-sweep         ids"
    if case == "header":
        header = "v-sweep         i(vdn)"
    elif case == "short":
        rows = rows[:-1]
    elif case == "grid":
        rows[10] = (rows[10][0] + 0.001, rows[10][1])
    elif case == "nan":
        rows[10] = (rows[10][0], math.nan)
    path = write_curve(tmp_path / "nmos.txt", rows, header)
    lines = path.read_text().splitlines()
    if case == "text":
        lines[20] = " 9.50000000e-02  1.2.3"
    elif case == "columns":
        lines[30] += " 1.0"
    path.write_text("\n".join(lines) + "\n")
    refused(lambda: size.read_curve(path, 3.3, 1.0))


# generated file and second simulation

@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing")
    out = folder / "sizes.toml"
    assert size.main(["--out", str(out), "--work", str(folder / "work")]) == 0
    return out


def test_committed_sizes_are_what_the_script_writes(regenerated):
    assert COMMITTED.is_file(), "run '$PYTHON_EXE blocks/predriver/size.py'"
    committed = COMMITTED.read_text()
    assert committed.startswith("# Generated by blocks/predriver/size.py")
    assert committed == regenerated.read_text(), "stale; run '$PYTHON_EXE blocks/predriver/size.py'"


def operating_points(folder):
    """Drain current of each sized device at three gate voltages, VDS at VDD/2."""
    sizes = tomllib.loads(COMMITTED.read_text())
    library, section = size.models(sizes["corner"])
    vdd = sizes["vdd_v"]
    lines = ["* sized output devices", f".lib {library} {section}", f".temp {sizes['temp_c']:g}",
             f"VSP sp 0 {vdd:g}"]
    gates = {}
    for name in size.DEVICES:
        device = sizes[name]
        gates[name] = {"linear": device["vgg_v"], "crest": device["vgg_v"] + device["gate_amplitude_v"],
                       "curve": device["curve_vgg_v"]}
        for point, voltage in gates[name].items():
            node = f"{name}_{point}"
            shape = f"w={device['width_um']:g}u l={device['length_um']:g}u ng={device['fingers']}"
            if name == "nmos":
                lines += [f"VD_{node} d_{node} 0 {vdd / 2:g}", f"VG_{node} g_{node} 0 {voltage:.6f}",
                          f"X_{node} d_{node} g_{node} 0 0 {device['model']} {shape}"]
            else:
                lines += [f"VD_{node} d_{node} 0 {vdd / 2:g}", f"VG_{node} g_{node} sp {-voltage:.6f}",
                          f"X_{node} d_{node} g_{node} sp sp {device['model']} {shape}"]
    lines += [".control", "op"]
    for name in size.DEVICES:
        sign = "-" if name == "nmos" else ""
        for point in gates[name]:
            lines += [f"let {name}_{point}_a = {sign}i(vd_{name}_{point})", f"print {name}_{point}_a"]
    lines += [".endc", ".end", ""]
    output = size.run_ngspice(folder, "operating", "\n".join(lines))
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    expected = {f"{name}_{point}_a" for name in size.DEVICES for point in gates[name]}
    assert expected <= set(figures), f"ngspice printed {sorted(figures)}, expected {sorted(expected)}"
    return sizes, figures


@pytest.fixture(scope="module")
def operating(tmp_path_factory):
    return operating_points(tmp_path_factory.mktemp("operating"))


QUIESCENT_MISS = ("pegab:miss:sizing-linear-vgg the least-squares line over 10 to 100 % of the peak current lies below the "
                  "convex device curve near pinch-off, so at the line's Vgg the sized device carries about "
                  "60 % more than the 0.51 mA that the line predicts")
CREST_MISS = ("pegab:miss:sizing-crest the least-squares line lies below the convex device curve at the top of its range "
              "too, so at Vgg + vg the sized device carries 10 to 14 % more than the 6.3 mA peak")


@pytest.mark.parametrize("name", [
    pytest.param("nmos", marks=pytest.mark.xfail(strict=True, reason=QUIESCENT_MISS)),
    pytest.param("pmos", marks=pytest.mark.xfail(strict=True, reason=QUIESCENT_MISS)),
])
def test_quiescent_current_at_the_linear_vgg_matches_ngspice(operating, name):
    """Within 20 %, about what a designer allows on a quiescent current before budgeting it again."""
    sizes, figures = operating
    model = sizes[name]["quiescent_ma"] * 1e-3
    simulated = figures[f"{name}_linear_a"]
    print(f"{name} at Vgg {sizes[name]['vgg_v']} V: line {model * 1e3:.4f} mA, "
          f"ngspice {simulated * 1e3:.4f} mA, {(simulated / model - 1) * 100:+.1f} %")
    assert simulated == pytest.approx(model, rel=0.20)


@pytest.mark.parametrize("name", [
    pytest.param("nmos", marks=pytest.mark.xfail(strict=True, reason=CREST_MISS)),
    pytest.param("pmos", marks=pytest.mark.xfail(strict=True, reason=CREST_MISS)),
])
def test_peak_current_at_the_crest_matches_ngspice(operating, name):
    """Within 10 %, which moves the output power at P1dB by 0.8 dB."""
    sizes, figures = operating
    model = sizes["peak_ma"] * 1e-3
    simulated = figures[f"{name}_crest_a"]
    print(f"{name} at Vgg + vg: line {model * 1e3:.4f} mA, ngspice {simulated * 1e3:.4f} mA, "
          f"{(simulated / model - 1) * 100:+.1f} %")
    assert simulated == pytest.approx(model, rel=0.10)


@pytest.mark.parametrize("name", list(size.DEVICES))
def test_curve_vgg_carries_the_mirrored_current(operating, name):
    """Within 2 %: the curve is one swept finger on a 5 mV grid, read for the whole device."""
    sizes, figures = operating
    mirrored = sizes[name]["quiescent_ma"] * 1e-3
    simulated = figures[f"{name}_curve_a"]
    print(f"{name} at {sizes[name]['curve_vgg_v']} V: mirror {mirrored * 1e3:.4f} mA, "
          f"ngspice {simulated * 1e3:.4f} mA")
    assert simulated == pytest.approx(mirrored, rel=0.02)
