"""KLayout LVS of the primitive sizes."""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import kit, sizes

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
WRAPPERS = ROOT / "cells" / "wrappers"
RUNS = ROOT / "build" / "klvs"
RCFILE = ROOT / "xschemrc"
TIMEOUT = 600
NETLIST_TIMEOUT = 120
MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "Netlists don't match"
SHOWN = 8

# one database read at a time, as the worker threads share klayout.db
READ_LOCK = threading.Lock()


class LvsError(RuntimeError):
    pass


@dataclass
class Outcome:
    cell: str
    passed: bool
    message: str
    seconds: float

    def line(self):
        verdict = "PASS" if self.passed else "FAIL"
        return f"klvs {self.cell}: {verdict} ({self.seconds:.1f} s) {self.message}"


def cell_names():
    return [entry["name"] for _, entry in sizes.every()]


def deck_script(kit_name=kit.KIT):
    try:
        root = kit.pdk_root()
    except kit.KitError as error:
        raise LvsError(str(error)) from None
    script = root / kit_name / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not script.is_file():
        raise LvsError(f"no KLayout LVS deck for kit {kit_name!r} at {script}")
    return script


def tool(name):
    path = shutil.which(name)
    if not path:
        raise LvsError(f"{name} is not on the PATH")
    return path


def tail(path, count=5):
    try:
        lines = Path(path).read_text(errors="replace").strip().splitlines()
    except OSError:
        return f"(no log at {path})"
    return " | ".join(lines[-count:])


def run_tool(command, cwd, env, timeout, log, what):
    """Exit status of command, with its output in log.

    The command runs in a session of its own, because the deck starts KLayout through a
    shell and a time-out has to end that process as well.
    """
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                                       stdout=output, stderr=subprocess.STDOUT,
                                       start_new_session=True)
        except OSError as error:
            raise LvsError(f"{what} could not start: {error}") from None
        try:
            return process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise LvsError(f"{what} timed out after {timeout} s; see {log}") from None


def netlist(cell, schematic, folder, kit_name=kit.KIT, timeout=NETLIST_TIMEOUT):
    """Path of the LVS-format netlist that xschem writes from a wrapper schematic."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise LvsError(f"schematic missing: {schematic}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # give xschem a home of its own
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home), PDK=kit_name)

    # write the netlist
    target = folder / f"{schematic.stem}.spice"
    target.unlink(missing_ok=True)
    command = [tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE),
               "--tcl", "set undo_type memory; set lvs_netlist 1; set top_is_subckt 1",
               "-o", str(folder), str(schematic.resolve())]
    log = folder / "xschem.log"
    status = run_tool(command, ROOT, env, timeout, log, f"xschem on {schematic.name}")
    if status != 0:
        raise LvsError(f"xschem exited {status} on {schematic}: {tail(log)}")
    if not target.is_file() or target.stat().st_size == 0:
        raise LvsError(f"xschem wrote no netlist for {schematic}")

    # check the top subcircuit
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", target.read_text(), re.M | re.I):
        raise LvsError(f"netlist {target} has no subcircuit {cell}")
    return target


def run_deck(cell, gds, schematic_netlist, folder, kit_name=kit.KIT, timeout=TIMEOUT):
    """Path of the database that the kit's deck writes for one cell."""
    gds = Path(gds)
    if not gds.is_file():
        raise LvsError(f"layout missing: {gds}; run 'make layouts' first")
    schematic_netlist = Path(schematic_netlist)
    if not schematic_netlist.is_file():
        raise LvsError(f"schematic netlist missing: {schematic_netlist}")
    script = deck_script(kit_name)
    tool("klayout")

    # clear an earlier run
    folder = Path(folder)
    run_dir = folder / "deck"
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)

    # run the deck
    python = os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, str(script), f"--layout={gds.resolve()}",
               f"--netlist={schematic_netlist.resolve()}", f"--run_dir={run_dir}",
               f"--topcell={cell}", "--run_mode=deep"]
    log = folder / "deck.log"
    status = run_tool(command, folder, dict(os.environ), timeout, log, f"LVS deck on {cell}")
    if status != 0:
        raise LvsError(f"LVS deck exited {status}: {tail(log)}")

    # the deck names its database and log after the layout file
    return run_dir / f"{gds.stem}.lvsdb"


def deck_verdict(database):
    """Problems in the deck's own log beside the database.

    The deck's verdict also covers its check of the top-level ports, which the pair
    statuses need not show, so a clean database passes only with a log that agrees.
    """
    log = Path(database).with_suffix(".log")
    try:
        text = log.read_text(errors="replace")
    except OSError:
        return [f"deck log missing: {log}"]
    if MISMATCH_LINE in text:
        return [f"deck log {log} reports that the netlists don't match"]
    if MATCH_LINE not in text:
        return [f"deck log {log} gives no verdict"]
    return []


def label(item):
    if item is None:
        return "(none)"
    if hasattr(item, "expanded_name"):
        return item.expanded_name()
    return item.name


def pair_label(pair):
    return f"{label(pair.first())}/{label(pair.second())}"


def parameters(device):
    if device is None:
        return "-"
    values = [f"{definition.name}={device.parameter(definition.id()):.6g}"
              for definition in device.device_class().parameter_definitions()
              if definition.is_primary]
    return ",".join(values)


def status_name(status):
    return str(status).split(".")[-1]


def holds(netlist, cell):
    return netlist is not None and any(circuit.name.lower() == cell.lower()
                                       for circuit in netlist.each_circuit())


def read_result(cell, database):
    """Problems in an LVS database; an empty list is a clean comparison."""
    database = Path(database)
    if not database.is_file():
        raise LvsError(f"LVS database missing: {database}")
    if database.stat().st_size == 0:
        raise LvsError(f"LVS database is empty: {database}")

    with READ_LOCK:
        # read the database
        lvs = db.LayoutVsSchematic()
        try:
            lvs.read(str(database))
        except Exception as error:
            raise LvsError(f"LVS database unreadable: {database}: {error}") from None

        # check both netlists
        if not holds(lvs.netlist(), cell):
            raise LvsError(f"LVS database {database} holds no layout circuit {cell}")
        if not holds(lvs.reference, cell):
            raise LvsError(f"LVS database {database} holds no schematic circuit {cell}")
        xref = lvs.xref()
        if xref is None:
            raise LvsError(f"LVS database {database} holds no comparison")

        # find the top pair
        pairs = list(xref.each_circuit_pair())
        if not any(pair.first() is not None and pair.second() is not None
                   and pair.first().name.lower() == cell.lower()
                   and pair.second().name.lower() == cell.lower() for pair in pairs):
            raise LvsError(f"LVS database {database} compares no circuit pair {cell}")

        # accept Match alone, as KLayout also pairs devices whose parameters differ
        # and nets that it could only guess between as MatchWithWarning
        problems = []
        match = db.NetlistCrossReference.Match
        for pair in pairs:
            if pair.status() != match:
                problems.append(f"circuit {pair_label(pair)} {status_name(pair.status())}")
            members = (("device", xref.each_device_pair(pair)), ("net", xref.each_net_pair(pair)),
                       ("pin", xref.each_pin_pair(pair)),
                       ("subcircuit", xref.each_subcircuit_pair(pair)))
            for kind, found in members:
                for member in found:
                    if member.status() == match:
                        continue
                    problem = f"{kind} {pair_label(member)} {status_name(member.status())}"
                    if kind == "device":
                        problem += (f" (layout {parameters(member.first())},"
                                    f" schematic {parameters(member.second())})")
                    problems.append(problem)
        return problems


def check(cell, gds=None, schematic=None, schematic_netlist=None, folder=None,
          kit_name=kit.KIT, timeout=TIMEOUT):
    """Outcome of one cell's LVS; a schematic_netlist given is compared instead of netlisting."""
    start = time.monotonic()
    gds = Path(gds) if gds else GDS / f"{cell}.gds"
    schematic = Path(schematic) if schematic else WRAPPERS / f"{cell}.sch"
    folder = Path(folder) if folder else RUNS / cell
    try:
        # start from an empty run folder
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)

        # check the inputs
        deck_script(kit_name)
        if not gds.is_file():
            raise LvsError(f"layout missing: {gds}; run 'make layouts' first")

        # netlist, compare and read
        if schematic_netlist is None:
            schematic_netlist = netlist(cell, schematic, folder / "netlist", kit_name)
        database = run_deck(cell, gds, schematic_netlist, folder, kit_name, timeout)
        problems = read_result(cell, database) + deck_verdict(database)
    except LvsError as error:
        return Outcome(cell, False, str(error), time.monotonic() - start)

    seconds = time.monotonic() - start
    if problems:
        shown = "; ".join(problems[:SHOWN])
        more = f" and {len(problems) - SHOWN} more" if len(problems) > SHOWN else ""
        return Outcome(cell, False, f"{len(problems)} problems in {database}: {shown}{more}",
                       seconds)
    return Outcome(cell, True, f"netlists match in {database}", seconds)


def check_all(cells, workers=None):
    workers = max(1, min(workers or len(cells), len(cells), os.cpu_count() or 1))
    outcomes = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(cell, pool.submit(check, cell)) for cell in cells]
        for cell, future in futures:
            try:
                outcome = future.result()
            except Exception as error:
                outcome = Outcome(cell, False, f"check crashed: {error!r}", 0.0)
            print(outcome.line(), flush=True)
            outcomes.append(outcome)
    return outcomes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cell names (default: every size)")
    parser.add_argument("--jobs", type=int, help="parallel runs, at most the CPU count")
    args = parser.parse_args(argv)
    try:
        cells = args.cells or cell_names()
    except sizes.SizeError as error:
        print(f"klvs: {error}", flush=True)
        return 1
    if not cells:
        print("klvs: no cells to check", flush=True)
        return 1

    start = time.monotonic()
    outcomes = check_all(cells, args.jobs)
    failed = [outcome for outcome in outcomes if not outcome.passed]
    print(f"klvs: {len(outcomes) - len(failed)} passed, {len(failed)} failed "
          f"in {time.monotonic() - start:.1f} s", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
