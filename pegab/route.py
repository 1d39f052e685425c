"""Metal, via and contact drawing."""

import klayout.db as db

from . import kit


def layer_index(layout, name):
    return layout.layer(*kit.layer(name))


def rect(cell, name, left, bottom, right, top):
    box = db.DBox(left, bottom, right, top)
    cell.shapes(layer_index(cell.layout(), name)).insert(box)
    return box


VIAS = {"Via1": ("Metal1", "Metal2", "V1"), "Via2": ("Metal2", "Metal3", "Vn")}


def via(cell, cut, x, y):
    """One via centred at (x, y) with pads on both metals that meet the endcap rules."""
    lower, upper, rules = VIAS[cut]
    size = kit.rule(f"{rules}.a")
    half = size / 2
    left, bottom = kit.snap(x - half, up=False), kit.snap(y - half, up=False)
    rect(cell, cut, left, bottom, left + size, bottom + size)
    enclosure = via_enclosure(cut)
    pad = (left - enclosure, bottom - enclosure, left + size + enclosure, bottom + size + enclosure)
    rect(cell, lower, *pad)
    rect(cell, upper, *pad)
    return db.DBox(*pad)


def via_enclosure(cut):
    # the deck's table has no endcap rule for Metal2 over Via1; Vn.c1 carries the same value
    return max(kit.rule(f"{VIAS[cut][2]}.c1"), kit.rule("Vn.c1"))


def via1(cell, x, y):
    return via(cell, "Via1", x, y)


def via_pad_size(cut="Via1"):
    return kit.rule(f"{VIAS[cut][2]}.a") + 2 * via_enclosure(cut)


def via1_pad_size():
    return via_pad_size("Via1")


def pin(cell, text, box, metal="Metal2"):
    """A pin box and its label on metal, in the top cell."""
    rect(cell, metal, box.left, box.bottom, box.right, box.top)
    rect(cell, f"{metal}.pin", box.left, box.bottom, box.right, box.top)
    layout = cell.layout()
    label = db.DText(text, db.DTrans(box.center().x, box.center().y))
    cell.shapes(layer_index(layout, f"{metal}.text")).insert(label)
    cell.shapes(layer_index(layout, f"{metal}.pin")).insert(label)
    return box
