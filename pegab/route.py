"""Metal, via and contact drawing."""

import klayout.db as db

from . import kit


def layer_index(layout, name):
    return layout.layer(*kit.layer(name))


def rect(cell, name, left, bottom, right, top):
    box = db.DBox(left, bottom, right, top)
    cell.shapes(layer_index(cell.layout(), name)).insert(box)
    return box


def via1(cell, x, y):
    """One Via1 centred at (x, y) with Metal1 and Metal2 pads that meet the endcap rules."""
    size = kit.rule("V1.a")
    # Metal2's endcap enclosure of Via1 is not in the deck's table; Vn.c1 carries the same value.
    enclosure = max(kit.rule("V1.c1"), kit.rule("Vn.c1"))
    half = size / 2
    left, bottom = kit.snap(x - half, up=False), kit.snap(y - half, up=False)
    rect(cell, "Via1", left, bottom, left + size, bottom + size)
    pad = (left - enclosure, bottom - enclosure, left + size + enclosure, bottom + size + enclosure)
    rect(cell, "Metal1", *pad)
    rect(cell, "Metal2", *pad)
    return db.DBox(*pad)


def via1_pad_size():
    return kit.rule("V1.a") + 2 * max(kit.rule("V1.c1"), kit.rule("Vn.c1"))


def pin(cell, text, box, metal="Metal2"):
    """A pin box and its label on metal, in the top cell."""
    rect(cell, metal, box.left, box.bottom, box.right, box.top)
    rect(cell, f"{metal}.pin", box.left, box.bottom, box.right, box.top)
    layout = cell.layout()
    label = db.DText(text, db.DTrans(box.center().x, box.center().y))
    cell.shapes(layer_index(layout, f"{metal}.text")).insert(label)
    cell.shapes(layer_index(layout, f"{metal}.pin")).insert(label)
    return box
