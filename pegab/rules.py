"""Guard ring rule."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import guard, kit, sizes

# Ring widths are looked up in the kit when a layout is checked, so importing needs no PDK.
RULES = {
    "width": guard.min_width,
    "pitch": 1.0,
    "distance": 5.0,
}

GDS_HEADER = b"\x00\x06\x00\x02"
SIDES = ("left", "bottom", "right", "top")


class LayoutError(RuntimeError):
    pass


@dataclass
class Violation:
    path: str
    cell: str
    rule: str
    x: float
    y: float
    text: str

    def __str__(self):
        return f"{self.path}: {self.cell} rule {self.rule} at ({self.x:.3f}, {self.y:.3f}) um: {self.text}"


@dataclass
class Report:
    path: str
    cell: str = "-"
    nmos: int = 0
    pmos: int = 0
    violations: list = field(default_factory=list)


def read(path):
    """A GDSII file's layout and its single top cell."""
    if not path.is_file():
        raise LayoutError("no such file")
    with path.open("rb") as stream:
        header = stream.read(len(GDS_HEADER))

    # Check the GDSII header first, because KLayout would also accept an OASIS, DXF or CIF file.
    if header != GDS_HEADER:
        raise LayoutError("not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        raise LayoutError(f"unreadable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutError(f"expected exactly one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


class Geometry:
    """Flattened layers of one top cell, in database units."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.dbu = self.layout.dbu
        self.cell = cell

        # flatten the drawing layers
        activ = self.flat("Activ").merged()
        self.channels = self.flat("GatPoly") & activ
        self.nwell = self.flat("NWell").merged()
        self.implant = self.flat("pSD").merged()
        self.contacts = self.flat("Cont").merged()
        self.metal = self.flat("Metal1").merged()

        # split devices from taps
        self.devices = activ.interacting(self.channels)
        taps = activ.not_interacting(self.channels)

        # Merge taps with minimum coherence, so two pieces that only touch at a corner do not close a ring.
        self.taps = {
            "ptap": ((taps & self.implant) - self.nwell).merged(True, 0),
            "ntap": ((taps - self.implant) & self.nwell).merged(True, 0),
        }

    def flat(self, name):
        index = self.layout.find_layer(*kit.layer(name))
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def um(self, value):
        return value * self.dbu

    def units(self, value):
        return round(value / self.dbu)


def enclosing_hole(ring, box):
    """Bounding box of the ring's hole that holds box, or None."""
    for index in range(ring.holes()):
        hole = db.Polygon(list(ring.each_point_hole(index)))
        if (db.Region(box) - db.Region(hole)).is_empty():
            return hole.bbox()
    return None


class Checker:
    def __init__(self, path, layout, cell):
        self.path = str(path)
        self.cell = cell
        self.geometry = Geometry(layout, cell)

    def violation(self, rule, point, text):
        geometry = self.geometry
        return Violation(self.path, self.cell.name, rule,
                         geometry.um(point.x), geometry.um(point.y), text)

    def run(self):
        report = Report(self.path, self.cell.name)
        geometry = self.geometry
        if geometry.devices.is_empty():
            extent = self.cell.bbox()
            centre = db.Point() if extent.empty() else extent.center()
            report.violations.append(self.violation("gate", centre, "no MOS gate (GatPoly over Activ)"))
            return report

        # sort devices by position
        islands = sorted(geometry.devices.each(), key=lambda island: (island.bbox().left, island.bbox().bottom))
        for island in islands:
            channels = geometry.channels & db.Region(island)
            wells = geometry.nwell.overlapping(channels)
            if wells.is_empty() and geometry.implant.overlapping(channels).is_empty():
                report.nmos += 1
                report.violations += self.check_device(island.bbox(), "NMOS", "ptap", None)
            elif wells.is_empty():
                report.pmos += 1
                report.violations.append(self.violation("well", island.bbox().center(),
                                                        "PMOS (pSD over its channel) lies in no NWell"))
            else:
                report.pmos += 1
                report.violations += self.check_device(island.bbox(), "PMOS", "ntap", wells)
        return report

    def check_device(self, box, polarity, kind, wells):
        """Violations of the best ring around one device; empty when one ring passes."""
        rings = []
        for ring in self.geometry.taps[kind].each():
            if box.inside(ring.bbox()):
                hole = enclosing_hole(ring, box)
                if hole is not None:
                    rings.append((hole, db.Region(ring)))
        if not rings:
            return [self.violation("closure", box.center(), f"no closed {kind} ring encloses the {polarity}")]

        # keep rings inside the PMOS NWell, by the kit's margin past the ring's Activ
        if wells is not None:
            margin = self.geometry.units(kit.rule("NW.e"))
            rings = [(hole, ring) for hole, ring in rings if (ring.sized(margin) - wells).is_empty()]
            if not rings:
                return [self.violation("well", box.center(),
                                       "the ntap ring around the PMOS lies outside the PMOS NWell, "
                                       "or within NW.e of its edge")]

        # fall back to the innermost ring
        rings.sort(key=lambda entry: entry[0].area())
        findings = [self.check_ring(ring, hole, box, kind) for hole, ring in rings]
        if any(not problems for problems in findings):
            return []
        return findings[0]

    def check_ring(self, ring, hole, box, kind):
        geometry = self.geometry
        problems = []

        # check ring width
        width = RULES["width"](kind)
        for pair in ring.width_check(geometry.units(width)).each():
            problems.append(self.violation(
                "width", pair.bbox().center(),
                f"{kind} ring is {geometry.um(pair.distance()):.3f} um wide, under {width:.3f} um"))

        # check contacts and their Metal1
        contacts = geometry.contacts.overlapping(ring)
        if contacts.is_empty():
            problems.append(self.violation("contact", ring.bbox().p1, f"{kind} ring has no contact"))
        for contact in contacts.not_inside(geometry.metal).each():
            problems.append(self.violation("metal", contact.bbox().center(), "ring contact has no Metal1 over it"))
        pieces = geometry.metal.interacting(contacts)
        if pieces.count() > 1:
            problems.append(self.violation(
                "metal", ring.bbox().p1, f"ring contacts sit on {pieces.count()} separate Metal1 pieces"))

        # Each contact reaches the square of side pitch centred on it; ring Activ outside every square fails.
        # A row of contacts at exactly the pitch leaves no gap, and one grid step more leaves a sliver.
        if not contacts.is_empty():
            half = geometry.units(RULES["pitch"] / 2)
            reach = db.Region()
            for contact in contacts.each():
                centre = contact.bbox().center()
                reach.insert(db.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half))
            for stretch in (ring - reach).each():
                extent = stretch.bbox()
                problems.append(self.violation(
                    "pitch", extent.center(),
                    f"ring Activ {geometry.um(extent.width()):.3f} by {geometry.um(extent.height()):.3f} um "
                    f"lies over {RULES['pitch'] / 2:.3f} um from any contact centre"))

        # Devices that share a hole count as one envelope, so the rows of an array are measured
        # together; the hole's bounding box keeps an inward notch of the ring from shortening it.
        limit = RULES["distance"]
        box = geometry.devices.inside(db.Region(hole)).bbox() + box
        gaps = (box.left - hole.left, box.bottom - hole.bottom, hole.right - box.right, hole.top - box.top)
        largest = max(gaps)
        if largest > geometry.units(limit):
            side = SIDES[gaps.index(largest)]
            middle = {
                "left": db.Point((hole.left + box.left) // 2, box.center().y),
                "bottom": db.Point(box.center().x, (hole.bottom + box.bottom) // 2),
                "right": db.Point((hole.right + box.right) // 2, box.center().y),
                "top": db.Point(box.center().x, (hole.top + box.top) // 2),
            }[side]
            problems.append(self.violation(
                "distance", middle,
                f"devices are {geometry.um(largest):.3f} um from their {kind} ring on the {side} side, "
                f"over {limit:.3f} um"))
        return problems


def audit(path):
    """Device counts and violations of one GDS file."""
    path = Path(path)
    try:
        layout, cell = read(path)
    except LayoutError as error:
        return Report(str(path), violations=[Violation(str(path), "-", "gds", 0.0, 0.0, str(error))])
    return Checker(path, layout, cell).run()


def check(path):
    return audit(path).violations


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pegab.rules",
                                     description="Check the guard ring around every MOS of GDS layouts.")
    parser.add_argument("layouts", nargs="*", metavar="FILE.gds")
    parser.add_argument("--built", metavar="DIR",
                        help="also check DIR/CELL.gds of every size in the size table that holds devices")
    args = parser.parse_args(argv)
    if args.built:
        args.layouts += [str(Path(args.built) / f"{entry['name']}.gds")
                         for kind, entry in sizes.every() if kind != "ring"]
    if not args.layouts:
        parser.error("no layout to check")

    count = 0
    for path in args.layouts:
        try:
            report = audit(path)
        except kit.KitError as error:
            print(f"{path}: kit data unavailable: {error}", file=sys.stderr)
            return 1
        status = f"{len(report.violations)} violations" if report.violations else "passed"
        print(f"{path}: {report.cell} {report.nmos} NMOS, {report.pmos} PMOS, {status}", flush=True)
        for violation in report.violations:
            print(violation, flush=True)
        count += len(report.violations)

    print(f"guard rings: {len(args.layouts)} layouts, {count} violations")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
