"""Guard rings of ptap1 and ntap1 PCells."""

from dataclasses import dataclass

import klayout.db as db

from . import device, kit, route

def min_width(kind):
    """Smallest ring width: the kit's tap minimum, and for ntap1 also the nBuLay width it draws (NBL.a)."""
    width = kit.rule(f"{kind}1_minLW")
    if kind == "ntap":
        width = max(width, kit.rule("NBL.a"))
    return width


@dataclass
class Ring:
    kind: str
    outer: db.DBox
    inner: db.DBox
    width: float
    area_um2: float
    perimeter_um: float


def ring(cell, kind, inner, width=None):
    """A closed ring of four tap PCells whose inner edge is the box inner (um)."""
    layout = cell.layout()
    width = kit.snap(width if width is not None else min_width(kind))
    if width < min_width(kind) - 1e-9:
        raise kit.KitError(f"{kind} ring width {width} is under the kit's {min_width(kind)}")
    inner = db.DBox(kit.snap(inner.left, up=False), kit.snap(inner.bottom, up=False),
                    kit.snap(inner.right), kit.snap(inner.top))
    outer = inner.enlarged(width, width)
    height = outer.height()
    span = outer.width() - 2 * width

    # place the two sides full height, then top and bottom between them
    side = device.tap(layout, kind, width, height)
    cell.insert(db.DCellInstArray(side.cell_index(), db.DTrans(outer.left, outer.bottom)))
    cell.insert(db.DCellInstArray(side.cell_index(), db.DTrans(inner.right, outer.bottom)))
    across = device.tap(layout, kind, width, span)
    for y in (outer.bottom, inner.top):
        turn = db.DTrans(db.DTrans.R90, db.DVector(inner.right, y))
        cell.insert(db.DCellInstArray(across.cell_index(), turn))

    # join the segments' Metal1 over the whole ring
    for box in ring_boxes(outer, inner):
        route.rect(cell, "Metal1", box.left, box.bottom, box.right, box.top)

    if kind == "ntap":
        margin = well_margin(across)
        well = outer.enlarged(margin, margin)
        route.rect(cell, "NWell", well.left, well.bottom, well.right, well.top)

    activ = db.Region()
    for box in ring_boxes(outer, inner):
        activ.insert(box.to_itype(layout.dbu))
    activ.merge()
    dbu = layout.dbu
    return Ring(kind, outer, inner, width, activ.area() * dbu * dbu, activ.perimeter() * dbu)


def ring_boxes(outer, inner):
    return [
        db.DBox(outer.left, outer.bottom, inner.left, outer.top),
        db.DBox(inner.right, outer.bottom, outer.right, outer.top),
        db.DBox(inner.left, outer.bottom, inner.right, inner.bottom),
        db.DBox(inner.left, inner.top, inner.right, outer.top),
    ]


def well_margin(tap_cell):
    """How far the ntap1 PCell draws NWell past its Activ."""
    activ = db.DBox()
    for box in device.shapes_on(tap_cell, "Activ"):
        activ += box
    well = db.DBox()
    for box in device.shapes_on(tap_cell, "NWell"):
        well += box
    return max(activ.left - well.left, well.top - activ.top)
