"""A two-level test hierarchy and faulty descriptions."""

from pegab.schematic import Cell


def stage(width=3.5):
    cell = Cell("sch_stage", ["A", "Y", "VDD", "VSS"], {"A": "input", "Y": "output"})
    cell.p("MP", "Y", "A", "VDD", w=width, ng=2)
    cell.n("MN", "Y", "A", "VSS", w=2.0)
    cell.r("RF", "Y", "filt", w=0.5, l=4.0)
    cell.c("CF", "filt", "VSS", w=7.0, l=7.0)
    return cell


def chain():
    # ports out of alphabetical and direction order, which xschem must keep
    cell = Cell("sch_chain", ["OUT", "VSS", "IN", "VDD"], {"IN": "input", "OUT": "output"})
    inverter = stage()
    cell.x("I1", inverter, A="IN", Y="mid", VDD="VDD", VSS="VSS")
    cell.x("I2", inverter, A="mid", Y="OUT", VDD="VDD", VSS="VSS")
    cell.n("MLOAD", "OUT", "VDD", "VSS", w=1.25, l=1.0, ng=4)
    return cell


def faulty():
    """A top cell that only needs one bad line added."""
    return Cell("sch_bad", ["IN", "OUT", "VDD", "VSS"], {"IN": "input", "OUT": "output"})


def unknown_pin():
    cell = faulty()
    cell.x("I1", stage(), A="IN", Y="OUT", VDD="VDD", VSS="VSS", Z="IN")
    return cell


def open_port():
    cell = faulty()
    cell.x("I1", stage(), A="IN", Y="OUT", VDD="VDD")
    return cell


def repeated_name():
    cell = faulty()
    cell.n("M1", "OUT", "IN", "VSS", w=2.0)
    cell.p("m1", "OUT", "IN", "VDD", w=2.0)
    return cell


def spaced_device():
    cell = faulty()
    cell.n("M 1", "OUT", "IN", "VSS", w=2.0)
    return cell


def spaced_net():
    cell = faulty()
    cell.n("M1", "OUT", "in put", "VSS", w=2.0)
    return cell


def bus_net():
    cell = faulty()
    cell.n("M1", "D[0]", "IN", "VSS", w=2.0)
    return cell


def comma_net():
    cell = faulty()
    cell.r("R1", "OUT", "a,b", w=0.5, l=2.0)
    return cell


def twin_cells():
    cell = faulty()
    cell.x("I1", stage(), A="IN", Y="mid", VDD="VDD", VSS="VSS")
    cell.x("I2", stage(width=5.0), A="mid", Y="OUT", VDD="VDD", VSS="VSS")
    return cell


def zero_width():
    cell = faulty()
    cell.n("M1", "OUT", "IN", "VSS", w=0)
    return cell


def negative_length():
    cell = faulty()
    cell.p("M1", "OUT", "IN", "VDD", w=2.0, l=-0.4)
    return cell


def no_fingers():
    cell = faulty()
    cell.n("M1", "OUT", "IN", "VSS", w=2.0, ng=0)
    return cell


def half_finger():
    cell = faulty()
    cell.n("M1", "OUT", "IN", "VSS", w=2.0, ng=1.5)
    return cell


def zero_resistor():
    cell = faulty()
    cell.r("R1", "OUT", "IN", w=0.0, l=2.0)
    return cell


def negative_capacitor():
    cell = faulty()
    cell.c("C1", "OUT", "VSS", w=7.0, l=-7.0)
    return cell


def multiplied_instance():
    cell = faulty()
    cell.x("I1", stage(), A="IN", Y="OUT", VDD="VDD", VSS="VSS", m=2)
    return cell


def multiplied_device():
    cell = faulty()
    cell.n("M1", "OUT", "IN", "VSS", w=2.0).params["m"] = 2
    return cell


# faulty description -> name of the device that the refusal must give
REFUSALS = {
    unknown_pin: "I1", open_port: "I1", repeated_name: "m1", spaced_device: "'M 1'",
    spaced_net: "M1", bus_net: "M1", comma_net: "R1", twin_cells: "I2", zero_width: "M1",
    negative_length: "M1", no_fingers: "M1", half_finger: "M1", zero_resistor: "R1",
    negative_capacitor: "C1", multiplied_instance: "I1", multiplied_device: "M1",
}
