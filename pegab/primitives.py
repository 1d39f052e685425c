"""Layout primitives."""

from dataclasses import dataclass, field

import klayout.db as db

from . import device, guard, kit, pattern, route

# vertical plan of a row, in um from the Activ edge it faces
GATE_CONTACT_GAP = 0.25     # contact on poly to Activ
BUS_WIDTH = 0.40
BUS_SPACE = 0.30
RING_GAP = 0.50             # core outline to the ring's inner edge
PIN_LENGTH = 1.0


@dataclass
class Primitive:
    cell: object
    pins: dict                       # terminal -> net
    pin_boxes: dict = field(default_factory=dict)
    ring: guard.Ring = None
    sequence: list = field(default_factory=list)
    devices: dict = field(default_factory=dict)   # label -> (fingers, total width um)


def current_mirror(layout, name, polarity, finger_width, length, ratio, unit_fingers,
                   family="hv", dummies=1):
    """A 1:ratio mirror in one row, reference in the centre, inside its guard ring.

    Pins: REF (reference drain and every gate), OUT, S (sources and dummies), B (ring).
    """
    if polarity not in ("nmos", "pmos"):
        raise kit.KitError(f"unknown polarity {polarity!r}")
    sequence = pattern.mirror_row(ratio, unit_fingers, dummies=dummies)
    nets, _ = pattern.stripe_nets(sequence, "S", {"R": "REF", "O": "OUT"})
    top = layout.create_cell(name)
    row = device.mos_row(layout, family, polarity, finger_width, length, len(sequence))
    top.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans()))

    strap = gate_strap(top, row, [index for index, label in enumerate(sequence)
                                  if label != pattern.DUMMY])
    tie_dummies(top, row, [index for index, label in enumerate(sequence)
                           if label == pattern.DUMMY])

    # join the reference drains to the gate strap (diode)
    for index, net in enumerate(nets):
        if net == "REF":
            stripe = row.stripes[index]
            route.rect(top, "Metal1", stripe.left, stripe.top, stripe.right, strap.bottom)

    # buses below the row, source first
    buses = {}
    below = row_bottom_clearance()
    for order, net in enumerate(("S", "OUT")):
        top_edge = -below - order * (BUS_WIDTH + BUS_SPACE)
        buses[net] = (top_edge - BUS_WIDTH, top_edge)
    gate_bus = (strap.bottom, strap.top)

    core = row.bbox.dup()
    core += db.DBox(row.activ.left, buses["OUT"][0], row.activ.right, gate_bus[1])
    ring = guard_ring(top, polarity, core)

    # Metal2 buses run out across the ring so every pin sits outside it
    left, right = ring.outer.left, ring.outer.right
    boxes = {
        "REF": db.DBox(left, gate_bus[0], right, gate_bus[1]),
        "S": db.DBox(left, buses["S"][0], right, buses["S"][1]),
        "OUT": db.DBox(left, buses["OUT"][0], right, buses["OUT"][1]),
    }
    for box in boxes.values():
        route.rect(top, "Metal2", box.left, box.bottom, box.right, box.top)

    # vias from the strap to the REF bus, one over every reference drain
    centre_y = (gate_bus[0] + gate_bus[1]) / 2
    for index, net in enumerate(nets):
        if net == "REF":
            route.via1(top, row.stripes[index].center().x, centre_y)

    # stripes down to their bus
    for index, net in enumerate(nets):
        if net in buses:
            stripe = row.stripes[index]
            bottom, upper = buses[net]
            route.rect(top, "Metal1", stripe.left, bottom + BUS_WIDTH / 2 - route.via1_pad_size() / 2,
                       stripe.right, stripe.bottom)
            route.via1(top, stripe.center().x, (bottom + upper) / 2)

    bulk = ring_strap(top, ring)
    pins = {}
    for net, box in list(boxes.items()) + [("B", bulk)]:
        pad = db.DBox(box.right - PIN_LENGTH, box.bottom, box.right, box.top) if net != "B" else box
        route.pin(top, net, pad)
        pins[net] = pad

    out_fingers = sequence.count("O")
    ref_fingers = sequence.count("R")
    return Primitive(
        top, {"REF": "REF", "OUT": "OUT", "S": "S", "B": "B"}, pins, ring, sequence,
        {"REF": (ref_fingers, ref_fingers * finger_width),
         "OUT": (out_fingers, out_fingers * finger_width),
         "DUMMY": (sequence.count(pattern.DUMMY), sequence.count(pattern.DUMMY) * finger_width)})


def row_bottom_clearance():
    """Distance from the Activ's lower edge to the first bus: the dummies' poly pads come first."""
    return kit.snap(GATE_CONTACT_GAP + kit.rule("Cnt.a") + kit.rule("Cnt.d") + kit.rule("M1.b"))


def gate_strap(cell, row, fingers):
    """Poly bar over the given gates above the Activ, one contact a gate, Metal1 over them."""
    contact = kit.rule("Cnt.a")
    enclosure = kit.rule("Cnt.d")
    activ_top = row.activ.top
    cont_bottom = activ_top + GATE_CONTACT_GAP
    bar = db.DBox(row.gates[fingers[0]].left, cont_bottom - enclosure,
                  row.gates[fingers[-1]].right, cont_bottom + contact + enclosure)
    if any(index not in fingers for index in range(fingers[0], fingers[-1] + 1)):
        raise kit.KitError("the gate strap must cover a contiguous run of fingers")
    route.rect(cell, "GatPoly", bar.left, bar.bottom, bar.right, bar.top)
    for index in fingers:
        gate = row.gates[index]
        left = kit.snap(gate.center().x - contact / 2, up=False)
        route.rect(cell, "Cont", left, cont_bottom, left + contact, cont_bottom + contact)
    # the strap keeps the Metal1 space to the stripes below it
    strap = db.DBox(bar.left, activ_top + kit.rule("M1.b"), bar.right,
                    max(bar.top, activ_top + kit.rule("M1.b") + route.via1_pad_size()))
    route.rect(cell, "Metal1", strap.left, strap.bottom, strap.right, strap.top)
    return strap


def tie_dummies(cell, row, fingers):
    """Dummy gates down to a contacted poly pad, joined to both of their source stripes."""
    contact = kit.rule("Cnt.a")
    enclosure = kit.rule("Cnt.d")
    cont_top = row.activ.bottom - GATE_CONTACT_GAP
    for index in fingers:
        gate = row.gates[index]
        route.rect(cell, "GatPoly", gate.left, cont_top - contact - enclosure, gate.right, gate.bottom)
        left = kit.snap(gate.center().x - contact / 2, up=False)
        route.rect(cell, "Cont", left, cont_top - contact, left + contact, cont_top)
        first, second = row.stripes[index], row.stripes[index + 1]
        route.rect(cell, "Metal1", first.left, cont_top - contact - kit.rule("M1.c1"),
                   second.right, row.activ.bottom)


def guard_ring(cell, polarity, core):
    kind = "ptap" if polarity == "nmos" else "ntap"
    gap = RING_GAP
    inner = core.enlarged(gap, gap)
    return guard.ring(cell, kind, inner)


def ring_strap(cell, ring):
    """Metal2 over the ring's lower side with vias to its Metal1; the B pin."""
    size = route.via1_pad_size()
    side = db.DBox(ring.inner.left, ring.outer.bottom, ring.inner.right, ring.inner.bottom)
    y = side.center().y
    step = kit.snap(max(2 * size, 1.0))
    count = int((side.width() - size) // step) + 1
    start = side.center().x - (count - 1) * step / 2
    for index in range(count):
        route.via1(cell, start + index * step, y)
    return db.DBox(side.left, y - size / 2, side.right, y + size / 2)
