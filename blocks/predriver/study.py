"""Pre-driver enable study: node settling against a copy held enabled, and the enable time over mismatch

With --samples, each mismatch sample runs the enable bench's stepped copy alone for 1.5 us, and its
enable time is read against its own amplitude over the last ten periods. The kit draws the mismatch
of every device instance apart, so a copy held enabled in the same deck would differ from the
stepped copy by its own gain offset (about 0.3 dB at one sigma), which is the size of the band.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pegab.rf import measure, waves  # noqa: E402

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

# the mismatch runs: long enough that the last ten periods are the settled amplitude
MISMATCH_STOP_S = 1.5e-6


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


def stepped_only(body):
    """The body without the copy held enabled and its harness (the elements named like the stepped
    copy's with an r added)"""
    lines = body.splitlines()
    names = {line.split()[0] for line in lines if line.split()}
    kept = []
    for line in lines:
        first = line.split()[0] if line.split() else ""
        if first.upper() == "XREF" or (first.endswith("r") and first[:-1] in names):
            continue
        kept.append(line)
    if not any(line.upper().startswith("XREF ") for line in lines) or \
            not any(line.upper().startswith("XDUT ") for line in kept):
        raise StudyError("the enable bench has no XREF and XDUT pair to split")
    return "\n".join(kept)


def mismatch_deck(entry, seed):
    body = stepped_only(bench_body(tone=True))
    return (header(entry, seed) + f".include {NETLIST}\n" + body + "\n.control\n"
            f"tran 0.05n {MISMATCH_STOP_S:g} 0 0.05n\nset wr_singlescale\nset wr_vecnames\n"
            "let vout = v(outp) - v(outn)\nlet ven = v(en)\n"
            "let xd = v(xdut.xcore.xp) - v(xdut.xcore.xn)\n"
            "let xc = (v(xdut.xcore.xp) + v(xdut.xcore.xn)) / 2\n"
            "wrdata enable.dat vout ven xd xc\n.endc\n.end\n")


def deck(entry, seed=None):
    probes = []
    for index, node in enumerate(list(NODES.values()) + list(WINDOWS.values())):
        probes.append(f"let s{index} = v(xdut.{node})")
        probes.append(f"let r{index} = v(xref.{node})")
    names = " ".join(f"s{index} r{index}" for index in range(len(NODES) + len(WINDOWS)))
    return (header(entry, seed) + f".include {NETLIST}\n" + bench_body() + "\n.control\n"
            "tran 0.05n 600n 0 0.05n\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(probes)
            + f"\nwrdata nodes.dat {names}\n.endc\n.end\n")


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
    return simulate(folder, deck(entry, seed), "nodes.dat")


def period_mean(record, name, start, period=1e-8):
    """Mean of a vector over the period that starts at start"""
    if start < record.time[0] or start + period > record.time[-1] * (1 + 1e-9):
        raise StudyError(f"{record.path}: no whole period from {start * 1e9:.1f} ns")
    grid = start + period * (np.arange(400) + 0.5) / 400
    return float(np.mean(np.interp(grid, record.time, record[name])))


def sample(entry, seed):
    """Enable time of one mismatch sample against its own settled amplitude, and the stage 1 DC
    at 200 ns after EN against its end"""
    folder = WORK / f"enable_{entry['name']}_mm_{seed}"
    record = simulate(folder, mismatch_deck(entry, seed), "enable.dat")
    vdd = float(entry["vdd"])
    try:
        result = measure.enable_time(record, record, vdd)
        t_enable = result.t_enable * 1e9
    except measure.MeasureError as error:
        t_enable, result = None, error
    end = record.time[-1] - 1e-8
    at = EN_CROSSING_S + 200e-9
    offset = (period_mean(record, "xd", at) - period_mean(record, "xd", end)) * 1e3
    centre = (period_mean(record, "xc", at) - period_mean(record, "xc", end)) * 1e3
    return seed, t_enable, result, period_mean(record, "xd", end) * 1e3, offset, centre


def mismatch(entry, samples, jobs):
    """Enable time over mismatch samples 1..samples, the worst and how many exceed the limit"""
    limit = next(row["max"] for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "t_enable_ns")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(lambda seed: sample(entry, seed), range(1, samples + 1)))
    print(f"enable time at {entry['name']} over {samples} mismatch samples, each against its own amplitude "
          f"over the last ten periods of {MISMATCH_STOP_S * 1e9:.0f} ns")
    print(f"{'seed':>4s} {'t_enable ns':>12s} {'X offset mV':>12s} {'X diff left mV':>15s} "
          f"{'X centre left mV':>17s}")
    for seed, t_enable, result, final, offset, centre in rows:
        shown = f"{t_enable:12.1f}" if t_enable is not None else f"{'no figure':>12s}"
        print(f"{seed:4d} {shown} {final:12.1f} {offset:15.2f} {centre:17.2f}"
              + ("" if t_enable is not None else f"  ({result})"))
    figures = [row[1] for row in rows]
    failed = [row[0] for row in rows if row[1] is None or row[1] > limit]
    known = [value for value in figures if value is not None]
    if not known:
        raise StudyError("no sample gave an enable time")
    print(f"worst {max(known):.1f} ns, median {float(np.median(known)):.1f} ns; "
          f"{len(failed)} of {samples} over {limit:g} ns or without a figure"
          + (f" (seeds {', '.join(map(str, failed))})" if failed else ""))
    return 1 if failed else 0


def settle_time(time, value, final, band, start):
    """Time after start from which |value - final| stays within band, None when it never does"""
    outside = np.flatnonzero(np.abs(value - final) > band)
    if not outside.size:
        return 0.0
    if outside[-1] == len(time) - 1:
        return None
    return max(time[outside[-1] + 1] - start, 0.0)


def report(record, vdd, rise):
    rows = []
    for index, (name, _) in enumerate(NODES.items()):
        mine, held = record[f"s{index}"], record[f"r{index}"]
        times = [settle_time(record.time, mine, held, band * 1e-3, rise) for band in BANDS_MV]
        rows.append((name, held[-1], 1e3 * (mine[-1] - held[-1]), *times))
    end = (record.time[-1] - rise) * 1e9
    print(f"settling after EN, against the copy held enabled; 'not settled' means outside the band at "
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
    parser.add_argument("--samples", type=int, help="enable time over mismatch samples 1 to SAMPLES")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    if args.samples is not None and not 1 <= args.samples <= 100:
        parser.error("--samples must be 1 to 100")
    if not 1 <= args.jobs <= 8:
        parser.error("--jobs must be 1 to 8")
    try:
        entry = corner(args.corner)
        if args.samples is not None:
            return mismatch(entry, args.samples, args.jobs)
        record = run(entry, args.seed)
        report(record, float(entry["vdd"]), EN_CROSSING_S)
    except (StudyError, waves.WaveError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
