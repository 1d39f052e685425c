"""Route 2: current-reuse path with couplings that settle by construction"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pegab.schematic import Cell  # noqa: E402
from predriver import (PORT_DIRECTIONS, UNIT_N, UNIT_P, cmim_side, delay, inverter, nor,  # noqa: E402
                       output_stage, reference, reference_buffer, rppd_length, switch_n, switch_p)

DESIGN = dict(
    stage1_n=dict(w=3.5, ng=60), stage1_p=dict(w=3.625, ng=80),
    source=dict(units=17, diode=2, fingers=30, w=4.0, l=0.5),
    input_pf=16.0, feedback_ohms=35e3, bypass_pf=20.0,
    coupling_n_pf=2.5, coupling_p_pf=3.5, bias_n_ohms=11.5e3, bias_p_ohms=8.4e3,
    line_n=dict(units=15, replica=4), line_p=dict(units=18, replica=5),
    follower=dict(w=2.0, l=1.0, ng=4, units=4), buffer_ratio=6,
    cm_tail=6, cm_diode=2, correction_n=20, correction_p=20, cm_sense_ohms=10e3,
    divider_ohms=400e3, band=0.08, boost_tail=12, boost_ohms=1e3,
    delays=((100e3, 0.5), (200e3, 0.6)),
)


def divider():
    """VREF at VDD/2 with taps a band above and below it, 400 kohm a side as in the block"""
    c = Cell("pd2_vref", ["VDD", "VSS", "VREF", "VREFH", "VREFL", "EN"])
    tap = 2 * DESIGN["divider_ohms"] * DESIGN["band"]
    outer = rppd_length(DESIGN["divider_ohms"] - tap, 0.5)
    inner = rppd_length(tap, 0.5)
    c.r("RT", "VDD", "VREFH", 0.5, outer)
    c.r("RH", "VREFH", "VREF", 0.5, inner)
    c.r("RL", "VREF", "VREFL", 0.5, inner)
    c.r("RB", "VREFL", "VR0", 0.5, outer)
    switch_n(c, "SR0", "VR0", "VSS", "EN")
    return c


def source_bias():
    """Cascoded PMOS reference of the stage 1 current sources"""
    spec = DESIGN["source"]
    c = Cell("pd2_src", ["VDD", "VSS", "VNB", "VNC", "VP", "VPC", "EN"])
    c.n("MNI", "NI", "VNB", "VSS", UNIT_N["w"], UNIT_N["l"], ng=spec["units"])
    c.n("MNC", "VPC", "VNC", "NI", UNIT_N["w"], 0.45, ng=spec["units"])
    c.p("MPDC", "VPC", "VPC", "VP", spec["w"], 0.4, ng=spec["diode"])
    c.p("MPD", "VP", "VP", "VDD", spec["w"], spec["l"], ng=spec["diode"])

    # power-down: both gates high
    switch_p(c, "SVP", "VP", "VDD", "EN")
    switch_p(c, "SVPC", "VPC", "VDD", "EN")
    return c


def line_n():
    """NMOS output line: replica servo as in the block, and a follower copy that drives the gates"""
    spec, follow = DESIGN["line_n"], DESIGN["follower"]
    stage = output_stage()["nmos"]
    ratio = DESIGN["buffer_ratio"]
    c = Cell("pd2_line_n", ["VDD", "VSS", "VNB", "VPB", "VREFB", "VB", "EN", "ENB"])
    c.p("MPI", "D", "VPB", "VDD", UNIT_P["w"], UNIT_P["l"], ng=spec["units"])
    c.p("MPC", "VC", "VPB", "VDD", UNIT_P["w"], UNIT_P["l"], ng=2)
    c.n("MCR", "VC", "VC", "VREFB", 1.0, 0.45, ng=2)
    c.n("MC", "D", "VC", "Y", 1.0, 0.45, ng=spec["units"])
    c.n("MR", "Y", "G", "VSS", stage["w"], stage["l"], ng=spec["replica"])
    c.n("MF", "VDD", "D", "G", follow["w"], follow["l"], ng=follow["ng"])
    c.n("MIF", "G", "VNB", "VSS", UNIT_N["w"], UNIT_N["l"], ng=follow["units"])
    c.n("MCD", "VSS", "D", "VSS", 4.0, 4.0)

    # buffer: the follower scaled up, so that VB sits where G sits
    # The servo keeps only G exact; the offset between MF and MON moves the output current.
    c.n("MON", "VDD", "D", "VB", follow["w"], follow["l"], ng=follow["ng"] * ratio)
    c.n("MIB", "VB", "VNB", "VSS", UNIT_N["w"], UNIT_N["l"], ng=follow["units"] * ratio)

    # power-down
    switch_n(c, "SDD", "D", "VSS", "ENB")
    switch_n(c, "SVC", "VC", "VSS", "ENB")
    switch_n(c, "SDG", "G", "VSS", "ENB")
    switch_n(c, "SVB", "VB", "VSS", "ENB", ng=2)
    return c


def line_p():
    """PMOS output line, the mirror image of pd2_line_n"""
    spec, follow = DESIGN["line_p"], DESIGN["follower"]
    stage = output_stage()["pmos"]
    ratio = DESIGN["buffer_ratio"]
    c = Cell("pd2_line_p", ["VDD", "VSS", "VNB", "VPB", "VREFB", "VB", "EN", "ENB"])
    c.n("MNI", "D", "VNB", "VSS", UNIT_N["w"], UNIT_N["l"], ng=spec["units"])
    c.n("MNC", "VC", "VNB", "VSS", UNIT_N["w"], UNIT_N["l"], ng=2)
    c.p("MCR", "VC", "VC", "VREFB", 2.0, 0.4, ng=2)
    c.p("MC", "D", "VC", "Y", 2.0, 0.4, ng=spec["units"])
    c.p("MR", "Y", "G", "VDD", stage["w"], stage["l"], ng=spec["replica"])
    c.p("MF", "VSS", "D", "G", 2 * follow["w"], follow["l"], ng=follow["ng"])
    c.p("MIF", "G", "VPB", "VDD", UNIT_P["w"], UNIT_P["l"], ng=follow["units"])
    c.p("MCD", "VDD", "D", "VDD", 4.0, 4.0)

    # buffer
    c.p("MOP", "VSS", "D", "VB", 2 * follow["w"], follow["l"], ng=follow["ng"] * ratio)
    c.p("MIB", "VB", "VPB", "VDD", UNIT_P["w"], UNIT_P["l"], ng=follow["units"] * ratio)

    # power-down
    switch_p(c, "SDD", "D", "VDD", "EN")
    switch_p(c, "SVC", "VC", "VDD", "EN")
    switch_p(c, "SDG", "G", "VDD", "EN")
    switch_p(c, "SVB", "VB", "VDD", "EN", ng=2)
    return c


def common_mode_amplifier():
    """Output common mode against VREF: branch B sets the pull-up VC, branch A the pull-down VD"""
    stage = output_stage()
    finger_p, finger_n = stage["pmos"]["w"], stage["nmos"]["w"]
    diodes = DESIGN["cm_diode"]
    c = Cell("pd2_cm", ["VDD", "VSS", "VNB", "VREF", "CMS", "VC", "VD", "EN", "ENB"])
    c.n("MT", "T", "VNB", "VSS", UNIT_N["w"], UNIT_N["l"], ng=DESIGN["cm_tail"])
    c.n("MA", "A", "CMS", "T", 4.0, 1.0, ng=2)
    c.n("MB", "VC", "VREF", "T", 4.0, 1.0, ng=2)
    c.p("MDA", "A", "A", "VDD", finger_p, 0.4, ng=diodes)
    c.p("MDB", "VC", "VC", "VDD", finger_p, 0.4, ng=diodes)

    # turn branch A into the pull-down gate
    c.p("MMA", "VD", "A", "VDD", finger_p, 0.4, ng=diodes)
    c.n("MDN", "VD", "VD", "VSS", finger_n, 0.45, ng=diodes)

    # power-down
    switch_p(c, "SA", "A", "VDD", "EN")
    switch_p(c, "SVC", "VC", "VDD", "EN")
    switch_n(c, "SVD", "VD", "VSS", "ENB")
    return c


def booster():
    """Dead-band pairs of the output loop: each steers its tail into a correction diode only once CMS
    leaves the band between VREFL and VREFH, so that the loop's range grows with the drive"""
    units, ohms = DESIGN["boost_tail"], rppd_length(DESIGN["boost_ohms"], 0.5)
    c = Cell("pd2_boost", ["VDD", "VSS", "VNB", "VPB", "CMS", "VREFH", "VREFL", "VC", "VD", "EN", "ENB"])

    # pull-up: into the VC diode while CMS sits under VREFL
    c.n("MTU", "TU", "VNB", "VSS", UNIT_N["w"], UNIT_N["l"], ng=units)
    c.r("RXU", "TU", "XU", 0.5, ohms)
    c.r("RYU", "TU", "YU", 0.5, ohms)
    c.n("MXU", "VDD", "CMS", "XU", 4.0, 1.0, ng=8)
    c.n("MYU", "VC", "VREFL", "YU", 4.0, 1.0, ng=8)

    # pull-down: into the VD diode while CMS sits over VREFH
    c.p("MTD", "TD", "VPB", "VDD", UNIT_P["w"], UNIT_P["l"], ng=units)
    c.r("RXD", "TD", "XD", 0.5, ohms)
    c.r("RYD", "TD", "YD", 0.5, ohms)
    c.p("MXD", "VSS", "CMS", "XD", 8.0, 1.0, ng=8)
    c.p("MYD", "VD", "VREFH", "YD", 8.0, 1.0, ng=8)

    # power-down: both tails at the rail their pair's gates float to
    switch_p(c, "STU", "TU", "VDD", "EN")
    switch_n(c, "STD", "TD", "VSS", "ENB")
    return c


def half():
    """One side: self-biased stage 1 on a current source, coupled output stage"""
    c = Cell("pd2_half", ["VDD", "VSS", "IN", "OUT", "VP", "VPC", "VBN", "VBP", "VC", "VD", "CMS",
                          "EN", "ENB", "HOLD", "HOLDB", "PRE", "PREB", "START"])
    n1, p1, src = DESIGN["stage1_n"], DESIGN["stage1_p"], DESIGN["source"]
    stage = output_stage()
    n2, p2 = stage["nmos"], stage["pmos"]

    # stage 1 on its current source
    side = cmim_side(DESIGN["input_pf"])
    c.c("C1", "IN", "G1", side, side)
    c.p("MS", "SC", "VP", "VDD", src["w"], src["l"], ng=src["fingers"])
    c.p("MSC", "S1", "VPC", "SC", src["w"], 0.4, ng=src["fingers"])
    side = cmim_side(DESIGN["bypass_pf"])
    c.c("CS", "S1", "VSS", side, side)
    c.p("M1P", "X", "G1", "S1", p1["w"], 0.4, ng=p1["ng"], b="S1")
    c.n("M1N", "X", "G1", "VSS", n1["w"], 0.45, ng=n1["ng"])

    # self-bias through RF
    # Short RF while START is high, so that G1 opens exactly at the DC point of the stage; X has a gain
    # near 24 from G1 at low frequency, so a G1 still settling when START falls shows tenfold at X.
    c.r("RF", "X", "F", 0.5, rppd_length(DESIGN["feedback_ohms"], 0.5))
    switch_n(c, "SF", "F", "G1", "EN")
    switch_n(c, "SRF", "X", "G1", "START", ng=4)

    # output stage with its couplings
    side_n, side_p = cmim_side(DESIGN["coupling_n_pf"]), cmim_side(DESIGN["coupling_p_pf"])
    c.c("C2N", "X", "G2N", side_n, side_n)
    c.c("C2P", "X", "G2P", side_p, side_p)
    c.r("R2N", "G2N", "VBN", 0.5, rppd_length(DESIGN["bias_n_ohms"], 0.5))
    c.r("R2P", "G2P", "VBP", 0.5, rppd_length(DESIGN["bias_p_ohms"], 0.5))
    c.n("M2N", "OUT", "G2N", "VSS", n2["w"], n2["l"], ng=n2["ng"])
    c.p("M2P", "OUT", "G2P", "VDD", p2["w"], p2["l"], ng=p2["ng"])
    c.p("M2C", "OUT", "VC", "VDD", p2["w"], p2["l"], ng=DESIGN["correction_p"])
    c.n("M2D", "OUT", "VD", "VSS", n2["w"], n2["l"], ng=DESIGN["correction_n"])
    c.r("RS", "OUT", "CMS", 0.5, rppd_length(DESIGN["cm_sense_ohms"], 0.5))

    # gates at the rails while HOLD is high, then on their lines while PRE is high
    # Keep the gates at the rails until X has settled, so that each line only ever pulls its gates the
    # way its follower is strong: the NMOS gates up, the PMOS gates down.
    switch_n(c, "SPN", "G2N", "VBN", "PRE", ng=4)
    switch_p(c, "SPP", "G2P", "VBP", "PREB", ng=4)
    switch_n(c, "SHN", "G2N", "VSS", "HOLD", ng=2)
    switch_p(c, "SHP", "G2P", "VDD", "HOLDB", ng=2)

    # power-down: X and S1 high, G1 low
    # Leave them apart rather than all at one rail: charge sharing through SRF then lands X near its
    # point, and S1 discharges through the stack instead of charging from the source.
    switch_p(c, "SXU", "X", "VDD", "EN", ng=2)
    switch_p(c, "SSU", "S1", "VDD", "EN", ng=2)
    switch_n(c, "SGL", "G1", "VSS", "ENB", ng=2)
    return c


def logic():
    """EN buffer and two delays: HOLD until the first, PRE between them, START until the second"""
    first, second = (delay(f"pd2_delay{index + 1}", ohms, pf) for index, (ohms, pf) in enumerate(DESIGN["delays"]))
    c = Cell("pd2_logic", ["VDD", "VSS", "ENI", "EN", "ENB", "HOLD", "HOLDB", "PRE", "PREB", "START"])
    inverter(c, "B0", "ENI", "E0")
    inverter(c, "B1", "E0", "E1", wn=2.0, wp=4.0)
    inverter(c, "B2", "E1", "ENB", wn=4.0, wp=8.0, ng=2)
    inverter(c, "B3", "ENB", "EN", wn=4.0, wp=8.0, ng=4)
    c.x("DL1", first, VDD="VDD", VSS="VSS", IN="EN", OUT="D1", ENB="ENB")
    c.x("DL2", second, VDD="VDD", VSS="VSS", IN="D1", OUT="D2", ENB="ENB")

    # windows
    inverter(c, "H1", "D1", "HOLD", wn=2.0, wp=4.0, ng=2)
    inverter(c, "H2", "HOLD", "HOLDB", wn=2.0, wp=4.0, ng=2)
    nor(c, "GP", "HOLD", "D2", "PRN")
    inverter(c, "P1", "PRN", "PREB", wn=2.0, wp=4.0, ng=2)
    inverter(c, "P2", "PREB", "PRE", wn=2.0, wp=4.0, ng=2)
    nor(c, "GS", "ENB", "D2", "STN")
    inverter(c, "T1", "STN", "STB", wn=2.0, wp=4.0)
    inverter(c, "T2", "STB", "START", wn=2.0, wp=4.0, ng=2)
    return c


def predriver():
    c = Cell("predriver", list(PORT_DIRECTIONS), PORT_DIRECTIONS)
    c.x("LOGIC", logic(), VDD="VDD", VSS="VSS", ENI="EN", EN="ENI", ENB="ENB", HOLD="HOLD", HOLDB="HOLDB",
        PRE="PRE", PREB="PREB", START="START")
    c.x("REF", reference(), VDD="VDD", VSS="VSS", IBIAS="IBIAS", VNB="VNB", VPB="VPB", EN="ENI", ENB="ENB")
    c.x("VR", divider(), VDD="VDD", VSS="VSS", VREF="VREF", VREFH="VREFH", VREFL="VREFL", EN="ENI")
    c.x("BV", reference_buffer(), VDD="VDD", VSS="VSS", VNB="VNB", VPB="VPB", IN="VREF", OUT="VREFB",
        EN="ENI", ENB="ENB")
    c.x("SRC", source_bias(), VDD="VDD", VSS="VSS", VNB="VNB", VNC="IBIAS", VP="VP", VPC="VPC", EN="ENI")
    for tag, cell in (("N", line_n()), ("P", line_p())):
        c.x("L" + tag, cell, VDD="VDD", VSS="VSS", VNB="VNB", VPB="VPB", VREFB="VREFB", VB="VB" + tag,
            EN="ENI", ENB="ENB")
    c.x("CM", common_mode_amplifier(), VDD="VDD", VSS="VSS", VNB="VNB", VREF="VREF", CMS="CMS", VC="VC",
        VD="VD", EN="ENI", ENB="ENB")
    if DESIGN["boost_tail"]:
        c.x("BST", booster(), VDD="VDD", VSS="VSS", VNB="VNB", VPB="VPB", CMS="CMS", VREFH="VREFH",
            VREFL="VREFL", VC="VC", VD="VD", EN="ENI", ENB="ENB")
    signal = half()
    for tag in ("P", "N"):
        c.x("H" + tag, signal, VDD="VDD", VSS="VSS", IN="IN" + tag, OUT="OUT" + tag, VP="VP", VPC="VPC",
            VBN="VBN", VBP="VBP", VC="VC", VD="VD", CMS="CMS", EN="ENI", ENB="ENB", HOLD="HOLD",
            HOLDB="HOLDB", PRE="PRE", PREB="PREB", START="START")
        c.r("RT" + tag, "IN" + tag, "VSS", 10.0, rppd_length(50, 10.0))
    return c
