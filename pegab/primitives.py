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
    polarity: str = None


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
    below = bus_clearance()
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
         "DUMMY": (sequence.count(pattern.DUMMY), sequence.count(pattern.DUMMY) * finger_width)},
        polarity)


def bus_clearance():
    """Activ edge to the nearest bus on either side: gate heads and dummy pads need the same."""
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
    """Dummy gates tied below the row to both of their source stripes."""
    for index in fingers:
        tie_dummy(cell, row.gates[index], row.stripes[index], row.stripes[index + 1],
                  row.activ.bottom, -1)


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


@dataclass
class RowPlan:
    """One row of an array: finger labels left to right, and whether its gates face down."""
    sequence: list
    flipped: bool = False


def matched_array(layout, name, polarity, finger_width, length, rows, source, drains, gates,
                  family="hv"):
    """Rows of fingers stacked with shared bus channels, inside a guard ring.

    rows is a list of RowPlan, top row first. drains and gates map each device label to its
    net; dummies tie gate, source and drain to source. Each row sends its gates to the
    channel on its gate side and its stripes to the channel on the other side. Buses run on
    Metal2 across the ring; a net with buses in several channels is joined on Metal3 left
    of the ring. Every net has one pin at the right end of its first bus.
    """
    if polarity not in ("nmos", "pmos"):
        raise kit.KitError(f"unknown polarity {polarity!r}")
    top = layout.create_cell(name)
    plans = []
    for plan in rows:
        nets, _ = pattern.stripe_nets(plan.sequence, source, drains)
        gate_nets = [None if label == pattern.DUMMY else gates[label] for label in plan.sequence]
        stripe_side = sorted(set(nets), key=lambda net: (net != source, net))
        gate_side = sorted({net for net in gate_nets if net})
        plans.append((plan, nets, gate_nets, stripe_side, gate_side))

    # nets of each channel: channel k lies above row k, the last one below the last row
    channels = [[] for _ in range(len(plans) + 1)]
    for index, (plan, _, _, stripe_side, gate_side) in enumerate(plans):
        upper, lower = (stripe_side, gate_side) if plan.flipped else (gate_side, stripe_side)
        for net in upper:
            if net not in channels[index]:
                channels[index].append(net)
        for net in lower:
            if net not in channels[index + 1]:
                channels[index + 1].append(net)

    # vertical plan from the top down
    clearance = bus_clearance()
    pitch = BUS_WIDTH + BUS_SPACE
    bus_y = {}
    activ_y = []
    cursor = 0.0
    for index in range(len(channels)):
        nets = channels[index]
        if nets:
            if index > 0:
                cursor -= clearance
            for net in nets:
                bus_y[(index, net)] = cursor - BUS_WIDTH / 2
                cursor -= pitch
            cursor += BUS_SPACE
        if index < len(plans):
            cursor = kit.snap(cursor - clearance, up=False) if nets else cursor
            activ_y.append(cursor - finger_width)
            cursor -= finger_width

    # place the rows and draw their gate heads, dummy ties and stripe taps
    core = db.DBox()
    placed = []
    row_cells = {}
    for index, (plan, nets, gate_nets, _, _) in enumerate(plans):
        count = len(plan.sequence)
        if count not in row_cells:
            row_cells[count] = device.mos_row(layout, family, polarity, finger_width, length, count)
        row = row_cells[count]
        bottom = activ_y[index]
        # every other row moves by half a finger pitch, so that Metal1 taps of two rows
        # facing one channel never share an x
        shift = kit.snap((row.gates[1].left - row.gates[0].left) / 2) if index % 2 else 0.0
        if plan.flipped:
            trans = db.DTrans(db.DTrans.M0, db.DVector(shift, bottom + finger_width))
        else:
            trans = db.DTrans(db.DVector(shift, bottom))
        top.insert(db.DCellInstArray(row.cell.cell_index(), trans))
        core += trans * row.bbox
        stripes = [trans * box for box in row.stripes]
        fingers = [trans * box for box in row.gates]
        activ = trans * row.activ
        gate_edge, gate_dir = (activ.bottom, -1) if plan.flipped else (activ.top, 1)
        stripe_edge, stripe_dir = (activ.top, 1) if plan.flipped else (activ.bottom, -1)
        gate_channel = index + 1 if plan.flipped else index
        stripe_channel = index if plan.flipped else index + 1
        for finger, net in enumerate(gate_nets):
            if net is None:
                tie_dummy(top, fingers[finger], stripes[finger], stripes[finger + 1],
                          stripe_edge, stripe_dir)
            else:
                gate_head(top, fingers[finger], gate_edge, gate_dir, bus_y[(gate_channel, net)])
        for stripe, net in zip(stripes, nets):
            stripe_tap(top, stripe, stripe_edge, stripe_dir, bus_y[(stripe_channel, net)])
        placed.append(activ)

    # channels belong to the core too
    for (index, net), y in bus_y.items():
        core += db.DBox(core.left, y - BUS_WIDTH / 2, core.right, y + BUS_WIDTH / 2)
    route.rect(top, "ThickGateOx", core.left, core.bottom, core.right, core.top)
    ring = guard_ring(top, polarity, core)

    # buses, joins left of the ring, pins right of it
    by_net = {}
    for (index, net), y in sorted(bus_y.items()):
        by_net.setdefault(net, []).append(y)
    joined = [net for net in by_net if len(by_net[net]) > 1]
    join_pitch = route.via_pad_size("Via2") + kit.rule("Mn.b") + 0.1
    left_end = ring.outer.left - (len(joined) * join_pitch if joined else 0)
    pin_boxes = {}
    for net, ys in by_net.items():
        for y in ys:
            route.rect(top, "Metal2", left_end, y - BUS_WIDTH / 2, ring.outer.right, y + BUS_WIDTH / 2)
        if net in joined:
            x = left_end + joined.index(net) * join_pitch + route.via_pad_size("Via2") / 2
            for y in ys:
                route.via(top, "Via2", x, y)
            half = route.via_pad_size("Via2") / 2
            route.rect(top, "Metal3", x - half, min(ys) - half, x + half, max(ys) + half)
        y = ys[0]
        pin_boxes[net] = db.DBox(ring.outer.right - PIN_LENGTH, y - BUS_WIDTH / 2,
                                 ring.outer.right, y + BUS_WIDTH / 2)
    pin_boxes["B"] = ring_strap(top, ring)
    for net, box in pin_boxes.items():
        route.pin(top, net, box)

    # finger counts by device
    counts = {}
    for plan in rows:
        for label in plan.sequence:
            counts[label] = counts.get(label, 0) + 1
    devices = {("DUMMY" if label == pattern.DUMMY else label): (count, count * finger_width)
               for label, count in counts.items()}
    pins = {net: net for net in pin_boxes}
    return Primitive(top, pins, pin_boxes, ring, ["".join(plan.sequence) for plan in rows], devices,
                     polarity)


def poly_contact(cell, gate, edge, direction):
    """A poly head on gate past the Activ edge with one contact; (contact left, near, far)."""
    contact = kit.rule("Cnt.a")
    near = edge + direction * GATE_CONTACT_GAP
    far = near + direction * contact
    outer = far + direction * kit.rule("Cnt.d")
    route.rect(cell, "GatPoly", gate.left, min(edge, outer), gate.right, max(edge, outer))
    left = kit.snap(gate.center().x - contact / 2, up=False)
    route.rect(cell, "Cont", left, min(near, far), left + contact, max(near, far))
    return left, near, far


def gate_head(cell, gate, edge, direction, bus_centre):
    """A contacted poly head, and Metal1 from it to a Via1 on the bus."""
    left, near, _ = poly_contact(cell, gate, edge, direction)
    contact = kit.rule("Cnt.a")
    start = near - direction * kit.rule("M1.c1")
    route.rect(cell, "Metal1", left, min(start, bus_centre), left + contact, max(start, bus_centre))
    route.via1(cell, left + contact / 2, bus_centre)


def tie_dummy(cell, gate, first, second, edge, direction):
    """A dummy gate's contacted poly head, joined in Metal1 to both of its stripes."""
    _, _, far = poly_contact(cell, gate, edge, direction)
    end = far + direction * kit.rule("M1.c1")
    route.rect(cell, "Metal1", first.left, min(edge, end), second.right, max(edge, end))


def stripe_tap(cell, stripe, edge, direction, bus_centre):
    """Metal1 from a diffusion stripe to a Via1 on its bus."""
    half = route.via1_pad_size() / 2
    reach = bus_centre + direction * half
    route.rect(cell, "Metal1", stripe.left, min(edge, reach), stripe.right, max(edge, reach))
    route.via1(cell, stripe.center().x, bus_centre)


def diff_pair(layout, name, finger_width, length, units, unit_fingers=2, family="hv"):
    """An NMOS pair in a ptap ring: one ABBA row for two units a side, else a quad.

    Pins: INP and INN (gates), DP and DN (drains of the INP and INN devices), TAIL, B.
    """
    rows = []
    for index, line in enumerate(pattern.diff_pair_rows(units)):
        fingers = pattern.with_dummies(pattern.units_to_fingers(line, unit_fingers))
        rows.append(RowPlan(fingers, flipped=bool(index % 2)))
    return matched_array(layout, name, "nmos", finger_width, length, rows, "TAIL",
                         {"A": "DP", "B": "DN"}, {"A": "INP", "B": "INN"}, family)


LABELS = "ABCDEFGH"


def device_labels(count):
    if not isinstance(count, int) or not 1 <= count <= len(LABELS):
        raise pattern.PatternError(f"an array holds 1 to {len(LABELS)} devices, got {count!r}")
    return LABELS[:count]


def array_nets(labels):
    drains = {label: f"D{index + 1}" for index, label in enumerate(labels)}
    gates = {label: f"G{index + 1}" for index, label in enumerate(labels)}
    return drains, gates


def interdigitated_array(layout, name, polarity, finger_width, length, devices, units,
                         unit_fingers=2, family="hv"):
    """devices devices of units units each in one ABC.. row with end dummies.

    Pins: G1.., D1.. (gate and drain of each device), S (common source), B.
    """
    labels = device_labels(devices)
    sequence = pattern.interdigitated({label: units * unit_fingers for label in labels})
    drains, gates = array_nets(labels)
    return matched_array(layout, name, polarity, finger_width, length, [RowPlan(sequence)],
                         "S", drains, gates, family)


def common_centroid_array(layout, name, polarity, finger_width, length, devices, rows, columns,
                          unit_fingers=2, family="hv"):
    """A rows x columns grid of units, point-symmetric for every device, with a dummy finger
    at each row end and a row of dummies above and below.

    Pins: G1.., D1.., S, B.
    """
    labels = device_labels(devices)
    grid = pattern.common_centroid_grid(labels, rows, columns)
    lines = [pattern.with_dummies(pattern.units_to_fingers(line, unit_fingers)) for line in grid]
    width = len(lines[0])
    # the dummy rows face the array with their stripes
    plans = [RowPlan([pattern.DUMMY] * width, flipped=False)]
    plans += [RowPlan(line, flipped=bool(index % 2)) for index, line in enumerate(lines)]
    plans.append(RowPlan([pattern.DUMMY] * width, flipped=True))
    drains, gates = array_nets(labels)
    return matched_array(layout, name, polarity, finger_width, length, plans, "S", drains, gates,
                         family)


def ring_cell(layout, name, kind, width_um, height_um):
    """A guard ring alone around an empty width x height hole, with its B pin."""
    top = layout.create_cell(name)
    ring = guard.ring(top, kind, db.DBox(0, 0, width_um, height_um))
    box = ring_strap(top, ring)
    route.pin(top, "B", box)
    return Primitive(top, {"B": "B"}, {"B": box}, ring, [], {})
