"""Mirror bench against a second simulation."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pegab import benches, sizes

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def header():
    lines = ["* models at tt"]
    for library, section in (("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ")):
        lines.append(f".lib {MODELS / 'models' / library} {section}")
    lines.append(".temp 27")
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, body):
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    print(f"ngspice {deck}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def test_bench_ratio_error_matches_a_flat_mirror(tmp_path):
    deck = ROOT / "build" / "benches" / "mirror.spice"
    netlists = sorted((ROOT / "build" / "netlists").glob("*.spice"))
    assert deck.is_file() and netlists, "run 'make layouts netlists' first"

    # bench on the schematic netlists
    includes = "".join(f".include {path}\n" for path in netlists)
    bench_body = deck.read_text().split("\n", 1)[1]
    bench = run_ngspice(tmp_path, "bench", "* mirror bench\n" + header() + ".param vdd=3.3\n"
                        + includes + bench_body)

    # flat mirrors, currents read directly
    flat = run_ngspice(tmp_path, "flat", "* flat mirrors\n" + header()
                       + (CASES / "mirror_second_sim.sp").read_text().split("\n", 1)[1])
    expected = 4 * 10e-6
    nmos_error = (flat["nmos_out_a"] / expected - 1) * 100
    pmos_error = (flat["pmos_out_a"] / expected - 1) * 100
    print(f"nmos 1:4 at VDD/2: bench {bench['nmirror_1to4_w2_l1_half_err_pct']:.4f} %, flat {nmos_error:.4f} %")
    print(f"pmos 1:4 at VDD/2: bench {bench['pmirror_1to4_w2_l1_half_err_pct']:.4f} %, flat {pmos_error:.4f} %")
    assert flat["nmos_out_a"] > 0 and flat["pmos_out_a"] > 0
    assert bench["nmirror_1to4_w2_l1_half_err_pct"] == pytest.approx(nmos_error, abs=0.01)
    assert bench["pmirror_1to4_w2_l1_half_err_pct"] == pytest.approx(pmos_error, abs=0.01)
    assert abs(bench["nmirror_1to4_w2_l1_matched_err_pct"]) < 0.01


def test_bench_prints_both_cases_of_every_size():
    text = benches.mirror_bench(sizes.mirrors())
    for entry in sizes.mirrors():
        for case in ("matched", "half"):
            assert f"print {entry['name']}_{case}_err_pct" in text
