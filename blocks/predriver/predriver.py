"""Pre-driver cells"""

import tomllib
from pathlib import Path

from pegab.schematic import Cell

HERE = Path(__file__).resolve().parent
SIZES = HERE / "sizes.toml"

# mirror units, each carrying IBIAS/9
UNIT_N = dict(w=0.5, l=1.0)
UNIT_P = dict(w=1.0, l=1.0)
SWITCH_N = dict(w=2.0, l=0.45)
SWITCH_P = dict(w=4.0, l=0.4)

# stage 1 and the bias, in fingers, units and ohms
DESIGN = dict(
    stage1_n=dict(w=3.5, ng=60, replica=3, units=14),
    stage1_p=dict(w=3.625, ng=80, replica=4, units=11),
    stage1_correction=18,
    stage2_correction=20,
    cm1_tail=21, cm1_diode=3,
    cm2_tail=14, cm2_diode=2,
    follower_units=4,
    load_ohms=7e3, sense1_ohms=50e3, sense2_ohms=10e3,
    bias1_ohms=3e3, bias2_ohms=30e3,
    coupling_pf=10.0, tap_pf=2.0,
    divider_ohms=400e3, precharge_ohms=600, pulse_bias_ohms=15e3,
    driver_tail_n=192, driver_tail_p=96, driver_pair=40,
    driver_load=dict(n1=400, n2=300, p=200),
    precharge_switches=(16, 10),
    delays=((100e3, 0.36), (200e3, 0.54), (100e3, 0.29), (20e3, 0.36)),
)


def output_stage(path=None):
    """Output device sizes written by the sizing script"""
    sizes = tomllib.loads(Path(path or SIZES).read_text())
    stage = {}
    for kind in ("nmos", "pmos"):
        entry = sizes[kind]
        stage[kind] = dict(w=float(entry["finger_width_um"]), ng=int(entry["fingers"]),
                           l=float(entry["length_um"]), replica=int(entry["replica_fingers"]),
                           units=int(entry["line_units"]))
    return stage


def rppd_length(ohms, width):
    """Length for a target rppd value at typical sheet resistance and end resistance"""
    return round((ohms - 70e-6 / (width * 1e-6)) * (width + 0.006) / 260, 2)


def cmim_side(picofarads):
    return round((picofarads * 1e-12 / 1.5e-15) ** 0.5, 2)


def switch_n(cell, name, a, b, gate, ng=1, w=None):
    cell.n(name, a, gate, b, w or SWITCH_N["w"], SWITCH_N["l"], ng=ng)


def switch_p(cell, name, a, b, gate, ng=1, w=None):
    cell.p(name, a, gate, b, w or SWITCH_P["w"], SWITCH_P["l"], ng=ng)


def transmission(cell, name, a, b, on, off, wn=2.0, wp=4.0, ng=1):
    cell.n(name + "N", a, on, b, wn, 0.45, ng=ng)
    cell.p(name + "P", a, off, b, wp, 0.4, ng=ng)


def inverter(cell, name, a, y, wn=1.0, wp=2.0, ng=1):
    cell.n(name + "N", y, a, "VSS", wn, 0.45, ng=ng)
    cell.p(name + "P", y, a, "VDD", wp, 0.4, ng=ng)


def nor(cell, name, a, b, y):
    cell.n(name + "NA", y, a, "VSS", 1.0, 0.45)
    cell.n(name + "NB", y, b, "VSS", 1.0, 0.45)
    cell.p(name + "PA", name + "M", a, "VDD", 4.0, 0.4)
    cell.p(name + "PB", y, b, name + "M", 4.0, 0.4)


def reference():
    c = Cell("pd_ref", ["VDD", "VSS", "IBIAS", "VNB", "VPB", "EN", "ENB"])
    c.n("MB0", "VNB", "VNB", "VSS", UNIT_N["w"], UNIT_N["l"], ng=9)
    c.n("MB0C", "IBIAS", "IBIAS", "VNB", UNIT_N["w"], 0.45, ng=9)
    c.n("MB1", "Z", "VNB", "VSS", UNIT_N["w"], UNIT_N["l"], ng=9)
    c.n("MB1C", "VPB", "IBIAS", "Z", UNIT_N["w"], 0.45, ng=9)
    c.p("MP0", "VPB", "VPB", "VDD", UNIT_P["w"], UNIT_P["l"], ng=9)

    # power-down pulls
    switch_n(c, "SNB", "VNB", "VSS", "ENB")
    switch_n(c, "SNC", "IBIAS", "VSS", "ENB")
    switch_p(c, "SPB", "VPB", "VDD", "EN")
    return c


def pulse_bias():
    c = Cell("pd_pbias", ["VDD", "VSS", "VNBP", "VPBP", "PU", "PUB"])
    length = rppd_length(DESIGN["pulse_bias_ohms"], 0.5)
    switch_p(c, "ST", "TI", "VDD", "PUB", ng=2)
    c.r("RN", "TI", "VNBP", 0.5, length)
    c.n("MN", "VNBP", "VNBP", "VSS", 2.0, 0.45, ng=16)
    switch_n(c, "SNL", "VNBP", "VSS", "PUB")
    switch_n(c, "SB", "BI", "VSS", "PU", ng=2)
    c.r("RP", "BI", "VPBP", 0.5, length)
    c.p("MP", "VPBP", "VPBP", "VDD", 4.0, 0.4, ng=16)
    switch_p(c, "SPH", "VPBP", "VDD", "PU")
    return c


def line_n(name, units, finger, replica):
    """NMOS bias line: replica held at the VREF drain voltage by a cascode, follower to G"""
    c = Cell(name, ["VDD", "VSS", "VNB", "VPB", "VREFB", "G", "EN", "ENB"])
    follow = DESIGN["follower_units"]
    c.p("MPI", "D", "VPB", "VDD", UNIT_P["w"], UNIT_P["l"], ng=units)
    c.p("MPC", "VC", "VPB", "VDD", UNIT_P["w"], UNIT_P["l"], ng=2)
    c.n("MCR", "VC", "VC", "VREFB", 1.0, 0.45, ng=2)
    c.n("MC", "D", "VC", "Y", 1.0, 0.45, ng=units)
    c.n("MR", "Y", "G", "VSS", finger, 0.45, ng=replica)
    c.n("MF", "VDD", "D", "G", 0.5, 4.0)
    c.n("MIF", "G", "VNB", "VSS", UNIT_N["w"], UNIT_N["l"], ng=follow)
    c.n("MCD", "VSS", "D", "VSS", 4.0, 4.0)

    # power-down: D and VC low, so that the follower does not conduct
    switch_n(c, "SDD", "D", "VSS", "ENB")
    switch_n(c, "SVC", "VC", "VSS", "ENB")
    switch_n(c, "SDG", "G", "VSS", "ENB")
    return c


def line_p(name, units, finger, replica):
    """PMOS bias line, the mirror image of line_n"""
    c = Cell(name, ["VDD", "VSS", "VNB", "VPB", "VREFB", "G", "EN", "ENB"])
    follow = DESIGN["follower_units"]
    c.n("MNI", "D", "VNB", "VSS", UNIT_N["w"], UNIT_N["l"], ng=units)
    c.n("MNC", "VC", "VNB", "VSS", UNIT_N["w"], UNIT_N["l"], ng=2)
    c.p("MCR", "VC", "VC", "VREFB", 2.0, 0.4, ng=2)
    c.p("MC", "D", "VC", "Y", 2.0, 0.4, ng=units)
    c.p("MR", "Y", "G", "VDD", finger, 0.4, ng=replica)
    c.p("MF", "VSS", "D", "G", 2.0, 2.5)
    c.p("MIF", "G", "VPB", "VDD", UNIT_P["w"], UNIT_P["l"], ng=follow)
    c.p("MCD", "VDD", "D", "VDD", 4.0, 4.0)

    # power-down: D and VC high
    switch_p(c, "SDD", "D", "VDD", "EN")
    switch_p(c, "SVC", "VC", "VDD", "EN")
    switch_p(c, "SDG", "G", "VDD", "EN")
    return c


def driver_n(name, load):
    """Precharge driver for NMOS gates: PMOS pair, NMOS mirror, unity feedback"""
    c = Cell(name, ["VDD", "VSS", "VPBP", "IN", "OUT"])
    c.p("MT", "T", "VPBP", "VDD", 4.0, 0.4, ng=DESIGN["driver_tail_n"])
    c.p("MA", "A", "IN", "T", 4.0, 0.4, ng=DESIGN["driver_pair"])
    c.p("MB", "OUT", "OUT", "T", 4.0, 0.4, ng=DESIGN["driver_pair"])
    c.n("MNA", "A", "A", "VSS", 2.0, 0.45, ng=load)
    c.n("MNB", "OUT", "A", "VSS", 2.0, 0.45, ng=load)
    return c


def driver_p(name, load):
    """Precharge driver for PMOS gates: NMOS pair, PMOS mirror"""
    c = Cell(name, ["VDD", "VSS", "VNBP", "IN", "OUT"])
    c.n("MT", "T", "VNBP", "VSS", 2.0, 0.45, ng=DESIGN["driver_tail_p"])
    c.n("MA", "A", "IN", "T", 2.0, 0.45, ng=DESIGN["driver_pair"])
    c.n("MB", "OUT", "OUT", "T", 2.0, 0.45, ng=DESIGN["driver_pair"])
    c.p("MPA", "A", "A", "VDD", 4.0, 0.4, ng=load)
    c.p("MPB", "OUT", "A", "VDD", 4.0, 0.4, ng=load)
    return c


def divider():
    c = Cell("pd_vref", ["VDD", "VSS", "VREF", "EN"])
    length = rppd_length(DESIGN["divider_ohms"], 0.5)
    c.r("RT", "VDD", "VREF", 0.5, length)
    c.r("RB", "VREF", "VR0", 0.5, length)
    switch_n(c, "SR0", "VR0", "VSS", "EN")
    return c


def precharge_divider():
    c = Cell("pd_xpre", ["VDD", "VSS", "XPRE", "PX", "PXB"])
    length = rppd_length(DESIGN["precharge_ohms"], 2.0)
    top, bottom = DESIGN["precharge_switches"]
    switch_p(c, "SPT", "VPT", "VDD", "PXB", ng=top)
    c.r("RPT", "VPT", "XPRE", 2.0, length)
    c.r("RPB", "XPRE", "VPB0", 2.0, length)
    switch_n(c, "SPB", "VPB0", "VSS", "PX", ng=bottom)
    return c


def reference_buffer():
    """Class-AB follower for the cascode reference VREFB"""
    c = Cell("pd_bufv", ["VDD", "VSS", "VNB", "VPB", "IN", "OUT", "EN", "ENB"])
    c.p("MPB", "GN", "VPB", "VDD", UNIT_P["w"], UNIT_P["l"], ng=2)
    c.n("MLN", "GN", "GN", "IN", 2.0, 0.45)
    c.p("MLP", "GP", "GP", "IN", 4.0, 0.4)
    c.n("MNB", "GP", "VNB", "VSS", UNIT_N["w"], UNIT_N["l"], ng=2)
    c.n("MON", "VDD", "GN", "OUT", 2.0, 0.45)
    c.p("MOP", "VSS", "GP", "OUT", 4.0, 0.4)
    switch_n(c, "SGN", "GN", "VSS", "ENB")
    switch_p(c, "SGP", "GP", "VDD", "EN")
    return c


def common_mode_amplifier(name, tail, finger, diodes):
    """Current-mode CM amplifier: the diode on the VREF side is the correction gate VC"""
    c = Cell(name, ["VDD", "VSS", "VNB", "VREF", "CMS", "VC", "EN"])
    c.n("MT", "T", "VNB", "VSS", UNIT_N["w"], UNIT_N["l"], ng=tail)
    c.n("MA", "A", "CMS", "T", 4.0, 1.0, ng=2)
    c.n("MB", "VC", "VREF", "T", 4.0, 1.0, ng=2)
    c.p("MDA", "A", "A", "VDD", finger, 0.4, ng=diodes)
    c.p("MDB", "VC", "VC", "VDD", finger, 0.4, ng=diodes)
    switch_p(c, "SVC", "VC", "VDD", "EN")
    return c


def half(stage):
    """One side of the signal path: both stages and the gate bias networks"""
    c = Cell("pd_half", ["VDD", "VSS", "IN", "X", "OUT", "VBN1", "VBP1", "VBN2", "VBP2", "VC1", "VC2",
                         "CMS1", "CMS2", "ON1", "OP1", "ON2", "OP2", "HOLD", "HOLDB", "PB", "PBB", "RB", "RBB",
                         "PS", "PSB", "RS", "RSB"])
    n1, p1 = DESIGN["stage1_n"], DESIGN["stage1_p"]
    n2, p2 = stage["nmos"], stage["pmos"]
    side = cmim_side(DESIGN["coupling_pf"])

    # stage 1
    c.c("C1N", "IN", "G1N", side, side)
    c.c("C1P", "IN", "G1P", side, side)
    c.n("M1N", "X", "G1N", "VSS", n1["w"], 0.45, ng=n1["ng"])
    c.p("M1P", "X", "G1P", "VDD", p1["w"], 0.4, ng=p1["ng"])
    c.p("M1C", "X", "VC1", "VDD", p1["w"], 0.4, ng=DESIGN["stage1_correction"])
    c.r("RS1", "X", "CMS1", 0.5, rppd_length(DESIGN["sense1_ohms"], 0.5))

    # stage 2
    c.c("C2N", "X", "G2N", side, side)
    c.c("C2P", "X", "G2P", side, side)
    c.n("M2N", "OUT", "G2N", "VSS", n2["w"], n2["l"], ng=n2["ng"])
    c.p("M2P", "OUT", "G2P", "VDD", p2["w"], p2["l"], ng=p2["ng"])
    c.p("M2C", "OUT", "VC2", "VDD", p2["w"], p2["l"], ng=DESIGN["stage2_correction"])
    c.r("RS2", "OUT", "CMS2", 0.5, rppd_length(DESIGN["sense2_ohms"], 0.5))

    # gate bias: resistor to the line, precharge driver while PS (stage 1) or PB (output) is high,
    # rail while HOLD is high
    gates = (("G1N", "VBN1", "ON1", "n", "bias1_ohms", "S"), ("G1P", "VBP1", "OP1", "p", "bias1_ohms", "S"),
             ("G2N", "VBN2", "ON2", "n", "bias2_ohms", "B"), ("G2P", "VBP2", "OP2", "p", "bias2_ohms", "B"))
    for gate, line, driver, kind, ohms, window in gates:
        tag = gate[1:]
        transmission(c, "SB" + tag, gate, "B" + tag, "R" + window, "R" + window + "B", wn=1.0, wp=2.0)
        c.r("RB" + tag, "B" + tag, line, 0.5, rppd_length(DESIGN[ohms], 0.5))
        transmission(c, "SO" + tag, gate, driver, "P" + window, "P" + window + "B", ng=4)
        if kind == "n":
            switch_n(c, "SD" + tag, gate, "VSS", "HOLD", ng=4)
        else:
            switch_p(c, "SD" + tag, gate, "VDD", "HOLDB", ng=4)
    return c


def delay(name, ohms, picofarads):
    """RC delay of the rising edge; the capacitor is emptied at once while EN is low"""
    c = Cell(name, ["VDD", "VSS", "IN", "OUT", "ENB"])
    inverter(c, "I1", "IN", "INB")
    inverter(c, "I2", "INB", "DR", wn=2.0, wp=4.0)
    c.r("R", "DR", "N", 0.5, rppd_length(ohms, 0.5))
    side = cmim_side(picofarads)
    c.c("C", "N", "VSS", side, side)
    switch_n(c, "SR", "N", "VSS", "ENB", ng=2)
    inverter(c, "I3", "N", "NB")
    inverter(c, "I4", "NB", "OUT")
    return c


WINDOWS = (("PA", "ENBX", "D1"), ("PX", "ENBX", "D2"), ("PK", "ENBX", "D3"), ("PU", "ENBX", "D5"),
           ("PB", "D1B", "D4"), ("RB", "ENBX", "D4B"), ("PS", "D1B", "D2"), ("RS", "ENBX", "D2B"),
           ("HOLDB", "ENBX", "D1B"))
CONTROLS = ["EN", "ENB", "PA", "PAB", "PB", "PBB", "PU", "PUB", "PK", "PKB", "RB", "RBB", "HOLD", "HOLDB",
            "PX", "PXB", "PS", "PSB", "RS", "RSB"]


def logic():
    """EN buffer and the one-shot windows of the precharge"""
    stages = [delay(f"pd_delay{index + 1}", ohms, pf) for index, (ohms, pf) in enumerate(DESIGN["delays"])]
    c = Cell("pd_logic", ["VDD", "VSS", "ENI"] + CONTROLS)
    inverter(c, "B0", "ENI", "E0")
    inverter(c, "B1", "E0", "E1", wn=2.0, wp=4.0)
    inverter(c, "B2", "E1", "ENB", wn=4.0, wp=8.0, ng=2)
    inverter(c, "B3", "ENB", "EN", wn=4.0, wp=8.0, ng=4)
    inverter(c, "B4", "EN", "ENBX", wn=4.0, wp=8.0, ng=4)

    # delay chain; the last stage is used twice
    chain = ["EN", "D1", "D2", "D3", "D4", "D5"]
    for index in range(5):
        stage = stages[min(index, 3)]
        c.x(f"DL{index + 1}", stage, VDD="VDD", VSS="VSS", IN=chain[index], OUT=chain[index + 1], ENB="ENB")
    inverter(c, "I1", "D1", "D1B")
    inverter(c, "I2", "D2", "D2B")
    inverter(c, "I4", "D4", "D4B")

    # windows, each with its complement
    for name, a, b in WINDOWS:
        nor(c, "G" + name, a, b, name + "N")
        complement = "HOLD" if name == "HOLDB" else name + "B"
        inverter(c, "J" + name, name + "N", complement, wn=2.0, wp=4.0, ng=2)
        inverter(c, "K" + name, complement, name, wn=2.0, wp=4.0, ng=2)
    return c


RAILS = {"signal": "VDDS", "bias": "VDDB", "loops": "VDDC", "references": "VDDR", "precharge": "VDDP"}


def core(split_cm=False, rails=False):
    """Signal path and bias; split_cm brings both CM loops out, amplifier side (V1A, V2A) and
    correction device side (V1D, V2D), for the loop bench; rails gives each part its own supply
    pin, for the current budget"""
    def rail(part):
        return RAILS[part] if rails else "VDD"

    stage = output_stage()
    n1, p1 = DESIGN["stage1_n"], DESIGN["stage1_p"]
    n2, p2 = stage["nmos"], stage["pmos"]
    loads = DESIGN["driver_load"]
    ports = ["VDD", "VSS", "IBIAS", "INP", "INN", "OUTP", "OUTN"] + CONTROLS
    ports += (["V1A", "V1D", "V2A", "V2D"] if split_cm else []) + (list(RAILS.values()) if rails else [])
    c = Cell("pd_cmloop" if split_cm else "pd_rails" if rails else "pd_core", ports)
    c.x("REF", reference(), VDD=rail("bias"), VSS="VSS", IBIAS="IBIAS", VNB="VNB", VPB="VPB", EN="EN", ENB="ENB")
    c.x("PBI", pulse_bias(), VDD=rail("precharge"), VSS="VSS", VNBP="VNBP", VPBP="VPBP", PU="PU", PUB="PUB")

    # bias lines and their precharge drivers
    lines = (("N1", line_n("pd_line_n1", n1["units"], n1["w"], n1["replica"]), driver_n("pd_drv_n1", loads["n1"])),
             ("P1", line_p("pd_line_p1", p1["units"], p1["w"], p1["replica"]), driver_p("pd_drv_p", loads["p"])),
             ("N2", line_n("pd_line_n2", n2["units"], n2["w"], n2["replica"]), driver_n("pd_drv_n2", loads["n2"])),
             ("P2", line_p("pd_line_p2", p2["units"], p2["w"], p2["replica"]), driver_p("pd_drv_p", loads["p"])))
    for tag, line, driver in lines:
        net = "VB" + tag
        c.x("L" + tag, line, VDD=rail("bias"), VSS="VSS", VNB="VNB", VPB="VPB", VREFB="VREFB", G=net, EN="EN",
            ENB="ENB")
        bias = {"VPBP": "VPBP"} if tag[0] == "N" else {"VNBP": "VNBP"}
        c.x("DR" + tag, driver, VDD=rail("precharge"), VSS="VSS", IN=net, OUT="O" + tag, **bias)

    # references
    c.x("VR", divider(), VDD=rail("references"), VSS="VSS", VREF="VREF", EN="EN")
    c.x("XPR", precharge_divider(), VDD=rail("precharge"), VSS="VSS", XPRE="XPRE", PX="PX", PXB="PXB")
    c.x("BV", reference_buffer(), VDD=rail("references"), VSS="VSS", VNB="VNB", VPB="VPB", IN="VREF", OUT="VREFB",
        EN="EN", ENB="ENB")
    side = cmim_side(DESIGN["tap_pf"])
    c.c("CTAP", "TAP", "VSS", side, side)
    transmission(c, "KT", "TAP", "XPRE", "PX", "PXB", wn=4.0, wp=8.0, ng=2)

    # common-mode loops
    c.x("CM1", common_mode_amplifier("pd_cm1", DESIGN["cm1_tail"], p1["w"], DESIGN["cm1_diode"]),
        VDD=rail("loops"), VSS="VSS", VNB="VNB", VREF="VREF", CMS="CMS1", VC="V1A" if split_cm else "VC1", EN="EN")
    c.x("CM2", common_mode_amplifier("pd_cm2", DESIGN["cm2_tail"], p2["w"], DESIGN["cm2_diode"]),
        VDD=rail("loops"), VSS="VSS", VNB="VNB", VREF="VREF", CMS="CMS2", VC="V2A" if split_cm else "VC2", EN="EN")

    # both sides, with the centre-tapped load, the termination and the clamps
    signal = half(stage)
    for side_tag in ("P", "N"):
        c.x("H" + side_tag, signal, VDD=rail("signal"), VSS="VSS", IN="IN" + side_tag, X="X" + side_tag,
            OUT="OUT" + side_tag, VBN1="VBN1", VBP1="VBP1", VBN2="VBN2", VBP2="VBP2", VC1="V1D" if split_cm else "VC1",
            VC2="V2D" if split_cm else "VC2", CMS1="CMS1", CMS2="CMS2", ON1="ON1", OP1="OP1", ON2="ON2",
            OP2="OP2", HOLD="HOLD", HOLDB="HOLDB", PB="PB", PBB="PBB", RB="RB", RBB="RBB", PS="PS", PSB="PSB",
            RS="RS", RSB="RSB")
        c.r("RL" + side_tag, "X" + side_tag, "TAP", 1.0, rppd_length(DESIGN["load_ohms"], 1.0))
        c.r("RT" + side_tag, "IN" + side_tag, "VSS", 10.0, rppd_length(50, 10.0))
        transmission(c, "K" + side_tag, "X" + side_tag, "TAP", "PK", "PKB", wn=4.0, wp=8.0, ng=4)
        transmission(c, "KA" + side_tag, "X" + side_tag, "XPRE", "PX", "PXB", wn=4.0, wp=8.0, ng=4)
    return c


PORT_DIRECTIONS = {"VDD": "inout", "VSS": "inout", "IBIAS": "input", "INP": "input", "INN": "input",
                   "OUTP": "output", "OUTN": "output", "EN": "input"}


def predriver():
    c = Cell("predriver", list(PORT_DIRECTIONS), PORT_DIRECTIONS)
    pins = {name: name for name in ("VDD", "VSS", "IBIAS", "INP", "INN", "OUTP", "OUTN")}
    internal = {name: "C" + name for name in CONTROLS}
    c.x("LOGIC", logic(), VDD="VDD", VSS="VSS", ENI="EN", **internal)
    c.x("CORE", core(), **pins, **internal)
    return c


def cmloop():
    """The block with both CM loops opened between amplifier and correction devices"""
    outer = ["VDD", "VSS", "IBIAS", "INP", "INN", "OUTP", "OUTN", "EN", "V1A", "V1D", "V2A", "V2D"]
    c = Cell("predriver_cmloop", outer, dict(PORT_DIRECTIONS, V1A="output", V1D="input", V2A="output",
                                                 V2D="input"))
    pins = {name: name for name in outer if name != "EN"}
    internal = {name: "C" + name for name in CONTROLS}
    c.x("LOGIC", logic(), VDD="VDD", VSS="VSS", ENI="EN", **internal)
    c.x("CORE", core(split_cm=True), **pins, **internal)
    return c


def rails():
    """The block with a supply pin for each part: signal path, bias lines with the IBIAS reference,
    common-mode loops, VREF divider and buffer, precharge, and the EN logic on VDDL"""
    outer = list(PORT_DIRECTIONS) + list(RAILS.values()) + ["VDDL"]
    c = Cell("predriver_rails", outer, dict(PORT_DIRECTIONS, **{name: "inout" for name in outer[8:]}))
    pins = {name: name for name in outer if name not in ("EN", "VDDL")}
    internal = {name: "C" + name for name in CONTROLS}
    c.x("LOGIC", logic(), VDD="VDDL", VSS="VSS", ENI="EN", **internal)
    c.x("CORE", core(rails=True), **pins, **internal)
    return c
