"""Guard ring rule tests."""

import os
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases import rings
from pegab import guard, kit, rules, sizes

ROOT = Path(__file__).resolve().parent.parent
BUILT = sorted(path for path in (ROOT / "build" / "gds").glob("*.gds")
               if path.stem not in {entry["name"] for entry in sizes.entries("ring")})
GRID = 0.005


def run(path):
    violations = rules.check(path)
    print(f"{Path(path).name}: {len(violations)} violations", flush=True)
    for violation in violations:
        print(f"  {violation}", flush=True)
    return violations


def names(violations):
    return {violation.rule for violation in violations}


# clean rings

def test_rule_table_reads_the_kit():
    assert rules.RULES["width"]("ptap") == pytest.approx(0.78)
    assert rules.RULES["width"]("ntap") == pytest.approx(1.0)
    assert kit.grid() == pytest.approx(GRID)


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_clean_ring_passes(tmp_path, polarity):
    assert run(rings.case(tmp_path / "clean.gds", polarity)) == []


def test_ring_in_rotated_subcell_passes(tmp_path):
    layout, top = rings.new_layout()
    child = layout.create_cell("guarded")
    rings.guarded(child, "pmos")
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DTrans.M45, db.DVector(20.0, -5.0))))
    assert run(rings.write(layout, tmp_path / "rotated.gds")) == []


# closure

@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
@pytest.mark.parametrize("side", rings.SIDES)
def test_gap_of_one_grid_step_fails(tmp_path, polarity, side):
    path = rings.case(tmp_path / "gap.gds", polarity, gap=side, gap_size=GRID)
    assert names(run(path)) == {"closure"}


def test_gap_in_psd_only_fails(tmp_path):
    layout, cell = rings.new_layout()
    outer = rings.guarded(cell, "nmos")
    rings.remove(cell, "pSD", db.DBox(outer.left - 1.0, 1.0, outer.left + 2.0, 1.0 + GRID))
    assert names(run(rings.write(layout, tmp_path / "psd_gap.gds"))) == {"closure"}


def test_ring_joined_at_a_corner_point_fails(tmp_path):
    layout, cell = rings.new_layout()
    outer = rings.guarded(cell, "nmos")
    width = guard.min_width("ptap")
    rings.remove(cell, "Activ", db.DBox(outer.left, outer.bottom, outer.left + width, outer.bottom + width))
    assert names(run(rings.write(layout, tmp_path / "kissing.gds"))) == {"closure"}


# width

@pytest.mark.parametrize("polarity, kind", [("nmos", "ptap"), ("pmos", "ntap")])
def test_ring_one_step_under_minimum_width_fails(tmp_path, polarity, kind):
    width = guard.min_width(kind) - GRID
    violations = run(rings.case(tmp_path / "narrow.gds", polarity, width=width))
    assert names(violations) == {"width"}
    assert len(violations) == 4


def test_nwell_cutting_into_ntap_ring_fails(tmp_path):
    path = rings.case(tmp_path / "short_well.gds", "pmos", well_margin=-0.3)
    assert names(run(path)) == {"well"}


# distance

@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
@pytest.mark.parametrize("side", rings.SIDES)
def test_device_at_largest_distance_passes(tmp_path, polarity, side):
    distance = tuple(rules.RULES["distance"] if name == side else 1.0 for name in rings.SIDES)
    assert run(rings.case(tmp_path / "at.gds", polarity, distance=distance)) == []


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
@pytest.mark.parametrize("side", rings.SIDES)
def test_device_one_step_past_largest_distance_fails(tmp_path, polarity, side):
    distance = tuple(rules.RULES["distance"] + GRID if name == side else 1.0 for name in rings.SIDES)
    violations = run(rings.case(tmp_path / "far.gds", polarity, distance=distance))
    assert names(violations) == {"distance"}
    assert side in violations[0].text


# contacts

def pitch_case(path, polarity, pitch):
    # Choose the distance that makes the ring's centre line 7 by 5 um, so steps of 1 um end on the corners.
    width = guard.min_width("ptap" if polarity == "nmos" else "ntap")
    return rings.case(path, polarity, distance=round((3.0 - width) / 2, 6), pitch=pitch, tracks=1)


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_contacts_at_largest_pitch_pass(tmp_path, polarity):
    assert run(pitch_case(tmp_path / "pitch.gds", polarity, rules.RULES["pitch"])) == []


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_contacts_one_step_over_largest_pitch_fail(tmp_path, polarity):
    path = pitch_case(tmp_path / "sparse.gds", polarity, rules.RULES["pitch"] + GRID)
    assert names(run(path)) == {"pitch"}


@pytest.mark.parametrize("polarity", ["nmos", "pmos"])
def test_contact_without_metal1_fails(tmp_path, polarity):
    violations = run(rings.case(tmp_path / "bare.gds", polarity, bare=1))
    assert names(violations) == {"metal"}
    assert len(violations) == 1


def test_ring_without_contacts_fails(tmp_path):
    assert names(run(rings.case(tmp_path / "uncontacted.gds", "nmos", contacts=False))) == {"contact"}


# wrong ring

def test_nmos_inside_ntap_ring_fails(tmp_path):
    path = rings.case(tmp_path / "nmos_ntap.gds", "nmos", kind="ntap", well="ring")
    assert names(run(path)) == {"closure"}


def test_pmos_inside_ptap_ring_fails(tmp_path):
    path = rings.case(tmp_path / "pmos_ptap.gds", "pmos", kind="ptap", device_well=True)
    assert names(run(path)) == {"closure"}


def test_pmos_with_ring_in_another_nwell_fails(tmp_path):
    path = rings.case(tmp_path / "two_wells.gds", "pmos", device_well=True, well="ring")
    assert names(run(path)) == {"well"}


# two devices

@pytest.mark.parametrize("order", ["compliant first", "far first"])
def test_two_devices_one_too_far_fail(tmp_path, order):
    layout, cell = rings.new_layout()
    placements = [dict(origin=(0.0, 0.0)), dict(origin=(30.0, 0.0), distance=(1.0, 1.0, 6.0, 1.0))]
    if order == "far first":
        placements.reverse()
    for placement in placements:
        rings.guarded(cell, "nmos", **placement)
    violations = run(rings.write(layout, tmp_path / "pair.gds"))
    assert names(violations) == {"distance"}
    assert len(violations) == 1 and violations[0].x > 30.0


def test_two_devices_report_the_same_in_either_order(tmp_path):
    reports = []
    for index, order in enumerate([(0, 1), (1, 0)]):
        layout, cell = rings.new_layout()
        placements = [dict(origin=(0.0, 0.0), gap="top"), dict(origin=(30.0, 0.0), bare=2)]
        for position in order:
            rings.guarded(cell, "nmos", **placements[position])
        violations = run(rings.write(layout, tmp_path / f"order{index}.gds"))
        reports.append([(violation.rule, violation.x, violation.y) for violation in violations])
    assert reports[0] == reports[1]
    assert {rule for rule, _, _ in reports[0]} == {"closure", "metal"}


# rows sharing one ring

def stacked_rows(tmp_path, far):
    """Two NMOS rows 6 um apart in one ptap ring, each 1 um from the ring on its own side."""
    layout, cell = rings.new_layout()
    upper = rings.DEVICE.moved(0.0, rings.DEVICE.height() + 6.0)
    rings.mos(cell, "nmos", rings.DEVICE)
    rings.mos(cell, "nmos", upper)
    inner = db.DBox(-1.0, -1.0, rings.DEVICE.right + far, upper.top + 1.0)
    rings.ring(cell, "ptap", inner)
    return rings.write(layout, tmp_path / "rows.gds")


def test_rows_sharing_a_ring_are_measured_together(tmp_path):
    assert run(stacked_rows(tmp_path, 1.0)) == []


def test_rows_sharing_a_ring_one_step_too_far_fail(tmp_path):
    violations = run(stacked_rows(tmp_path, rules.RULES["distance"] + GRID))
    assert names(violations) == {"distance"} and len(violations) == 2


# unreadable input

def test_missing_gds_fails(tmp_path):
    assert names(run(tmp_path / "absent.gds")) == {"gds"}


def garble(path, how):
    clean = rings.case(path.with_name("clean.gds"), "nmos").read_bytes()
    noise = random.Random(7).randbytes(4000)
    data = {
        "random bytes": noise,
        "empty file": b"",
        "truncated at half": clean[:len(clean) // 2],
        "last record missing": clean[:-4],
        "header then noise": clean[:6] + noise,
    }[how]
    path.write_bytes(data)
    return path


@pytest.mark.parametrize("how", ["random bytes", "empty file", "truncated at half",
                                 "last record missing", "header then noise"])
def test_garbled_gds_fails(tmp_path, how):
    violations = run(garble(tmp_path / "garbled.gds", how))
    assert names(violations) == {"gds"}


def test_oasis_named_gds_fails(tmp_path):
    layout, cell = rings.new_layout()
    rings.guarded(cell, "nmos")
    path = tmp_path / "oasis.gds"
    options = db.SaveLayoutOptions()
    options.format = "OASIS"
    layout.write(str(path), options)
    assert names(run(path)) == {"gds"}


def test_two_top_cells_fail(tmp_path):
    layout, cell = rings.new_layout()
    rings.guarded(cell, "nmos")
    rings.guarded(layout.create_cell("stray"), "pmos")
    assert names(run(rings.write(layout, tmp_path / "two_tops.gds"))) == {"gds"}


@pytest.mark.parametrize("content", ["ring and Activ", "empty cell"])
def test_layout_without_gate_fails(tmp_path, content):
    layout, cell = rings.new_layout()
    if content == "ring and Activ":
        rings.ring(cell, "ptap", db.DBox(-1.0, -1.0, 5.0, 3.0))
        rings.draw(cell, "Activ", rings.DEVICE)
    violations = run(rings.write(layout, tmp_path / "no_gate.gds"))
    assert names(violations) == {"gate"}
    assert abs(violations[0].x) < 100.0 and abs(violations[0].y) < 100.0


# command line

def command(*paths):
    result = subprocess.run([sys.executable, "-m", "pegab.rules", *map(str, paths)],
                            cwd=ROOT, env=os.environ.copy(), capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr, flush=True)
    return result


def test_command_line_passes_clean_layout(tmp_path):
    result = command(rings.case(tmp_path / "clean.gds", "nmos"))
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0].endswith("case 1 NMOS, 0 PMOS, passed")
    assert lines[-1] == "guard rings: 1 layouts, 0 violations"


def test_command_line_fails_on_violation(tmp_path):
    clean = rings.case(tmp_path / "clean.gds", "pmos")
    far = rings.case(tmp_path / "far.gds", "pmos", distance=(1.0, 1.0, 1.0, 6.0))
    result = command(clean, far, tmp_path / "absent.gds")
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert re.fullmatch(r".*far\.gds: case rule distance at \(2\.000, 5\.000\) um: .+", lines[2])
    assert re.fullmatch(r".*absent\.gds: - rule gds at \(0\.000, 0\.000\) um: no such file", lines[4])
    assert lines[-1] == "guard rings: 3 layouts, 2 violations"


# wells

def test_ntap_ring_with_flush_nwell_fails(tmp_path):
    assert names(run(rings.case(tmp_path / "flush_well.gds", "pmos", well_margin=0.0))) == {"well"}


def test_ntap_ring_one_step_inside_the_well_margin_fails(tmp_path):
    margin = kit.rule("NW.e") - GRID
    assert names(run(rings.case(tmp_path / "thin_well.gds", "pmos", well_margin=margin))) == {"well"}


def test_ntap_ring_at_the_well_margin_passes(tmp_path):
    assert run(rings.case(tmp_path / "margin_well.gds", "pmos", well_margin=kit.rule("NW.e"))) == []


def test_pmos_outside_nwell_in_ptap_ring_fails(tmp_path):
    assert names(run(rings.case(tmp_path / "pmos_no_well.gds", "pmos", kind="ptap"))) == {"well"}


def test_ring_with_metal1_pads_only_fails(tmp_path):
    assert names(run(rings.case(tmp_path / "pads.gds", "nmos", metal="pads"))) == {"metal"}


# known misses

@pytest.mark.xfail(strict=True, reason="pegab:miss:nbulay an ntap ring without nBuLay is not reported")
def test_ntap_ring_without_nbulay_fails(tmp_path):
    layout, cell = rings.new_layout()
    outer = rings.guarded(cell, "pmos")
    rings.remove(cell, "nBuLay", outer.enlarged(5.0, 5.0))
    assert run(rings.write(layout, tmp_path / "no_nbulay.gds")) != []




# built layouts

@pytest.mark.parametrize("path", BUILT or [None], ids=lambda path: path.name if path else "none")
def test_built_layout_passes(path):
    # ring cells hold no device, so the rule has nothing to measure there
    assert path is not None, "build/gds holds no GDS; run 'make layouts' first"
    assert run(path) == []
