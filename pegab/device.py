"""Placement of the kit's SG13_dev PCells."""

from dataclasses import dataclass, field

import klayout.db as db

from . import kit

LIBRARY = "SG13_dev"


@dataclass(frozen=True)
class Family:
    name: str
    nmos: tuple
    pmos: tuple

    def pcell(self, polarity):
        return getattr(self, polarity)[0]

    def model(self, polarity):
        return getattr(self, polarity)[1]


FAMILIES = {
    "hv": Family("hv", ("nmosHV", "sg13_hv_nmos"), ("pmosHV", "sg13_hv_pmos")),
    "lv": Family("lv", ("nmos", "sg13_lv_nmos"), ("pmos", "sg13_lv_pmos")),
}


def family(name):
    try:
        return FAMILIES[name]
    except KeyError:
        raise kit.KitError(f"unknown device family {name!r}; known: {', '.join(FAMILIES)}") from None


def new_layout():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def pcell(layout, name, params):
    cell = layout.create_cell(name, LIBRARY, {key: str(value) for key, value in params.items()})
    if cell is None:
        raise kit.KitError(
            f"PCell {LIBRARY}.{name} is not available; run under 'klayout -zz -r' with "
            "KLAYOUT_PATH set to the kit's klayout folder")
    return cell


def shapes_on(cell, layer_name):
    layout = cell.layout()
    index = layout.find_layer(*kit.layer(layer_name))
    if index is None:
        return []
    boxes = []
    for shape in cell.shapes(index).each():
        if shape.is_box() or shape.is_polygon():
            boxes.append(shape.dbbox())
    return boxes


@dataclass
class Row:
    """A placed multi-finger MOS PCell and its finger geometry, in um."""
    cell: object
    polarity: str
    finger_width: float
    length: float
    fingers: int
    stripes: list = field(default_factory=list)   # Metal1 over each diffusion stripe, left to right
    gates: list = field(default_factory=list)     # GatPoly of each finger, left to right
    activ: object = None
    bbox: object = None


def mos_row(layout, family_name, polarity, finger_width, length, fingers):
    """One PCell with fingers gates; the caller wires its stripes and gates."""
    fam = family(family_name)
    total = round(finger_width * fingers, 6)
    cell = pcell(layout, fam.pcell(polarity), {
        "w": um(total), "l": um(length), "ng": fingers, "model": fam.model(polarity)})
    metal = sorted(shapes_on(cell, "Metal1"), key=lambda box: (box.left, -box.height()))
    stripes = []
    for box in metal:
        if not stripes or abs(box.left - stripes[-1].left) > 1e-6:
            stripes.append(box)
    gates = sorted(shapes_on(cell, "GatPoly"), key=lambda box: box.left)
    activ = db.DBox()
    for box in shapes_on(cell, "Activ"):
        activ += box
    if len(stripes) != fingers + 1 or len(gates) != fingers:
        raise kit.KitError(
            f"{fam.pcell(polarity)} with {fingers} fingers drew {len(stripes)} stripes "
            f"and {len(gates)} gates")
    return Row(cell, polarity, finger_width, length, fingers, stripes, gates, activ, cell.dbbox())


def tap(layout, kind, width, length):
    """A ptap1 or ntap1 PCell, width across the contacts' column and length along it."""
    if kind not in ("ptap", "ntap"):
        raise kit.KitError(f"unknown tap kind {kind!r}")
    return pcell(layout, kind + "1", {"w": um(width), "l": um(length)})
