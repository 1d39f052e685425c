"""Route netlists of the architecture study"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
ROUTES = ROOT / "blocks" / "predriver" / "routes"
PORTS = ".subckt predriver VDD VSS IBIAS INP INN OUTP OUTN EN"
KIT = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim"}


@pytest.mark.parametrize("route", ["route2", "route3"])
def test_committed_netlist_is_the_generator_output(route, tmp_path):
    fresh = tmp_path / f"{route}.spice"
    subprocess.run([sys.executable, "-m", "pegab.schematic", f"{ROUTES / route}.py:predriver", "--spice", str(fresh)],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    committed = (ROUTES / f"{route}.spice").read_text().splitlines()[1:]
    assert fresh.read_text().splitlines()[1:] == committed, f"{route}.spice differs from its generator; run make routes"
    print(f"{route}: committed netlist equals the generator's")


@pytest.mark.parametrize("route", ["route1", "route2", "route3"])
def test_route_holds_the_block_pins_and_kit_devices_only(route):
    text = (ROUTES / f"{route}.spice").read_text()
    assert PORTS in text.splitlines(), f"{route} has no predriver with the block's pins"
    own = set(re.findall(r"^\.subckt (\S+)", text, re.M))
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0][0] in "xX":
            continue
        model = next(field for field in reversed(fields) if "=" not in field)
        assert model in KIT or model in own, f"{route}: {fields[0]} is a {model}, neither a kit device nor a cell"
        if model in own:
            assert not any(field.startswith("m=") for field in fields), f"{route}: {fields[0]} carries m="
    assert not re.search(r"^[rcleghfbvi]\w*\s", text, re.M | re.I), f"{route} holds an element that is not a kit device"
