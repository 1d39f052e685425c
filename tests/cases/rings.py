"""Guard ring test layouts."""

import math

import klayout.db as db

from pegab import guard, kit

DEVICE = db.DBox(0.0, 0.0, 4.0, 2.0)
GATE_LENGTH = 0.5
SIDES = ("left", "bottom", "right", "top")


def new_layout(name="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def draw(cell, name, shape):
    cell.shapes(cell.layout().layer(*kit.layer(name))).insert(shape)


def remove(cell, name, box):
    """Cut box out of one layer of cell."""
    index = cell.layout().layer(*kit.layer(name))
    remaining = db.Region(cell.shapes(index)) - region(cell, box)
    cell.shapes(index).clear()
    cell.shapes(index).insert(remaining)


def region(cell, *boxes):
    dbu = cell.layout().dbu
    result = db.Region()
    for box in boxes:
        result.insert(box.to_itype(dbu))
    return result


def contact(cell, x, y):
    half = kit.rule("Cnt.a") / 2
    box = db.DBox(x - half, y - half, x + half, y + half)
    draw(cell, "Cont", box)
    return box


def mos(cell, polarity, box=DEVICE, well=False):
    """An Activ box crossed by one GatPoly stripe, with a contact column each side."""
    draw(cell, "Activ", box)
    extension = kit.rule("Gat.c")
    middle = kit.snap(box.center().x - GATE_LENGTH / 2, up=False)
    draw(cell, "GatPoly", db.DBox(middle, box.bottom - extension, middle + GATE_LENGTH, box.top + extension))
    draw(cell, "ThickGateOx", box.enlarged(kit.rule("TGO.c"), kit.rule("TGO.c")))

    # contact source and drain
    pitch = kit.rule("Cnt.a") + kit.rule("Cnt.b")
    margin = kit.rule("Cnt.c") + kit.rule("Cnt.a") / 2
    count = int(math.floor((box.height() - 2 * margin) / pitch + 1e-9)) + 1
    for x in (box.left + margin, box.right - margin):
        for index in range(count):
            contact(cell, x, box.bottom + margin + index * pitch)
        cover = kit.rule("Cnt.a") / 2 + kit.rule("M1.c1")
        draw(cell, "Metal1", db.DBox(x - cover, box.bottom + margin - cover,
                                     x + cover, box.bottom + margin + (count - 1) * pitch + cover))

    # add implant and well of a PMOS
    if polarity == "pmos":
        draw(cell, "pSD", box.enlarged(kit.rule("pSD.c"), kit.rule("pSD.c")))
        if well:
            draw(cell, "NWell", box.enlarged(kit.rule("NW.c"), kit.rule("NW.c")))


def track(rectangle, pitch):
    """Contact centres around a rectangle, a corner each and pitch apart along every edge."""
    # Drop the last step of an edge when it would land closer than the kit's contact pitch to the next corner.
    least = kit.rule("Cnt.a") + kit.rule("Cnt.b")
    corners = [(rectangle.left, rectangle.bottom), (rectangle.right, rectangle.bottom),
               (rectangle.right, rectangle.top), (rectangle.left, rectangle.top)]
    points = []
    for (x0, y0), (x1, y1) in zip(corners, corners[1:] + corners[:1]):
        length = abs(x1 - x0) + abs(y1 - y0)
        dx, dy = (x1 - x0) / length, (y1 - y0) / length
        steps = [round(index * pitch, 6) for index in range(int(math.floor(length / pitch - 1e-9)) + 1)]
        if len(steps) > 1 and length - steps[-1] < least - 1e-9:
            steps.pop()
        points += [(round(x0 + dx * step, 6), round(y0 + dy * step, 6)) for step in steps]
    return points


def slit(side, inner, outer, size):
    """A cut of size across one side of the ring, at the middle of that side."""
    if side in ("bottom", "top"):
        x = kit.snap(inner.center().x, up=False)
        y0, y1 = (outer.bottom, inner.bottom) if side == "bottom" else (inner.top, outer.top)
        return db.DBox(x, y0 - size, x + size, y1 + size)
    y = kit.snap(inner.center().y, up=False)
    x0, x1 = (outer.left, inner.left) if side == "left" else (inner.right, outer.right)
    return db.DBox(x0 - size, y, x1 + size, y + size)


def ring(cell, kind, inner, width=None, gap=None, gap_size=None, pitch=None, tracks=None,
         bare=0, contacts=True, metal="ring", well="solid", well_margin=None):
    """A ptap or ntap ring drawn from boxes, whose inner edge is the box inner (um)."""
    width = width if width is not None else guard.min_width(kind)
    outer = inner.enlarged(width, width)
    activ = region(cell, outer) - region(cell, inner)

    # cut the gap
    cut = None
    if gap is not None:
        cut = slit(gap, inner, outer, gap_size if gap_size is not None else kit.grid())
        activ -= region(cell, cut)
    draw(cell, "Activ", activ)

    # place contacts on tracks along the ring
    size, space, enclosure = kit.rule("Cnt.a"), kit.rule("Cnt.b"), kit.rule("Cnt.c")
    if tracks is None:
        tracks = int(math.floor((width - 2 * enclosure - size) / (size + space) + 1e-9)) + 1
    centre = inner.enlarged(kit.snap(width / 2, up=False), kit.snap(width / 2, up=False))
    placed = []
    if contacts:
        for index in range(tracks):
            offset = round((index - (tracks - 1) / 2) * (size + space), 6)
            for x, y in track(centre.enlarged(offset, offset), pitch or size + space):
                half = size / 2 + enclosure
                if cut is None or not db.DBox(x - half, y - half, x + half, y + half).overlaps(cut):
                    placed.append(contact(cell, x, y))

    # draw Metal1, leaving bare contacts open
    clearance = kit.rule("M1.c1")
    if metal == "ring":
        cover = region(cell, outer) - region(cell, inner)
    else:
        cover = region(cell, *[box.enlarged(clearance, clearance) for box in placed])
    for box in sorted(placed, key=lambda box: (-box.bottom, box.left))[:bare]:
        cover -= region(cell, box.enlarged(clearance, clearance))
    draw(cell, "Metal1", cover)

    # add the implant or the well
    if kind == "ptap":
        enlargement = kit.rule("pSD.d1")
        draw(cell, "pSD", region(cell, outer.enlarged(enlargement, enlargement))
             - region(cell, inner.enlarged(-enlargement, -enlargement)))
    elif well is not None:
        margin = well_margin if well_margin is not None else kit.rule("NW.e")
        body = region(cell, outer.enlarged(margin, margin))
        if well == "ring":
            body -= region(cell, inner.enlarged(-margin, -margin))
        draw(cell, "NWell", body)
        draw(cell, "nBuLay", body)
    return outer


def guarded(cell, polarity, distance=1.0, kind=None, origin=(0.0, 0.0), device_well=False, **options):
    """A MOS with a tap ring around it; distance is one value or (left, bottom, right, top) in um."""
    kind = kind or ("ptap" if polarity == "nmos" else "ntap")
    box = DEVICE.moved(*origin)
    mos(cell, polarity, box, well=device_well)
    left, bottom, right, top = distance if isinstance(distance, tuple) else (distance,) * 4
    inner = db.DBox(box.left - left, box.bottom - bottom, box.right + right, box.top + top)
    return ring(cell, kind, inner, **options)


def write(layout, path):
    layout.write(str(path))
    return path


def case(path, polarity, **options):
    """A GDS file of one guarded MOS."""
    layout, cell = new_layout()
    guarded(cell, polarity, **options)
    return write(layout, path)
