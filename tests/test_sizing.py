"""Pre-driver output stage point."""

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
NETLIST_KEYS = ("finger_width_um", "fingers", "length_um", "replica_fingers")

spec = importlib.util.spec_from_file_location("predriver_size", SCRIPT)
size = importlib.util.module_from_spec(spec)
spec.loader.exec_module(size)

# made-up device: 0.1 mA/V per um above 0.7 V
PINCH = 0.7
SLOPE_PER_UM = 1e-4


def linear_curve(width=10.0, pinch=PINCH, vdd=3.3):
    gate = np.arange(round(vdd / size.SWEEP_STEP) + 1) * size.SWEEP_STEP
    return gate, SLOPE_PER_UM * width * np.clip(gate - pinch, 0.0, None)


def square_curve(gain, threshold, vdd=3.3):
    gate = np.arange(round(vdd / size.SWEEP_STEP) + 1) * size.SWEEP_STEP
    return gate, gain * np.clip(gate - threshold, 0.0, None) ** 2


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


def stub_sweep(monkeypatch, calls=None):
    """Replace the ngspice sweep with straight lines of the devices' whole widths."""
    def curves(targets, folder, ngspice="ngspice", timeout=size.TIMEOUT):
        if calls is not None:
            calls.append(folder)
        return {name: linear_curve(size.width(targets, name)) for name in size.DEVICES}

    monkeypatch.setattr(size, "sweep", curves)


# line model on made-up curves

def test_linear_curve_matches_a_hand_calculation():
    targets = committed_targets()
    device = size.operate("nmos", linear_curve(140.0), targets)

    # hand calculation for 80 fingers of 1.75 um on a 4-finger replica fed by 16 units:
    # line 16 / 9 * 10 uA = 17.7778 uA, Iq = 20 * 17.7778 uA = 0.355556 mA
    # gm = 0.1 mA/V/um * 140 um = 14 mA/V
    # Vgg = 0.7 + 0.355556 / 14 = 0.725397 V, Vf = 0.7 + 6.3 / 14 = 1.15 V, vg = 0.424603 V
    # cos theta0 = -0.025397 / 0.424603 = -0.355556 / (6.3 - 0.355556) = -0.0598131
    # alpha = 2 acos(-0.0598131) = 186.8582 deg
    print(device, flush=True)
    assert device.width == pytest.approx(140.0)
    assert device.ratio == 20
    assert device.line_current == pytest.approx(17.7778e-6, rel=1e-5)
    assert device.quiescent == pytest.approx(0.355556e-3, rel=1e-5)
    assert device.fit.pinch_off == pytest.approx(0.7, abs=1e-9)
    assert device.fit.slope == pytest.approx(14e-3, rel=1e-9)
    assert device.bias == pytest.approx(0.725397, abs=1e-6)
    assert device.amplitude == pytest.approx(0.424603, abs=1e-6)
    assert math.degrees(2 * device.half_angle) == pytest.approx(186.8582, abs=1e-4)
    assert device.curve_bias == pytest.approx(device.bias, abs=1e-9)
    assert device.curve_amplitude == pytest.approx(device.amplitude, abs=1e-9)


def test_square_law_curve_is_read_off_the_curve():
    targets = committed_targets()
    device = size.operate("nmos", square_curve(10e-3, 0.6), targets)

    # 10 mA/V^2 above 0.6 V: 0.6 + sqrt(0.355556 / 10) = 0.788562 V, and 6.3 mA at 0.6 + sqrt(0.63) V
    print(f"curve Vgg {device.curve_bias:.6f} V, curve vg {device.curve_amplitude:.6f} V, "
          f"line Vgg {device.bias:.6f} V", flush=True)
    assert device.curve_bias == pytest.approx(0.788562, abs=1e-4)
    assert device.curve_amplitude == pytest.approx(0.605168, abs=1e-4)
    assert device.bias > device.curve_bias


def test_run_sweeps_once_and_reports_both_devices(monkeypatch, tmp_path):
    calls = []
    stub_sweep(monkeypatch, calls)
    devices = size.run(committed_targets(), tmp_path)
    assert len(calls) == 1
    assert [device.name for device in devices] == ["nmos", "pmos"]
    assert [device.width for device in devices] == pytest.approx([140.0, 340.0])
    assert [device.ratio for device in devices] == [20, 16]
    assert [device.quiescent for device in devices] == pytest.approx([0.355556e-3, 0.284444e-3], rel=1e-5)
    assert size.correction_share(committed_targets()) == pytest.approx(0.071111e-3, rel=1e-4)


def test_written_file_keeps_the_keys_the_netlist_reads(monkeypatch, tmp_path):
    stub_sweep(monkeypatch)
    out = tmp_path / "sizes.toml"
    assert size.main(["--out", str(out), "--work", str(tmp_path / "work")]) == 0
    written = tomllib.loads(out.read_text())
    targets = committed_targets()
    for name in size.DEVICES:
        print(name, {key: written[name][key] for key in NETLIST_KEYS}, flush=True)
        for key in NETLIST_KEYS:
            assert written[name][key] == targets[name, key]
        assert isinstance(written[name]["fingers"], int)
        assert isinstance(written[name]["replica_fingers"], int)
        assert written[name]["model"] == size.DEVICES[name]
    assert written["correction"]["share_ma"] == pytest.approx(0.0711)


def test_gate_trough_below_ground_is_refused():
    targets = committed_targets()
    device = size.operate("nmos", linear_curve(140.0, pinch=1.2), targets)

    # the trough Vgg - vg moves with the pinch-off voltage alone on this curve
    edge = 1.2 - (device.bias - device.amplitude)
    print(f"trough at 0 V for a pinch-off of {edge:.6f} V", flush=True)
    size.operate("nmos", linear_curve(140.0, pinch=edge + 1e-4), targets)
    refused(lambda: size.operate("nmos", linear_curve(140.0, pinch=edge - 1e-4), targets), "swings")


def test_gate_crest_above_vdd_is_refused():
    targets = committed_targets()

    # Fit to 90 % of the peak, so that the sweep holds the fit range when the line's crest passes VDD.
    targets["curve", "fit_high"] = 0.9
    edge = 3.3 - 6.3 / 14
    print(f"crest at 3.3 V for a pinch-off of {edge:.6f} V", flush=True)
    size.operate("nmos", linear_curve(140.0, pinch=edge - 1e-4), targets)
    refused(lambda: size.operate("nmos", linear_curve(140.0, pinch=edge + 1e-4), targets), "swings")


def test_curve_short_of_the_peak_is_refused():
    targets = committed_targets()
    targets["curve", "fit_high"] = 0.9
    gate, current = linear_curve(140.0)
    refused(lambda: size.operate("nmos", (gate, np.minimum(current, 6.0e-3)), targets), "short of")


def test_quiescent_current_below_the_rising_curve_is_refused():
    targets = committed_targets()
    gate, current = linear_curve(140.0)

    # a dip between the quiescent current and the fit range
    dip = int(np.searchsorted(current, 0.5e-3))
    current[dip + 1] = current[dip - 1]
    refused(lambda: size.operate("nmos", (gate, current), targets), "below the rising part")


def test_fit_needs_enough_points():
    gate, current = linear_curve()
    # 5 uA a step from 10 uA: five points up to 30.5 uA, four up to 27.5 uA
    fit = size.fit_line(gate, current, 8e-6, 30.5e-6)
    assert fit.points == size.FIT_POINTS
    refused(lambda: size.fit_line(gate, current, 8e-6, 27.5e-6), "only 4")


def test_fit_refuses_a_curve_that_falls_in_its_range():
    gate, current = linear_curve(140.0)
    current[200] = current[199] * 0.5
    refused(lambda: size.fit_device(gate, current, 6.3e-3, (0.1, 1.0)), "falls at 0.995 V")


def test_fit_takes_leakage_that_wanders_below_its_range():
    gate, current = linear_curve(140.0)
    current[:5] = [5.2e-14, 5.1e-14, 5.0e-14, 4.9e-14, 5.3e-14]
    fit = size.fit_device(gate, current, 6.3e-3, (0.1, 1.0))
    assert fit.pinch_off == pytest.approx(PINCH)


def test_fit_refuses_a_range_beyond_the_sweep():
    gate, current = linear_curve(140.0, pinch=3.0)
    refused(lambda: size.fit_device(gate, current, 6.3e-3, (0.1, 1.0)), "beyond the sweep")


# inputs past their limits

LIMITS = [
    (("kit", "temp_c"), -40.001, -40.0, "outside"),
    (("kit", "temp_c"), 125.001, 125.0, "outside"),
    (("kit", "vdd_v"), 3.6001, 3.6, "outside"),
    (("kit", "vdd_v"), 0.0, None, "outside"),
    (("curve", "fit_low"), 0.0, 1e-6, "outside"),
    (("curve", "fit_low"), 1.0, 0.9999, "outside"),
    (("curve", "fit_high"), 1.0001, 1.0, "outside"),
    (("curve", "fit_high"), 0.1, 0.1001, "outside"),
    (("drive", "peak_ma"), 0.0, None, "outside"),
    (("drive", "peak_ma"), 0.7111, 0.7112, "past class A"),
    (("bias", "ibias_ua"), 0.0, 1e-3, "outside"),
    (("bias", "units_per_ibias"), 0, None, "units_per_ibias"),
    (("nmos", "finger_width_um"), 0.295, 0.3, "nmosHV_minW"),
    (("nmos", "finger_width_um"), 10.005, 10.0, "nmosHV_maxW"),
    (("nmos", "finger_width_um"), 1.752, 1.755, "grid"),
    (("nmos", "length_um"), 0.445, 0.45, "nmosHV_minL"),
    (("nmos", "length_um"), 10.005, 10.0, "nmosHV_maxL"),
    (("nmos", "fingers"), 101, 100, "nmosHV_maxNG"),
    (("nmos", "fingers"), 0, None, "nmosHV fingers"),
    (("nmos", "replica_fingers"), 0, 1, "replica_fingers"),
    (("nmos", "line_units"), 142, 141, "past class A"),
    (("pmos", "finger_width_um"), 0.295, 0.3, "pmosHV_minW"),
    (("pmos", "finger_width_um"), 10.005, 10.0, "pmosHV_maxW"),
    (("pmos", "length_um"), 0.395, 0.4, "pmosHV_minL"),
    (("pmos", "length_um"), 10.005, 10.0, "pmosHV_maxL"),
    (("pmos", "fingers"), 101, None, "pmosHV_maxNG"),
    (("pmos", "replica_fingers"), 81, 80, "replica_fingers"),
    (("pmos", "replica_fingers"), 6, 8, "whole multiple"),
    (("pmos", "line_units"), 0, 1, "line_units"),
    (("pmos", "line_units"), 20, 19, "nothing to carry"),
    (("correction", "finger_width_um"), 0.295, 0.3, "pmosHV_minW"),
    (("correction", "length_um"), 0.395, 0.4, "pmosHV_minL"),
    (("correction", "fingers"), 101, 100, "pmosHV_maxNG"),
    (("correction", "fingers"), 0, 1, "pmosHV fingers"),
]


@pytest.mark.parametrize("key, past, inside, pattern", LIMITS,
                         ids=[f"{key[0]}.{key[1]}={past}" for key, past, _, _ in LIMITS])
def test_input_just_past_its_limit_is_refused(key, past, inside, pattern):
    targets = committed_targets()
    targets[key] = past
    refused(lambda: size.check_targets(targets), pattern)
    if inside is not None:
        targets[key] = inside
        size.check_targets(targets)
        print(f"taken: {key[0]}.{key[1]} = {inside}", flush=True)


@pytest.mark.parametrize("key, value", [(("nmos", "fingers"), 80.0), (("pmos", "replica_fingers"), True),
                                        (("bias", "units_per_ibias"), 9.0)])
def test_count_that_is_not_whole_is_refused(key, value):
    targets = committed_targets()
    targets[key] = value
    refused(lambda: size.check_targets(targets), "whole number")


def test_unknown_corner_is_refused():
    targets = committed_targets()
    targets["kit", "corner"] = "typical"
    refused(lambda: size.check_targets(targets), "corner")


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
    "fraction_for_count": (None, "whole number", ("fingers = 80\n", "fingers = 80.0\n")),
    "text_for_count": (None, "whole number", ("replica_fingers = 4", 'replica_fingers = "4"')),
    "unknown_key": (None, "unknown keys", ("peak_ma = 6.3", "peak_ma = 6.3\npeak_a = 0.0063")),
    "missing_key": (None, "missing", ("ibias_ua = 10.0", "")),
    "missing_section": (None, "sections", ("[correction]", "[correction_old]")),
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
    refused(lambda: size.sweep(committed_targets(), tmp_path / "run", ngspice), "no curve")


def test_sweep_takes_each_device_whole():
    deck = size.sweep_deck(committed_targets())
    print(deck, flush=True)
    assert "sg13_hv_nmos w=140u l=0.45u ng=80" in deck
    assert "sg13_hv_pmos w=340u l=0.4u ng=80" in deck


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


@pytest.mark.parametrize("name", list(size.DEVICES))
def test_committed_angle_matches_a_hand_calculation(name):
    sizes = tomllib.loads(COMMITTED.read_text())
    quiescent = sizes[name]["quiescent_ma"]
    peak = sizes["peak_ma"]

    # (5.44) at theta = 0 on the line: cos theta0 = -Iq / (Ipk - Iq)
    angle = 2 * math.degrees(math.acos(-quiescent / (peak - quiescent)))
    print(f"{name}: Iq {quiescent} mA, peak {peak} mA, by hand {angle:.3f} deg, "
          f"script {sizes[name]['conduction_angle_deg']} deg", flush=True)
    assert sizes[name]["conduction_angle_deg"] == pytest.approx(angle, abs=0.01)


def operating_points(folder):
    """Drain current of each output device at four gate voltages, VDS at VDD/2."""
    sizes = tomllib.loads(COMMITTED.read_text())
    library, section = size.models(sizes["corner"])
    vdd = sizes["vdd_v"]
    lines = ["* output devices at their reported points", f".lib {library} {section}",
             f".temp {sizes['temp_c']:g}", f"VSP sp 0 {vdd:g}"]
    gates = {}
    for name in size.DEVICES:
        device = sizes[name]
        gates[name] = {"linear": device["vgg_v"], "crest": device["vgg_v"] + device["gate_amplitude_v"],
                       "curve": device["curve_vgg_v"],
                       "peak": device["curve_vgg_v"] + device["curve_gate_amplitude_v"]}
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


QUIESCENT_MISS = ("pegab:miss:sizing-linear-vgg the least-squares line over 10 to 100 % of the peak current lies "
                  "below the convex device curve near pinch-off, so at the line's Vgg each output device "
                  "carries about twice the mirrored current")
CREST_MISS = ("pegab:miss:sizing-crest the least-squares line lies below the convex device curve at the top "
              "of its range too, so at Vgg + vg the PMOS output device carries 13 % more than the 6.3 mA peak")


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
          f"ngspice {simulated * 1e3:.4f} mA, {(simulated / model - 1) * 100:+.1f} %", flush=True)
    assert simulated == pytest.approx(model, rel=0.20)


# The NMOS crest lands just inside the limit, so only the PMOS crest is a listed miss.
@pytest.mark.parametrize("name", [
    "nmos",
    pytest.param("pmos", marks=pytest.mark.xfail(strict=True, reason=CREST_MISS)),
])
def test_peak_current_at_the_crest_matches_ngspice(operating, name):
    """Within 10 %, which moves the output power at P1dB by 0.8 dB."""
    sizes, figures = operating
    model = sizes["peak_ma"] * 1e-3
    simulated = figures[f"{name}_crest_a"]
    print(f"{name} at Vgg + vg: line {model * 1e3:.4f} mA, ngspice {simulated * 1e3:.4f} mA, "
          f"{(simulated / model - 1) * 100:+.1f} %", flush=True)
    assert simulated == pytest.approx(model, rel=0.10)


@pytest.mark.parametrize("name", list(size.DEVICES))
def test_curve_vgg_carries_the_mirrored_current(operating, name):
    """Within 2 %: the curve is swept on a 5 mV grid."""
    sizes, figures = operating
    mirrored = sizes[name]["quiescent_ma"] * 1e-3
    simulated = figures[f"{name}_curve_a"]
    print(f"{name} at {sizes[name]['curve_vgg_v']} V: mirror {mirrored * 1e3:.4f} mA, "
          f"ngspice {simulated * 1e3:.4f} mA", flush=True)
    assert simulated == pytest.approx(mirrored, rel=0.02)


@pytest.mark.parametrize("name", list(size.DEVICES))
def test_curve_amplitude_reaches_the_peak(operating, name):
    """Within 2 %, as for the bias."""
    sizes, figures = operating
    peak = sizes["peak_ma"] * 1e-3
    simulated = figures[f"{name}_peak_a"]
    print(f"{name} at curve Vgg + curve vg: peak {peak * 1e3:.4f} mA, ngspice {simulated * 1e3:.4f} mA",
          flush=True)
    assert simulated == pytest.approx(peak, rel=0.02)
