"""Pre-driver description, netlist and benches"""

import cmath
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlists" / "predriver.spice"
SIZES = ROOT / "blocks" / "predriver" / "sizes.toml"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


predriver = load("predriver_description", ROOT / "blocks" / "predriver" / "predriver.py")
benches = load("predriver_benches", ROOT / "blocks" / "predriver" / "benches.py")


def subcircuits(text):
    """Device lines of every subcircuit, by subcircuit and device name"""
    cells, name = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            name = fields[1]
            cells[name] = {}
        elif fields[0].lower() == ".ends":
            name = None
        elif name and fields[0][0] in "Xx" and not line.startswith("*"):
            cells[name][fields[0]] = fields
    return cells


def parameters(fields):
    values = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            values[key.lower()] = value
    return values


def microns(text):
    match = re.fullmatch(r"([0-9.eE+-]+)u", text)
    if not match:
        raise AssertionError(f"{text!r} is not a length in um")
    return float(match.group(1))


# netlist against the sizing script

@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make netlists")
    print(f"reading {NETLIST}")
    return subcircuits(NETLIST.read_text())


@pytest.mark.parametrize("kind, device, line, replica", [
    ("nmos", "XM2N", "pd_line_n2", "XMR"),
    ("pmos", "XM2P", "pd_line_p2", "XMR"),
])
def test_output_stage_matches_sizing(netlist, kind, device, line, replica):
    sizes = tomllib.loads(SIZES.read_text())[kind]
    print(f"comparing {device} and its replica with sizes.toml [{kind}]")
    main = parameters(netlist["pd_half"][device])
    copy = parameters(netlist[line][replica])
    finger = float(sizes["finger_width_um"])
    assert int(main["ng"]) == int(sizes["fingers"])
    assert microns(main["w"]) == pytest.approx(finger * int(sizes["fingers"]), rel=1e-4)
    assert microns(main["l"]) == pytest.approx(float(sizes["length_um"]))
    assert int(copy["ng"]) == int(sizes["replica_fingers"])
    assert microns(copy["w"]) == pytest.approx(finger * int(sizes["replica_fingers"]), rel=1e-4)
    assert int(main["ng"]) / int(copy["ng"]) == pytest.approx(float(sizes["mirror_ratio"]))
    units = parameters(netlist[line]["XMPI" if kind == "nmos" else "XMNI"])
    assert int(units["ng"]) == int(sizes["line_units"])


def test_output_stage_refuses_a_garbled_table(tmp_path):
    broken = tmp_path / "sizes.toml"
    broken.write_text("[nmos]\nfinger_width_um = 1.75\n")
    print("reading a table without the PMOS and without finger counts")
    with pytest.raises(KeyError):
        predriver.output_stage(broken)
    broken.write_text("[nmos\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        predriver.output_stage(broken)


def test_no_own_cell_carries_a_multiplier(netlist):
    own = set(netlist)
    for cell, devices in netlist.items():
        for name, fields in devices.items():
            model = [field for field in fields if "=" not in field][-1]
            if model in own:
                assert "m" not in parameters(fields), f"{cell}.{name} has m="


# benches

def test_bench_refuses_a_symbol_with_other_pins(tmp_path, monkeypatch):
    folder = tmp_path / "blocks" / "predriver"
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "blocks" / "predriver" / "predriver.sym", folder)
    text = (folder / "predriver.sym").read_text().replace("name=EN dir", "name=ENABLE dir")
    (folder / "predriver.sym").write_text(text)
    monkeypatch.setattr(benches, "ROOT", tmp_path)
    print("drawing the dc bench against a symbol whose EN pin is renamed")
    with pytest.raises(SystemExit, match="ENABLE"):
        benches.dc_bench()


def test_bench_refuses_a_symbol_without_pins(tmp_path, monkeypatch):
    folder = tmp_path / "blocks" / "predriver"
    folder.mkdir(parents=True)
    (folder / "predriver.sym").write_text("v {xschem version=3.4.8RC file_version=1.3}\n")
    monkeypatch.setattr(benches, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="no pins"):
        benches.ac_bench()
    (folder / "predriver.sym").unlink()
    with pytest.raises(SystemExit, match="no symbol"):
        benches.ac_bench()


# Tian's method against a loop of known phase margin

LOOP_GAIN = 100.0
POLES_HZ = (1e5, 3e7)


def hand_margin():
    """Phase margin of T(f) = A / ((1 + jf/p1)(1 + jf/p2))"""
    def magnitude(frequency):
        return LOOP_GAIN / math.prod(abs(1 + 1j * frequency / pole) for pole in POLES_HZ)

    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    crossing = math.sqrt(low * high)
    phase = -sum(math.degrees(math.atan(crossing / pole)) for pole in POLES_HZ)
    return 180 + phase, crossing


def loop_deck():
    """Two transconductance stages in a ring, opened by the bench's probe pair"""
    first, second = POLES_HZ
    resistance = 10e3
    gm = math.sqrt(LOOP_GAIN) / resistance
    lines = [
        "ideal loop for the phase margin arithmetic",
        "VI2 v2d v2a dc 0 ac 0",
        "II2 0 v2d dc 0 ac 0",
        f"G1 0 n1 v2d 0 {gm:g}",
        f"R1 n1 0 {resistance:g}",
        f"C1 n1 0 {1 / (2 * math.pi * first * resistance):g}",
        f"G2 v2a 0 n1 0 {gm:g}",
        f"R2 v2a 0 {resistance:g}",
        f"C2 v2a 0 {1 / (2 * math.pi * second * resistance):g}",
        ".control",
        "alter @vi2[acmag] = 1", "ac dec 50 1k 10g",
        "alter @vi2[acmag] = 0", "alter @ii2[acmag] = 1", "ac dec 50 1k 10g",
    ]
    lines += benches.tian("2", "vi2", "v2d", ("ac1", "ac2"))
    lines += ["meas ac ugf when m2=1 fall=1", "meas ac phase find p2 when m2=1 fall=1",
              "let pm_deg = 180 + phase", "print pm_deg", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_tian_phase_margin_matches_hand_calculation(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "loop.sp"
    deck.write_text(loop_deck())
    print("running the ideal two-pole loop through the bench's loop-gain lines")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    match = re.search(r"^pm_deg\s*=\s*([-+0-9.eE]+)", result.stdout, re.M)
    assert match, result.stdout[-2000:] + result.stderr[-2000:]
    margin, crossing = hand_margin()
    print(f"phase margin {float(match.group(1)):.2f} deg in ngspice, {margin:.2f} deg by the formula, "
          f"crossing at {crossing:.4g} Hz")
    assert float(match.group(1)) == pytest.approx(margin, abs=0.5)


def test_hand_margin_of_the_ideal_loop():
    margin, crossing = hand_margin()
    # two poles far apart: the crossing is near A * p1 and the margin near 90 degrees minus the second pole's lag
    assert crossing == pytest.approx(LOOP_GAIN * POLES_HZ[0], rel=0.05)
    assert margin == pytest.approx(90 - math.degrees(math.atan(crossing / POLES_HZ[1])), abs=1.0)


# large-signal benches

BENCH_DECKS = ROOT / "build" / "benches"


def test_drive_amplitude_by_hand():
    # -40 dBm available from 100 ohm: a = sqrt(2 * 100 * 1e-7) / 2 = 2.23607 mV a side
    assert benches.amplitude(-40.0) == pytest.approx(2.23607e-3, rel=1e-5)
    # +20 dBm: a = sqrt(2 * 100 * 0.1) / 2 = 2.23607 V
    assert benches.amplitude(20.0) == pytest.approx(2.23607, rel=1e-5)


def test_staircase_holds_each_value_and_steps_at_zero_crossings():
    points, ends = benches.staircase([1.0, 2.0, 3.0], [600e-9, 300e-9, 500e-9])
    assert ends == pytest.approx([600e-9, 900e-9, 1400e-9])
    assert points == [(0.0, 1.0), (600e-9, 1.0), (600.1e-9, 2.0), (900e-9, 2.0), (900.1e-9, 3.0), (1400e-9, 3.0)]
    period = 1 / benches.TONE_HZ
    _, ends = benches.staircase([1.0] * len(benches.SWEEP_LEVELS_DBM), benches.sweep_holds())
    for end in ends:
        assert end / period == pytest.approx(round(end / period), abs=1e-6)


def test_sweep_levels_rise_and_reach_past_compression():
    levels = benches.SWEEP_LEVELS_DBM
    assert all(later > earlier for earlier, later in zip(levels, levels[1:]))
    # three small-signal levels far below compression, and the top 2 dB steps refined by three 0.5 dB levels
    assert levels[:3] == (-40.0, -36.0, -32.0)
    assert max(later - earlier for earlier, later in zip(levels[6:], levels[7:])) == 2.0
    assert benches.FINE_STEPS_DB == (0.5, 1.0, 1.5)
    assert levels[-1] >= 20.0


def test_p1db_deck_cuts_each_level_inside_its_hold():
    text = benches.p1db_bench()
    cuts = [tuple(int(value) for value in pair) for pair in re.findall(r"let time = \\?\{\$sweep\\?\}\.time\[(\d+),(\d+)\]", text)]
    _, ends = benches.staircase([1.0] * len(benches.SWEEP_LEVELS_DBM), benches.sweep_holds())
    starts = [0.0] + ends[:-1]
    assert len(cuts) == len(ends)
    for (first, last), start, end in zip(cuts, starts, ends):
        assert last == round(end / benches.STEP_S)
        assert (last - first) * benches.STEP_S == pytest.approx(10 / benches.TONE_HZ)
        assert first * benches.STEP_S > start + 100e-9


def test_p1db_deck_lists_the_fine_levels_after_their_base():
    text = benches.p1db_bench()
    # above = N (the first compressed level of the first run) puts the three fine levels after level N - 1
    block = re.search(r"echo level05\.dat -16 >> levels\.txt\nif \$above = 6\n(.*?)\nend", text, re.S)
    assert block, "no fine levels after level 5"
    assert block.group(1).split("\n") == ["echo fine1.dat -15.5 >> levels.txt", "echo fine2.dat -15 >> levels.txt",
                                          "echo fine3.dat -14.5 >> levels.txt"]


def test_twotone_window_holds_whole_periods_of_both_tones():
    text = benches.twotone_bench()
    first, last = (int(value) for value in re.search(r"vout\[(\d+),(\d+)\]", text).groups())
    span = (last - first + 1) * benches.STEP_S
    for tone in benches.TWO_TONES_HZ:
        assert span * tone == pytest.approx(round(span * tone), abs=1e-6)
    assert (last + 1) * benches.STEP_S == pytest.approx(benches.TWO_TONE_STOP_S)


@pytest.mark.parametrize("name", ["predriver_p1db", "predriver_twotone"])
def test_netlisted_control_block_keeps_its_braces(name):
    deck = BENCH_DECKS / f"{name}.spice"
    if not deck.is_file():
        pytest.fail(f"{deck} is missing; run make netlists")
    text = deck.read_text()
    assert "blabla" not in text
    control = re.search(r"(?ms)^\.control$.*?^\.endc$", text)
    assert control, "no control block"
    assert "\\{" not in control.group(0) and "\\}" not in control.group(0)
    if name == "predriver_p1db":
        assert "{$sweep}.vout[" in control.group(0)


def test_enable_deck_runs_one_copy_held_then_stepped():
    deck = BENCH_DECKS / "predriver_enable.spice"
    if not deck.is_file():
        pytest.fail(f"{deck} is missing; run make netlists")
    text = deck.read_text()
    instances = [line for line in text.splitlines() if line.upper().startswith("X") and line.split()[-1] == "predriver"]
    assert len(instances) == 1, "the enable bench holds more than one copy of the block"
    assert re.search(r"^VEN en 0 pwl\(0 \{held \* vdd\} 1e-07 \{held \* vdd\} 1\.01e-07 \{vdd\}\)$", text, re.M)
    assert re.search(r"^IB vdd ib pwl\(0 \{held \* ibias\} 1e-07 \{held \* ibias\} 1\.01e-07 \{ibias\}\)$", text, re.M)
    control = re.search(r"(?ms)^\.control$.*?^\.endc$", text).group(0).splitlines()
    held = control.index("wrdata enable_high.dat vout")
    step = control.index("alterparam held = 0")
    stepped = control.index("wrdata enable.dat vout ven")
    assert held < step < stepped and control[step + 1] == "reset"
    assert sum(line.startswith("tran ") for line in control) == 2
    assert ".param held = 1" in text.splitlines()
    print("enable deck: one copy, held run, alterparam and reset, stepped run")


def test_short_sweep_holds_whole_periods_and_keeps_the_small_signal_levels():
    period = 1 / benches.TONE_HZ
    _, ends = benches.staircase([1.0] * len(benches.SHORT_LEVELS_DBM), benches.short_holds())
    for end in ends:
        assert end / period == pytest.approx(round(end / period), abs=1e-6)
    assert benches.SHORT_LEVELS_DBM[:3] == benches.SWEEP_LEVELS_DBM[:3]
    levels = benches.SHORT_LEVELS_DBM
    assert all(later > earlier for earlier, later in zip(levels, levels[1:]))
    text = benches.p1db_short_bench()
    assert f"echo level{len(levels):02d}.dat {levels[-1]:g} >> levels.txt" in text
