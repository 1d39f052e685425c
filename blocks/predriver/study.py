"""Pre-driver enable study: node settling against the same sample held enabled

The enable time over mismatch samples comes from the enable bench itself, which runs each sample
held enabled and then stepped: signoff sim signoff/predriver.toml enable --schematic --corner CORNER
--samples N.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pegab.rf import waves  # noqa: E402

LIMITS = ROOT / "signoff" / "predriver.limits.toml"
NETLIST = ROOT / "build" / "netlists" / "predriver.spice"
BENCH = ROOT / "build" / "benches" / "predriver_enable.spice"
WORK = ROOT / "build" / "study"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
TIMEOUT = 3600

# nodes of the block whose settling is read against the copy held enabled
NODES = {
    "VNB": "xcore.vnb", "VPB": "xcore.vpb", "VREF": "xcore.vref", "VREFB": "xcore.vrefb",
    "line N1": "xcore.vbn1", "line P1": "xcore.vbp1", "line N2": "xcore.vbn2", "line P2": "xcore.vbp2",
    "gate G1N": "xcore.xhp.g1n", "gate G1P": "xcore.xhp.g1p", "gate G2N": "xcore.xhp.g2n",
    "gate G2P": "xcore.xhp.g2p", "stage 1 output XP": "xcore.xp", "stage 1 output XN": "xcore.xn",
    "stage 1 loop VC1": "xcore.vc1", "output loop VC2": "xcore.vc2",
}
WINDOWS = {"precharge end (PB)": "cpb", "clamp end (PK)": "cpk", "X precharge end (PX)": "cpx"}
BANDS_MV = (5.0, 1.0)

# EN crosses VDD/2 halfway up its 1 ns edge at 100 ns
EN_CROSSING_S = 100.5e-9
STOP_S = 600e-9


class StudyError(RuntimeError):
    pass


def corner(name):
    limits = tomllib.loads(LIMITS.read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    raise StudyError(f"no corner {name!r} in {LIMITS}")


def header(entry, seed=None):
    """Model sections, temperature and parameters as signoff writes them"""
    models = os.path.expandvars(MODELS)
    if "$" in models:
        raise StudyError("PDK_ROOT is not set")
    process = entry["process"]
    mismatch = "_mismatch" if seed is not None else ""
    res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
    lines = [f"* study at {entry['name']}",
             f".lib {models}/cornerMOSlv.lib mos_{process}{mismatch}",
             f".lib {models}/cornerMOShv.lib mos_{process}{mismatch}",
             f".lib {models}/cornerRES.lib res_{res}{mismatch}",
             f".lib {models}/cornerCAP.lib cap_{cap}{mismatch}",
             f".option rshunt=1e12{f' seed={seed}' if seed is not None else ''}",
             f".temp {entry['temp']}",
             f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def bench_body(tone=False):
    """The enable bench's elements without its title and control block"""
    if not BENCH.is_file() or not NETLIST.is_file():
        raise StudyError(f"{BENCH} or {NETLIST} is missing; run make netlists")
    text = BENCH.read_text()
    body = re.split(r"^\*\*\*\* begin user architecture code", text, flags=re.M)[0]

    # drop the tone, so that a node differs from its enabled copy only by what is still settling
    if not tone:
        body = re.sub(r"sin\(0 [^)]*\)", "", body)
    return "\n".join(line for line in body.splitlines()[1:] if not line.startswith("**"))


def deck(entry, seed=None):
    """The enable bench's two runs, held and stepped, each writing the probed nodes"""
    nodes = list(NODES.values()) + list(WINDOWS.values())
    probes = [f"let s{index} = v(xdut.{node})" for index, node in enumerate(nodes)]
    names = " ".join(f"s{index}" for index in range(len(nodes)))
    tran = f"tran 0.05n {STOP_S:g} 0 0.05n"
    return (header(entry, seed) + f".include {NETLIST}\n" + bench_body() + "\n.param held = 1\n.control\n"
            "set wr_singlescale\nset wr_vecnames\n"
            f"{tran}\n" + "\n".join(probes) + f"\nwrdata held.dat {names}\n"
            f"alterparam held = 0\nreset\n{tran}\n" + "\n".join(probes) + f"\nwrdata nodes.dat {names}\n"
            ".endc\n.end\n")


def simulate(folder, text, output):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"))
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    (folder / "study.sp").write_text(text)
    (folder / output).unlink(missing_ok=True)
    print(f"running {folder / 'study.sp'}", flush=True)
    result = subprocess.run(["ngspice", "-b", "study.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=TIMEOUT, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / output).is_file():
        raise StudyError(f"ngspice failed in {folder}; see run.log")
    return waves.read(folder / output)


def run(entry, seed=None):
    folder = WORK / (f"enable_{entry['name']}" + (f"_{seed}" if seed is not None else ""))
    stepped = simulate(folder, deck(entry, seed), "nodes.dat")
    return stepped, waves.read(folder / "held.dat")


def settle_time(time, value, final, band, start):
    """Time after start from which |value - final| stays within band, None when it never does"""
    outside = np.flatnonzero(np.abs(value - final) > band)
    if not outside.size:
        return 0.0
    if outside[-1] == len(time) - 1:
        return None
    return max(time[outside[-1] + 1] - start, 0.0)


def report(record, held_record, vdd, rise):
    rows = []
    for index, (name, _) in enumerate(NODES.items()):
        mine = record[f"s{index}"]
        held = np.interp(record.time, held_record.time, held_record[f"s{index}"])
        times = [settle_time(record.time, mine, held, band * 1e-3, rise) for band in BANDS_MV]
        rows.append((name, held[-1], 1e3 * (mine[-1] - held[-1]), *times))
    end = (record.time[-1] - rise) * 1e9
    print(f"settling after EN, against the same sample held enabled; 'not settled' means outside the band at "
          f"{end:.0f} ns")
    print(f"{'node':24s} {'final V':>8s} {'left, mV':>9s} "
          + " ".join(f"{f'{band:g} mV (ns)':>12s}" for band in BANDS_MV))
    for name, final, left, *times in rows:
        cells = [f"{time * 1e9:12.1f}" if time is not None else f"{'not settled':>12s}" for time in times]
        print(f"{name:24s} {final:8.3f} {left:9.2f} " + " ".join(cells))
    base = len(NODES)
    for offset, (name, _) in enumerate(WINDOWS.items()):
        level = record[f"s{base + offset}"]
        high = np.flatnonzero(level > vdd / 2)
        if not high.size:
            raise StudyError(f"{name} never rises")
        print(f"{name:24s} ends {(record.time[high[-1]] - rise) * 1e9:7.1f} ns after EN")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--seed", type=int, help="mismatch sample")
    args = parser.parse_args(argv)
    try:
        entry = corner(args.corner)
        record, held = run(entry, args.seed)
        report(record, held, float(entry["vdd"]), EN_CROSSING_S)
    except (StudyError, waves.WaveError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
