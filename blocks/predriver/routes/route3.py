"""Route 3: self-biased complementary branches, DC-coupled to the output gates"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pegab.schematic import Cell  # noqa: E402
from predriver import PORT_DIRECTIONS, cmim_side, inverter, rppd_length, switch_n, switch_p  # noqa: E402

# finger widths and lengths follow the output devices, so that each output device is a mirror
# of the self-biased device of its branch
FINGER_N, LENGTH_N = 1.75, 0.45
FINGER_P, LENGTH_P = 4.25, 0.40

# mirror units, each carrying IBIAS/9
UNIT_N = dict(w=0.5, l=1.0)
UNIT_P = dict(w=1.0, l=1.0)

DESIGN = dict(
    output_n=80, output_p=100,
    branch_a=dict(n_finger=3.5, n_fingers=24, p_fingers=41, tail=250),
    branch_b=dict(p_finger=3.625, p_fingers=28, n_fingers=50, tail=250),
    damping=dict(ohms=20e3, units=24, fingers_p=6, fingers_n=9),
    buffer=dict(units=4, diodes=8, fingers=8),
    cm=dict(tail=8, offset=6, offset_length=2, correction=20),
    cm_sense_ohms=10e3,
    coupling_pf=5.0, bias_ohms=2e3, feedback_ohms=30e3,
    termination_ohms=52.0,
    window=(200e3, 0.5),
    vpb_units=9,
    boost=(30e3, 0.5), boost_length=2.0,
    tie_pf=2.0,
    divider_ohms=(300e3, 57e3), vref_ohms=400e3,
    dummy_fingers=2,
)


def bias_reference():
    """IBIAS into the NMOS diode VNB, mirrored into the PMOS diode VPB; while BW is high a current of
    its own charges each diode node, which then settles on IBIAS within a few ns"""
    units = DESIGN["vpb_units"]
    c = Cell("pd3_ref", ["VDD", "VSS", "IBIAS", "VNB", "VPB", "BW", "BWB", "EN", "ENB"])
    c.n("MB0", "VNB", "VNB", "VSS", UNIT_N["w"], UNIT_N["l"], ng=9)
    c.n("MB0C", "IBIAS", "IBIAS", "VNB", UNIT_N["w"], 0.45, ng=9)
    c.n("MB1", "Z", "VNB", "VSS", UNIT_N["w"], UNIT_N["l"], ng=units)
    c.n("MB1C", "VPB", "IBIAS", "Z", UNIT_N["w"], 0.45, ng=units)
    c.p("MP0", "VPB", "VPB", "VDD", UNIT_P["w"], UNIT_P["l"], ng=units)

    # start: charge both diode nodes from the rails, each through a long device
    c.p("SBN", "VNB", "BWB", "VDD", 1.0, DESIGN["boost_length"])
    c.n("SBP", "VPB", "BW", "VSS", 1.0, DESIGN["boost_length"])

    # power-down pulls
    switch_n(c, "SNB", "VNB", "VSS", "ENB")
    switch_n(c, "SNC", "IBIAS", "VSS", "ENB")
    switch_p(c, "SPB", "VPB", "VDD", "EN")
    return c


def divider():
    """VDD/2 for the common-mode loop, on a string of its own so that the buffers' inputs do not pull
    it, and the gate levels of the NMOS pair (VH) and the PMOS pair (VL)"""
    outer, inner = DESIGN["divider_ohms"]
    c = Cell("pd3_vref", ["VDD", "VSS", "VH", "VREF", "VL", "EN"])
    c.r("RT", "VDD", "VH", 0.5, rppd_length(outer, 0.5))
    c.r("RM", "VH", "VL", 0.5, rppd_length(2 * inner, 0.5))
    c.r("RB", "VL", "VR0", 0.5, rppd_length(outer, 0.5))
    c.r("RRT", "VDD", "VREF", 0.5, rppd_length(DESIGN["vref_ohms"], 0.5))
    c.r("RRB", "VREF", "VR0", 0.5, rppd_length(DESIGN["vref_ohms"], 0.5))
    switch_n(c, "SR0", "VR0", "VSS", "EN", ng=2)
    return c


def tails():
    """Tail currents of both input pairs, mirrors of IBIAS; and the damping diodes, which sit at the
    DC voltage of XP and XN"""
    a, b, damping = DESIGN["branch_a"], DESIGN["branch_b"], DESIGN["damping"]
    c = Cell("pd3_tails", ["VDD", "VSS", "VNB", "VPB", "TA", "TB", "ZP", "ZN"])

    c.n("MTA", "TA", "VNB", "VSS", UNIT_N["w"], UNIT_N["l"], ng=a["tail"])
    c.p("MTB", "TB", "VPB", "VDD", UNIT_P["w"], UNIT_P["l"], ng=b["tail"])

    # damping diodes at the current density of the self-biased devices
    c.n("MZI", "ZP", "VNB", "VSS", UNIT_N["w"], UNIT_N["l"], ng=damping["units"])
    c.p("MZP", "ZP", "ZP", "VDD", FINGER_P, LENGTH_P, ng=damping["fingers_p"])
    c.p("MZJ", "ZN", "VPB", "VDD", UNIT_P["w"], UNIT_P["l"], ng=damping["units"])
    c.n("MZN", "ZN", "ZN", "VSS", FINGER_N, LENGTH_N, ng=damping["fingers_n"])
    return c


def gate_buffer(name, high):
    """Class-AB follower of VREF that biases one input pair's gates; in power-down its output rests at
    the rail (high or low) where that pair conducts at once when EN rises"""
    spec = DESIGN["buffer"]
    c = Cell(name, ["VDD", "VSS", "VNB", "VPB", "IN", "OUT", "EN", "ENB"])
    c.p("MPB", "GN", "VPB", "VDD", UNIT_P["w"], UNIT_P["l"], ng=spec["units"])
    c.n("MLN", "GN", "GN", "IN", 2.0, 0.45, ng=spec["diodes"])
    c.p("MLP", "GP", "GP", "IN", 4.0, 0.4, ng=spec["diodes"])
    c.n("MNB", "GP", "VNB", "VSS", UNIT_N["w"], UNIT_N["l"], ng=spec["units"])
    c.n("MON", "VDD", "GN", "OUT", 2.0, 0.45, ng=spec["fingers"])
    c.p("MOP", "VSS", "GP", "OUT", 4.0, 0.4, ng=spec["fingers"])
    switch_n(c, "SGN", "GN", "VSS", "ENB")
    switch_p(c, "SGP", "GP", "VDD", "EN")
    if high:
        switch_p(c, "SO", "OUT", "VDD", "EN", ng=2)
    else:
        switch_n(c, "SO", "OUT", "VSS", "ENB", ng=2)
    return c


def common_mode_amplifier():
    """Output common mode against VREF, driving a PMOS (VCP) and an NMOS (VCN) correction device at each
    output. A fixed current is taken from each side's share of the tail before it is mirrored, so
    that both devices carry little at balance and either one up to ten times as much when the
    outputs move under drive."""
    spec = DESIGN["cm"]
    c = Cell("pd3_cm", ["VDD", "VSS", "VNB", "VPB", "VREF", "CMS", "VCP", "VCN", "EN", "ENB"])
    c.n("MT", "T", "VNB", "VSS", UNIT_N["w"], UNIT_N["l"], ng=spec["tail"])
    c.n("MA", "A", "CMS", "T", 4.0, 1.0, ng=2)
    c.n("MB", "VCP", "VREF", "T", 4.0, 1.0, ng=2)

    # VREF side: the PMOS correction diode carries what the offset source does not
    c.p("MOB", "VCP", "VPB", "VDD", UNIT_P["w"], UNIT_P["l"] * spec["offset_length"], ng=spec["offset"])
    c.p("MDB", "VCP", "VCP", "VDD", FINGER_P, LENGTH_P)

    # sense side: mirrored down, where the offset sink takes its part first
    c.p("MDA", "A", "A", "VDD", UNIT_P["w"], UNIT_P["l"], ng=spec["tail"] // 2)
    c.p("MDM", "VCN", "A", "VDD", UNIT_P["w"], UNIT_P["l"], ng=spec["tail"] // 2)
    c.n("MON", "VCN", "VNB", "VSS", UNIT_N["w"], UNIT_N["l"] * spec["offset_length"], ng=spec["offset"])
    c.n("MDN", "VCN", "VCN", "VSS", FINGER_N, LENGTH_N)
    switch_p(c, "SA", "A", "VDD", "EN")
    switch_p(c, "SCP", "VCP", "VDD", "EN")
    switch_n(c, "SCN", "VCN", "VSS", "ENB")
    return c


def half():
    """One side: branch A drives the output PMOS gate XP, branch B the output NMOS gate XN"""
    c = Cell("pd3_half", ["VDD", "VSS", "IN", "OUT", "VGA", "VGB", "TA", "TB", "ZP", "ZN", "VCP", "VCN", "CMS", "DW",
                          "DWB", "EN", "ENB"])
    a, b = DESIGN["branch_a"], DESIGN["branch_b"]
    side = cmim_side(DESIGN["coupling_pf"])
    bias = rppd_length(DESIGN["bias_ohms"], 0.5)
    feedback = rppd_length(DESIGN["feedback_ohms"], 0.5)
    damping = rppd_length(DESIGN["damping"]["ohms"], 0.5)

    # branch A: one half of the NMOS pair, and a PMOS that is a diode at DC through RFA
    c.c("C1AN", "IN", "GAN", side, side)
    c.r("R1AN", "GAN", "VGA", 0.5, bias)
    c.n("M1AN", "XP", "GAN", "TA", a["n_finger"], 0.45, ng=a["n_fingers"])
    c.c("C1AP", "IN", "GAP", side, side)
    c.r("RFA", "GAP", "XP", 0.5, feedback)
    c.p("M1AP", "XP", "GAP", "VDD", FINGER_P, LENGTH_P, ng=a["p_fingers"])
    c.r("RDA", "XP", "ZP", 0.5, damping)

    # branch B: one half of the PMOS pair, and an NMOS that is a diode at DC through RFB
    c.c("C1BP", "IN", "GBP", side, side)
    c.r("R1BP", "GBP", "VGB", 0.5, bias)
    c.p("M1BP", "XN", "GBP", "TB", b["p_finger"], 0.4, ng=b["p_fingers"])
    c.c("C1BN", "IN", "GBN", side, side)
    c.r("RFB", "GBN", "XN", 0.5, feedback)
    c.n("M1BN", "XN", "GBN", "VSS", FINGER_N, LENGTH_N, ng=b["n_fingers"])
    c.r("RDB", "XN", "ZN", 0.5, damping)

    # start: while DW is high each self-biased device is a plain diode, which leaves its gate at
    # its DC point when the switch opens
    c.p("SDA", "GAP", "DWB", "XP", 2.0, 0.4, ng=2)
    c.n("SDB", "GBN", "DW", "XN", 2.0, 0.45, ng=2)

    # dummies on the X side take back the channel charge that each switch lets go of when it opens
    c.p("SDAD", "XP", "DW", "XP", 2.0, 0.4, ng=DESIGN["dummy_fingers"])
    c.n("SDBD", "XN", "DWB", "XN", 2.0, 0.45, ng=DESIGN["dummy_fingers"])

    # tie the two gate nodes for the signal, so that both output devices see one swing
    tie = cmim_side(DESIGN["tie_pf"])
    c.c("CX", "XP", "XN", tie, tie)

    # output stage, each device a mirror of its branch's diode, and the correction devices
    c.p("M2P", "OUT", "XP", "VDD", FINGER_P, LENGTH_P, ng=DESIGN["output_p"])
    c.n("M2N", "OUT", "XN", "VSS", FINGER_N, LENGTH_N, ng=DESIGN["output_n"])
    c.p("M2CP", "OUT", "VCP", "VDD", FINGER_P, LENGTH_P, ng=DESIGN["cm"]["correction"])
    c.n("M2CN", "OUT", "VCN", "VSS", FINGER_N, LENGTH_N, ng=DESIGN["cm"]["correction"])
    c.r("RS", "OUT", "CMS", 0.5, rppd_length(DESIGN["cm_sense_ohms"], 0.5))

    # power-down: both gate nodes to their rails
    switch_p(c, "SXP", "XP", "VDD", "EN", ng=2)
    switch_n(c, "SXN", "XN", "VSS", "ENB", ng=2)
    return c


def window(c, tag, out, ohms, picofarads):
    """OUT high from EN's rising edge until an RC delay of it crosses the inverter's threshold; the
    capacitor is emptied at once while EN is low"""
    node, late, gate = tag + "D", tag + "L", tag + "N"
    side = cmim_side(picofarads)
    c.r("R" + tag, "EN", node, 0.5, rppd_length(ohms, 0.5))
    c.c("C" + tag, node, "VSS", side, side)
    switch_n(c, "S" + tag, node, "VSS", "ENB", ng=2)
    inverter(c, tag + "1", node, late)

    # OUT = EN and not the delayed edge
    c.n(tag + "NA", gate, "EN", tag + "M", 2.0, 0.45)
    c.n(tag + "NB", tag + "M", late, "VSS", 2.0, 0.45)
    c.p(tag + "PA", gate, "EN", "VDD", 2.0, 0.4)
    c.p(tag + "PB", gate, late, "VDD", 2.0, 0.4)
    inverter(c, tag + "2", gate, out, wn=2.0, wp=4.0)
    inverter(c, tag + "3", out, out + "B", wn=2.0, wp=4.0)


def logic():
    """EN buffer, the start window DW, and BW, the first part of it"""
    c = Cell("pd3_logic", ["VDD", "VSS", "ENI", "EN", "ENB", "DW", "DWB", "BW", "BWB"])
    inverter(c, "B0", "ENI", "E0")
    inverter(c, "B1", "E0", "E1", wn=2.0, wp=4.0)
    inverter(c, "B2", "E1", "ENB", wn=4.0, wp=8.0, ng=2)
    inverter(c, "B3", "ENB", "EN", wn=4.0, wp=8.0, ng=4)
    window(c, "W", "DW", *DESIGN["window"])
    window(c, "V", "BW", *DESIGN["boost"])
    return c


def predriver(split=False):
    """The block; split opens the output common-mode loop between the sense resistors (CMA) and the
    amplifier's input (CMD), for the loop bench"""
    ports = list(PORT_DIRECTIONS) + (["CMA", "CMD"] if split else [])
    c = Cell("predriver_cm_open" if split else "predriver", ports,
             dict(PORT_DIRECTIONS, **({"CMA": "output", "CMD": "input"} if split else {})))
    c.x("LOGIC", logic(), VDD="VDD", VSS="VSS", ENI="EN", EN="ENI", ENB="ENB", DW="DW", DWB="DWB", BW="BW",
        BWB="BWB")
    c.x("REF", bias_reference(), VDD="VDD", VSS="VSS", IBIAS="IBIAS", VNB="VNB", VPB="VPB", BW="BW",
        BWB="BWB", EN="ENI", ENB="ENB")
    c.x("VR", divider(), VDD="VDD", VSS="VSS", VH="VH", VREF="VREF", VL="VL", EN="ENI")
    c.x("TL", tails(), VDD="VDD", VSS="VSS", VNB="VNB", VPB="VPB", TA="TA", TB="TB", ZP="ZP", ZN="ZN")
    c.x("BGA", gate_buffer("pd3_bufa", True), VDD="VDD", VSS="VSS", VNB="VNB", VPB="VPB", IN="VH", OUT="VGA",
        EN="ENI", ENB="ENB")
    c.x("BGB", gate_buffer("pd3_bufb", False), VDD="VDD", VSS="VSS", VNB="VNB", VPB="VPB", IN="VL", OUT="VGB",
        EN="ENI", ENB="ENB")
    c.x("CM", common_mode_amplifier(), VDD="VDD", VSS="VSS", VNB="VNB", VPB="VPB", VREF="VREF",
        CMS="CMD" if split else "CMS", VCP="VCP", VCN="VCN", EN="ENI", ENB="ENB")

    signal = half()
    for tag in ("P", "N"):
        c.x("H" + tag, signal, VDD="VDD", VSS="VSS", IN="IN" + tag, OUT="OUT" + tag, VGA="VGA", VGB="VGB", TA="TA", TB="TB", ZP="ZP",
            ZN="ZN", VCP="VCP", VCN="VCN", CMS="CMA" if split else "CMS", DW="DW", DWB="DWB", EN="ENI", ENB="ENB")
        c.r("RT" + tag, "IN" + tag, "VSS", 10.0, rppd_length(DESIGN["termination_ohms"], 10.0))
    return c


def cm_open():
    return predriver(split=True)
