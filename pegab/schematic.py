"""Transistor-level cells in Python."""

import argparse
import importlib
import importlib.util
import math
import numbers
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import kit
from .wrappers import VERSION, metres

ROOT = Path(__file__).resolve().parent.parent
RCFILE = ROOT / "xschemrc"
COMMAND = "python -m pegab.schematic"
NETLIST_TIMEOUT = 60

MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos", "r": "rppd", "c": "cap_cmim"}
DEVICE_PINS = {"n": ("D", "G", "S", "B"), "p": ("D", "G", "S", "B"), "r": ("P", "M", "B"),
               "c": ("P", "M")}
SIZES = {"n": ("w", "l", "ng"), "p": ("w", "l", "ng"), "r": ("w", "l"), "c": ("w", "l")}

# description pin -> kit symbol pin; the rppd body is an attribute, not a pin
SYMBOL_PINS = {"n": {"D": "D", "G": "G", "S": "S", "B": "B"},
               "p": {"D": "D", "G": "G", "S": "S", "B": "B"},
               "r": {"P": "P", "M": "M"},
               "c": {"P": "c0", "M": "c1"}}

DIRECTIONS = ("input", "output", "inout")
PORT_SYMBOLS = {"input": "ipin.sym", "output": "opin.sym", "inout": "iopin.sym"}
SYMBOL_DIRECTIONS = {"input": "in", "output": "out", "inout": "inout"}

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
NET = re.compile(r"[A-Za-z0-9_]+")
GROUND = re.compile(r"(VSS|GND|VEE)", re.I)

# drawing grid and text sizes, in xschem units
SNAP = 10
GAP = 40
PIN_STEP = 20
PIN_LENGTH = 20
COLUMNS = 6
CHARACTER = 31.5
LABEL_SIZE = 0.33
NAME_SIZE = 0.15
TITLE_SIZE = 0.2
PORT_STEP = 40

# what the kit symbols draw beside their body, measured with xschem's instance_bbox
BODY = {"n": (-22.5, -32.5, 110.0, 32.5), "p": (-22.5, -32.5, 110.0, 32.5),
        "r": (-25.0, -32.5, 60.0, 42.0), "c": (-85.0, -32.5, 60.0, 42.0)}

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}


class SchematicError(RuntimeError):
    pass


@dataclass
class Dev:
    kind: str
    name: str
    pins: dict
    params: dict = field(default_factory=dict)


class Cell:
    def __init__(self, name, ports, directions=None):
        self.name = name
        self.ports = list(ports)
        self.directions = dict(directions or {})
        self.devices = []

    def __repr__(self):
        return f"Cell({self.name!r})"

    def direction(self, port):
        return self.directions.get(port, "inout")

    def add(self, device):
        self.devices.append(device)
        return device

    def n(self, name, d, g, s, w, l=0.45, ng=1, b="VSS"):
        pins = {"D": d, "G": g, "S": s, "B": b}
        return self.add(Dev("n", name, pins, {"w": w, "l": l, "ng": ng}))

    def p(self, name, d, g, s, w, l=0.4, ng=1, b="VDD"):
        pins = {"D": d, "G": g, "S": s, "B": b}
        return self.add(Dev("p", name, pins, {"w": w, "l": l, "ng": ng}))

    def r(self, name, a, b, w, l, body="VSS"):
        return self.add(Dev("r", name, {"P": a, "M": b, "B": body}, {"w": w, "l": l}))

    def c(self, name, a, b, w, l):
        return self.add(Dev("c", name, {"P": a, "M": b}, {"w": w, "l": l}))

    def x(self, name, cell, **pins):
        return self.add(Dev("x", name, dict(pins), {"cell": cell}))

    def spice(self):
        check_cell(self)
        lines = [" ".join([".subckt", self.name] + self.ports)]
        for device in self.devices:
            lines.append(device_line(device))
        lines.append(".ends")
        return "\n".join(lines) + "\n"


def device_line(device):
    pins, params = device.pins, device.params
    if device.kind in ("n", "p"):
        width = params["w"] * params["ng"]
        return (f"X{device.name} {pins['D']} {pins['G']} {pins['S']} {pins['B']} "
                f"{MODELS[device.kind]} w={width:.4g}u l={params['l']}u ng={params['ng']} m=1")
    if device.kind == "r":
        return (f"X{device.name} {pins['P']} {pins['M']} {pins['B']} rppd "
                f"w={params['w']}u l={params['l']}u b=0 m=1")
    if device.kind == "c":
        return (f"X{device.name} {pins['P']} {pins['M']} cap_cmim "
                f"w={params['w']}u l={params['l']}u m=1")
    cell = params["cell"]
    return f"X{device.name} " + " ".join(pins[port] for port in cell.ports) + f" {cell.name}"


# description checks

def refuse(cell, device, problem):
    where = f"cell {cell.name}"
    if device is not None:
        where += f", device {device}"
    raise SchematicError(f"{where}: {problem}")


def positive(value, whole=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        return False
    if whole and not isinstance(value, numbers.Integral):
        return False
    return math.isfinite(value) and value > 0


def check_net(cell, device, net, role):
    if not isinstance(net, str) or not NET.fullmatch(net):
        refuse(cell, device, f"{role} net {net!r} is not letters, digits and underscores")


def check_device(cell, device):
    if not isinstance(device, Dev):
        refuse(cell, None, f"{device!r} is not a Dev")
    name = device.name
    if not isinstance(name, str) or not NAME.fullmatch(name):
        refuse(cell, repr(name), "a device name starts with a letter and holds only letters, "
                                 "digits and underscores")
    if device.kind not in MODELS and device.kind != "x":
        refuse(cell, name, f"unknown device kind {device.kind!r}")

    # refuse a multiplier: instances are repeated instead
    if "m" in device.params or "m" in device.pins:
        refuse(cell, name, "m= is refused; repeat the instance instead")

    if device.kind == "x":
        check_instance(cell, device)
        return

    # check the pins and sizes of a kit device
    if set(device.pins) != set(DEVICE_PINS[device.kind]):
        refuse(cell, name, f"pins {sorted(device.pins)}, expected {list(DEVICE_PINS[device.kind])}")
    for pin, net in device.pins.items():
        check_net(cell, name, net, pin)
    if set(device.params) != set(SIZES[device.kind]):
        refuse(cell, name, f"parameters {sorted(device.params)}, "
                           f"expected {list(SIZES[device.kind])}")
    for size in SIZES[device.kind]:
        value = device.params[size]
        if not positive(value, whole=size == "ng"):
            kind = "a whole number" if size == "ng" else "a number"
            refuse(cell, name, f"{size}={value!r} is not {kind} above zero")


def check_instance(cell, device):
    sub = device.params.get("cell")
    if not isinstance(sub, Cell):
        refuse(cell, device.name, f"instance of {sub!r}, which is not a Cell")
    if set(device.params) != {"cell"}:
        refuse(cell, device.name, f"instance parameters {sorted(device.params)}; "
                                  "only the cell is given")
    unknown = [pin for pin in device.pins if pin not in sub.ports]
    if unknown:
        refuse(cell, device.name, f"{sub.name} has no port {', '.join(unknown)}")
    open_ports = [port for port in sub.ports if port not in device.pins]
    if open_ports:
        refuse(cell, device.name, f"port {', '.join(open_ports)} of {sub.name} is not connected")
    for pin, net in device.pins.items():
        check_net(cell, device.name, net, pin)


def check_cell(cell):
    """Refuse a cell whose own level cannot be drawn or simulated; sub-cells are not entered."""
    if not isinstance(cell, Cell):
        raise SchematicError(f"{cell!r} is not a Cell")
    if not isinstance(cell.name, str) or not NAME.fullmatch(cell.name):
        raise SchematicError(f"cell name {cell.name!r} is not a letter followed by letters, digits "
                             "and underscores")
    if cell.name.lower() in MODELS.values():
        refuse(cell, None, "a cell cannot take the name of a kit device")

    # check the ports
    seen = {}
    for port in cell.ports:
        check_net(cell, None, port, "port")
        if port == "m":
            refuse(cell, None, "a port named m would read as a multiplier on an instance")
        if port.lower() in seen:
            refuse(cell, None, f"port {port} is listed twice")
        seen[port.lower()] = port
    for port, direction in cell.directions.items():
        if port not in cell.ports:
            refuse(cell, None, f"direction given for {port!r}, which is not a port")
        if direction not in DIRECTIONS:
            refuse(cell, None, f"port {port} has direction {direction!r}, not one of {DIRECTIONS}")

    # check the devices
    names = {}
    for device in cell.devices:
        check_device(cell, device)
        key = device.name.lower()
        if key in names:
            refuse(cell, device.name, f"name used twice (as {names[key]} before)")
        names[key] = device.name

    # refuse nets that differ only in case, which SPICE reads as one net
    spellings = {}
    for net in list(cell.ports) + [net for device in cell.devices for net in device.pins.values()]:
        spellings.setdefault(net.lower(), set()).add(net)
    for group in spellings.values():
        if len(group) > 1:
            refuse(cell, None, f"nets {', '.join(sorted(group))} differ only in case")


def signature(cell):
    """What makes two cells of one name the same cell."""
    devices = []
    for device in cell.devices:
        params = {key: (value.name if isinstance(value, Cell) else value)
                  for key, value in device.params.items()}
        devices.append((device.kind, device.name, sorted(device.pins.items()),
                        sorted(params.items())))
    return (cell.name, cell.ports, [cell.direction(port) for port in cell.ports], devices)


def hierarchy(top):
    """Every distinct cell under top and top itself, each once, children before parents."""
    order = []
    found = {}
    active = []

    def visit(cell):
        check_cell(cell)
        active.append(cell)
        for device in cell.devices:
            if device.kind != "x":
                continue
            sub = device.params["cell"]
            check_cell(sub)
            if any(sub is open_cell for open_cell in active):
                path = " > ".join(open_cell.name for open_cell in active + [sub])
                refuse(cell, device.name, f"instances a cell that holds it: {path}")
            known = found.get(sub.name.lower())
            if known is not None and known is not sub and signature(known) != signature(sub):
                refuse(cell, device.name, f"instances a different cell also named {sub.name}")
            visit(sub)
        active.pop()
        known = found.get(cell.name.lower())
        if known is None:
            found[cell.name.lower()] = cell
            order.append(cell)
        elif known is not cell and signature(known) != signature(cell):
            raise SchematicError(f"two different cells are named {cell.name}")

    visit(top)
    return order


def spice(top):
    """SPICE text of the whole hierarchy."""
    return "\n".join(cell.spice() for cell in hierarchy(top))


# kit symbols

def symbol_folder(kit_name=kit.KIT):
    try:
        root = kit.pdk_root()
    except kit.KitError as error:
        raise SchematicError(str(error)) from None
    folder = root / kit_name / "libs.tech" / "xschem" / "sg13g2_pr"
    if not folder.is_dir():
        raise SchematicError(f"no xschem symbols for kit {kit_name!r} at {folder}")
    return folder


def quoted(text, key):
    """The value of key="..." in a symbol's K block, backslash escapes kept."""
    start = text.find(f'{key}="')
    if start < 0:
        return None
    index = start + len(key) + 2
    value = []
    while index < len(text):
        character = text[index]
        if character == "\\":
            value.append(text[index:index + 2])
            index += 2
            continue
        if character == '"':
            return "".join(value)
        value.append(character)
        index += 1
    return None


@lru_cache(maxsize=None)
def kit_symbol(kind, kit_name=kit.KIT):
    """(pin centre and direction by pin name, template attribute names) of a kit device symbol."""
    path = symbol_folder(kit_name) / f"{MODELS[kind]}.sym"
    if not path.is_file():
        raise SchematicError(f"kit symbol missing: {path}")
    text = path.read_text()
    pins = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", text, re.M):
        name = re.search(r"\bname=(\S+)", match.group(5))
        direction = re.search(r"\bdir=(\S+)", match.group(5))
        if name:
            left, top, right, bottom = (float(value) for value in match.groups()[:4])
            pins[name.group(1)] = ((left + right) / 2, (top + bottom) / 2,
                                   direction.group(1) if direction else "inout")
    template = quoted(text, "template")
    if template is None:
        raise SchematicError(f"no template in {path}")
    attributes = set(re.findall(r"(?:^|\s)(\w+)=", template))
    missing = [pin for pin in SYMBOL_PINS[kind].values() if pin not in pins]
    if missing:
        raise SchematicError(f"{path} has no pin {', '.join(missing)}")
    return pins, attributes


def instance_attributes(device, kit_name):
    """xschem attributes of a kit device, with the values that spice() writes."""
    params = device.params
    if device.kind in ("n", "p"):
        attributes = {"name": device.name, "l": f"{params['l']}u",
                      "w": f"{params['w'] * params['ng']:.4g}u", "ng": str(params["ng"]),
                      "m": "1", "model": MODELS[device.kind], "spiceprefix": "X"}
    elif device.kind == "r":
        attributes = {"name": device.name, "w": metres(params["w"]), "l": metres(params["l"]),
                      "model": "rppd", "body": device.pins["B"], "spiceprefix": "X", "b": "0",
                      "m": "1"}
    else:
        attributes = {"name": device.name, "w": metres(params["w"]), "l": metres(params["l"]),
                      "model": "cap_cmim", "spiceprefix": "X", "m": "1"}

    # refuse an attribute that the kit symbol does not know
    _, known = kit_symbol(device.kind, kit_name)
    unknown = [key for key in attributes if key not in known]
    if unknown:
        raise SchematicError(f"kit symbol {MODELS[device.kind]} has no attribute "
                             f"{', '.join(unknown)}")
    return " ".join(f"{key}={value}" for key, value in attributes.items())


# geometry

def snap(value):
    return SNAP * math.ceil(value / SNAP - 1e-9)


def text_width(text, size):
    return len(text) * CHARACTER * size


def label_length(net):
    return 7.5 + text_width(net, LABEL_SIZE)


# lab_pin (rotation, flip) that sends the text away from a pin on each side
LABEL_ORIENTATION = {"left": (0, 0), "right": (0, 1), "up": (3, 1), "down": (3, 0)}


def label_reach(side, x, y, net):
    """Box (left, top, right, bottom) that a label at a pin end covers."""
    length = label_length(net)
    if side == "left":
        return (x - length, y - 10, x, y + 16)
    if side == "right":
        return (x, y - 10, x + length, y + 16)
    if side == "up":
        return (x - 10, y - length, x + 16, y)
    return (x - 10, y, x + 16, y + length)


def union(boxes):
    boxes = list(boxes)
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def port_sides(cell):
    """Symbol side of each port: inputs left, outputs right, grounds below, other inouts above."""
    sides = {}
    for port in cell.ports:
        direction = cell.direction(port)
        if direction == "input":
            sides[port] = "left"
        elif direction == "output":
            sides[port] = "right"
        elif GROUND.match(port) or port == "0":
            sides[port] = "down"
        else:
            sides[port] = "up"
    return sides


@dataclass
class Outline:
    half_width: float
    half_height: float
    pins: dict
    sides: dict


def outline(cell):
    """Box half sizes and pin ends of a cell's symbol."""
    sides = port_sides(cell)
    groups = {side: [port for port in cell.ports if sides[port] == side]
              for side in ("left", "right", "up", "down")}
    rows = max(len(groups["left"]), len(groups["right"]), 1)
    columns = max(len(groups["up"]), len(groups["down"]), 1)
    longest = {side: max([len(port) for port in ports] or [0]) for side, ports in groups.items()}

    # space the top and bottom pins by their names
    column_step = PIN_STEP * math.ceil(
        (max(longest["up"], longest["down"]) * CHARACTER * NAME_SIZE + 8) / PIN_STEP)
    across = (longest["left"] + longest["right"]) * CHARACTER * NAME_SIZE
    across += text_width(cell.name, TITLE_SIZE) + 24
    half_width = snap(max(40, across / 2, (columns + 1) * column_step / 2))
    half_height = snap(max(30, (rows + 1) * PIN_STEP / 2))
    if groups["up"] or groups["down"]:
        half_height += PIN_STEP

    # place the pin ends, centred on each side
    pins = {}
    for side, ports in groups.items():
        step = PIN_STEP if side in ("left", "right") else column_step
        for index, port in enumerate(ports):
            offset = step * index - step * (len(ports) - 1) / 2
            if side == "left":
                pins[port] = (-half_width - PIN_LENGTH, offset)
            elif side == "right":
                pins[port] = (half_width + PIN_LENGTH, offset)
            elif side == "up":
                pins[port] = (offset, -half_height - PIN_LENGTH)
            else:
                pins[port] = (offset, half_height + PIN_LENGTH)
    return Outline(half_width, half_height, pins, sides)


def header(command):
    return f"* Generated by '{command}'; edit the generator, not this file."


def symbol_text(cell, command):
    shape = outline(cell)
    width, height = shape.half_width, shape.half_height
    lines = [VERSION, header(command), "}", "G {}",
             "K {type=subcircuit", 'format="@spiceprefix@name @pinlist @symname"',
             'template="name=x1 spiceprefix=X"', "}", "V {}", "S {}", "E {}"]

    # draw the pins in port order, which sets the order of @pinlist
    for port in cell.ports:
        x, y = shape.pins[port]
        side = shape.sides[port]
        direction = SYMBOL_DIRECTIONS[cell.direction(port)]
        lines.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} "
                     f"{{name={port} dir={direction}}}")
        if side == "left":
            lines += [f"L 4 {x:g} {y:g} {-width:g} {y:g} {{}}",
                      f"T {{{port}}} {-width + 4:g} {y - 5:g} 0 0 {NAME_SIZE} {NAME_SIZE} {{}}"]
        elif side == "right":
            lines += [f"L 4 {width:g} {y:g} {x:g} {y:g} {{}}",
                      f"T {{{port}}} {width - 4:g} {y - 5:g} 0 1 {NAME_SIZE} {NAME_SIZE} {{}}"]
        elif side == "up":
            lines += [f"L 4 {x:g} {y:g} {x:g} {-height:g} {{}}",
                      f"T {{{port}}} {x:g} {-height + 3:g} 0 0 {NAME_SIZE} {NAME_SIZE} "
                      f"{{hcenter=true}}"]
        else:
            lines += [f"L 4 {x:g} {height:g} {x:g} {y:g} {{}}",
                      f"T {{{port}}} {x:g} {height - 12:g} 0 0 {NAME_SIZE} {NAME_SIZE} "
                      f"{{hcenter=true}}"]

    # draw the box, the cell name and the instance name
    lines += [f"P 4 5 {-width:g} {-height:g} {width:g} {-height:g} {width:g} {height:g} "
              f"{-width:g} {height:g} {-width:g} {-height:g} {{}}",
              f"T {{{cell.name}}} 0 0 0 0 {TITLE_SIZE} {TITLE_SIZE} {{hcenter=true vcenter=true}}",
              f"T {{@name}} {width + 5:g} {height + 2:g} 0 0 0.2 0.2 {{}}"]
    return "\n".join(lines) + "\n"


@dataclass
class Part:
    """One device or instance with its labels, drawn about its own origin."""
    device: Dev
    symbol: str
    attributes: str
    pins: dict
    sides: dict
    box: tuple

    def lines(self, x, y):
        placed = [f"C {{{self.symbol}}} {x:g} {y:g} 0 0 {{{self.attributes}}}"]
        for pin, (pin_x, pin_y) in self.pins.items():
            net = self.device.pins[pin]
            rotation, flip = LABEL_ORIENTATION[self.sides[pin]]
            placed.append(f"C {{lab_pin.sym}} {x + pin_x:g} {y + pin_y:g} {rotation} {flip} "
                          f"{{name=l-{self.device.name}-{pin} lab={net}}}")
        return placed


def kit_part(device, kit_name):
    positions, _ = kit_symbol(device.kind, kit_name)
    pins, sides = {}, {}
    for pin, symbol_pin in SYMBOL_PINS[device.kind].items():
        x, y, _ = positions[symbol_pin]
        pins[pin] = (x, y)
        if device.kind in ("r", "c") or x < 0:
            sides[pin] = "left"
        elif y < 0:
            sides[pin] = "up"
        elif y > 0:
            sides[pin] = "down"
        else:
            sides[pin] = "right"
    box = union([BODY[device.kind]] + [label_reach(sides[pin], *pins[pin], device.pins[pin])
                                       for pin in pins])
    return Part(device, f"sg13g2_pr/{MODELS[device.kind]}.sym",
                instance_attributes(device, kit_name), pins, sides, box)


def instance_part(device, reference):
    sub = device.params["cell"]
    shape = outline(sub)
    width, height = shape.half_width, shape.half_height
    name_box = (width + 5, height + 2, width + 5 + text_width(device.name, 0.2), height + 12)
    box = union([(-width - PIN_LENGTH, -height - PIN_LENGTH, width + PIN_LENGTH,
                  height + PIN_LENGTH), name_box] +
                [label_reach(shape.sides[port], *shape.pins[port], device.pins[port])
                 for port in sub.ports])
    return Part(device, reference, f"name={device.name}", dict(shape.pins), dict(shape.sides), box)


def grid(parts, left, top, columns):
    """Lines of parts on a grid of one pitch, and the box they fill."""
    if not parts:
        return [], None
    pitch_x = snap(max(part.box[2] - part.box[0] for part in parts) + GAP)
    pitch_y = snap(max(part.box[3] - part.box[1] for part in parts) + GAP)
    origin_x = left + snap(-min(part.box[0] for part in parts))
    origin_y = top + snap(-min(part.box[1] for part in parts))
    lines, boxes = [], []
    for index, part in enumerate(parts):
        x = origin_x + pitch_x * (index % columns)
        y = origin_y + pitch_y * (index // columns)
        lines += part.lines(x, y)
        boxes.append((x + part.box[0], y + part.box[1], x + part.box[2], y + part.box[3]))
    return lines, union(boxes)


def schematic_text(cell, references, command, kit_name=kit.KIT):
    lines = [VERSION, header(command), "}", "G {}", "K {}", "V {}", "S {}", "E {}"]

    # sort the devices into groups
    kits = {kind: [kit_part(device, kit_name) for device in cell.devices if device.kind == kind]
            for kind in MODELS}
    instances = [instance_part(device, references[device.params["cell"].name])
                 for device in cell.devices if device.kind == "x"]

    # stack pmos, nmos and instances; resistors and capacitors go in a column to the right,
    # where the long value texts of their kit symbols run into free space
    top, right, filled = 0, 0, []
    for parts in (kits["p"], kits["n"], instances):
        placed, box = grid(parts, 0, top, COLUMNS)
        if box:
            lines += placed
            filled.append(box)
            top = snap(box[3] + GAP)
            right = max(right, box[2])
    placed, box = grid(kits["r"] + kits["c"], snap(right + GAP) if filled else 0, 0, 1)
    if box:
        lines += placed
        filled.append(box)
    area = union(filled) if filled else (0, 0, 0, 0)

    # put the ports in a column on the left, in port order
    reach = [22 + text_width(port, LABEL_SIZE) for port in cell.ports
             if cell.direction(port) != "input"]
    port_x = snap(area[0]) - snap(max(reach or [0]) + GAP)
    port_y = snap(area[1])
    for index, port in enumerate(cell.ports):
        symbol = PORT_SYMBOLS[cell.direction(port)]
        lines.append(f"C {{{symbol}}} {port_x:g} {port_y + PORT_STEP * index:g} 0 0 "
                     f"{{name=p-{port} lab={port}}}")

    # write the title above everything
    title_y = snap(area[1]) - 2 * GAP
    lines.append(f"T {{{cell.name}}} {port_x - 40:g} {title_y:g} 0 0 0.4 0.4 {{}}")
    return "\n".join(lines) + "\n"


def symbol_reference(folder, name):
    """How a schematic names a generated symbol: from the repository root when it is inside it."""
    path = (Path(folder).resolve() / f"{name}.sym")
    try:
        return path.relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def write(top, out, command=COMMAND, kit_name=kit.KIT, place=None):
    """Write NAME.sch and NAME.sym of every cell under top; nothing is written if a check fails.
    place is the folder the files will live in, when they are written elsewhere to be compared."""
    cells = hierarchy(top)
    out = Path(out)
    references = {cell.name: symbol_reference(Path(place or out), cell.name) for cell in cells}

    # draw every file before writing any
    files = {}
    for cell in cells:
        files[out / f"{cell.name}.sch"] = schematic_text(cell, references, command, kit_name)
        files[out / f"{cell.name}.sym"] = symbol_text(cell, command)

    out.mkdir(parents=True, exist_ok=True)
    for path, text in files.items():
        path.write_text(text)
        print(f"schematic {path}", flush=True)
    return list(files)


# netlist check

def netlist(schematic, folder, kit_name=kit.KIT, timeout=NETLIST_TIMEOUT):
    """Path of the netlist that xschem writes from a schematic, as make netlists runs it."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise SchematicError(f"schematic missing: {schematic}")
    symbol_folder(kit_name)
    program = shutil.which("xschem")
    if not program:
        raise SchematicError("xschem is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # give xschem a home of its own, as it stops when ~/.xschem is missing
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home), PDK=kit_name)

    # write the netlist
    target = folder / f"{schematic.stem}.spice"
    target.unlink(missing_ok=True)
    command = [program, "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE),
               "--tcl", "set undo_type memory; set top_is_subckt 1",
               "-o", str(folder.resolve()), str(schematic.resolve())]
    log = folder / "xschem.log"
    try:
        with open(log, "w") as output:
            status = subprocess.run(command, cwd=ROOT, env=env, stdin=subprocess.DEVNULL,
                                    stdout=output, stderr=subprocess.STDOUT,
                                    timeout=timeout).returncode
    except subprocess.TimeoutExpired:
        raise SchematicError(f"xschem timed out after {timeout} s on {schematic}") from None
    if status != 0:
        tail = " | ".join(log.read_text(errors="replace").strip().splitlines()[-5:])
        raise SchematicError(f"xschem exited {status} on {schematic}: {tail or 'no output'}; "
                             f"see {log} and {target}")
    if not target.is_file() or target.stat().st_size == 0:
        raise SchematicError(f"xschem wrote no netlist for {schematic}")
    return target


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    value, suffix = match.groups()
    return float(value) * (SCALE[suffix.lower()] if suffix else 1.0)


@dataclass
class Subcircuit:
    ports: list
    devices: dict


def parse(text, source):
    """Subcircuits of a netlist; any line that is not understood is refused."""
    # join continuation lines
    lines = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((line_number, line))

    circuits, current, name = {}, None, None
    for line_number, line in lines:
        where = f"{source} line {line_number}"
        words = line.split()
        if not words:
            continue
        if words[0].startswith("*"):
            if "IS MISSING" in line:
                raise SchematicError(f"{where}: {line.strip()}")
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SchematicError(f"{where}: .subckt inside {name}")
            if len(words) < 2:
                raise SchematicError(f"{where}: .subckt without a name")
            name = words[1]
            if name in circuits:
                raise SchematicError(f"{where}: subcircuit {name} written twice")
            current = Subcircuit(words[2:], {})
            continue
        if keyword == ".ends":
            if current is None:
                raise SchematicError(f"{where}: .ends outside a subcircuit")
            circuits[name], current = current, None
            continue
        if keyword == ".end" and current is None:
            continue
        if current is None or not keyword.startswith("x"):
            raise SchematicError(f"{where}: line not understood: {line.strip()}")

        # read an X line: name, nets, model, then key=value parameters
        positional = [word for word in words if "=" not in word]
        params = [word for word in words if "=" in word]
        if words[:len(positional)] != positional or len(positional) < 2:
            raise SchematicError(f"{where}: line not understood: {line.strip()}")
        values = {}
        for param in params:
            key, _, value = param.partition("=")
            parsed = number(value)
            if not key or parsed is None or key.lower() in values:
                raise SchematicError(f"{where}: parameter {param} not understood")
            values[key.lower()] = parsed
        if words[0] in current.devices:
            raise SchematicError(f"{where}: device {words[0]} written twice in {name}")
        current.devices[words[0]] = (positional[-1], positional[1:-1], values)

    if current is not None:
        raise SchematicError(f"{source}: subcircuit {name} has no .ends")
    if not circuits:
        raise SchematicError(f"{source}: no subcircuit found")
    return circuits


def compare(text, top, source="netlist"):
    """Refuse a netlist that differs from the description; return a count of what matched."""
    expected = parse(spice(top), "description")
    found = parse(text, source)
    problems = []

    # compare the subcircuits
    for name in expected:
        if name not in found:
            problems.append(f"subcircuit {name} is missing from the {source}")
    for name in found:
        if name not in expected:
            problems.append(f"subcircuit {name} of the {source} is not in the description")

    # compare ports and devices of each
    devices = 0
    for name in expected:
        if name not in found:
            continue
        want, have = expected[name], found[name]
        if want.ports != have.ports:
            problems.append(f"{name}: ports {' '.join(have.ports)} in the {source}, "
                            f"{' '.join(want.ports)} in the description")
        for device in want.devices:
            if device not in have.devices:
                problems.append(f"{name}: device {device} is missing from the {source}")
        for device in have.devices:
            if device not in want.devices:
                problems.append(f"{name}: device {device} of the {source} is not in the "
                                "description")
        for device, (model, nets, params) in want.devices.items():
            if device not in have.devices:
                continue
            have_model, have_nets, have_params = have.devices[device]
            if have_model != model:
                problems.append(f"{name}: {device} is {have_model}, described as {model}")
            if have_nets != nets:
                problems.append(f"{name}: {device} on {' '.join(have_nets)}, described on "
                                f"{' '.join(nets)}")
            if set(have_params) != set(params):
                problems.append(f"{name}: {device} has parameters {sorted(have_params)}, "
                                f"described with {sorted(params)}")
            for key in set(params) & set(have_params):
                if not math.isclose(params[key], have_params[key], rel_tol=1e-9):
                    problems.append(f"{name}: {device} {key}={have_params[key]:g}, described as "
                                    f"{params[key]:g}")
            devices += 1

    if problems:
        shown = "; ".join(problems[:8])
        more = f" (and {len(problems) - 8} more)" if len(problems) > 8 else ""
        raise SchematicError(f"{source} of {top.name} differs from the description: {shown}{more}")
    return f"{len(expected)} subcircuits and {devices} devices match"


def undriven(top, kit_name=kit.KIT):
    """Nets that reach only pins of direction in, which xschem's netlister refuses."""
    found = []
    for cell in hierarchy(top):
        driven = {}

        # count the cell's own ports: an opin is a load
        for port in cell.ports:
            driven[port] = cell.direction(port) != "output"

        # count the pins of every device
        for device in cell.devices:
            if device.kind == "x":
                sub = device.params["cell"]
                directions = {port: sub.direction(port) != "input" for port in sub.ports}
            else:
                positions, _ = kit_symbol(device.kind, kit_name)
                directions = {pin: positions[symbol_pin][2] != "in"
                              for pin, symbol_pin in SYMBOL_PINS[device.kind].items()}
            for pin, drives in directions.items():
                net = device.pins[pin]
                driven[net] = driven.get(net, False) or drives
        found += [f"{cell.name} net {net}" for net, drives in driven.items() if not drives]
    return found


def check_netlist(top, schematics, folder, kit_name=kit.KIT):
    """Netlist top's schematic with xschem and compare it with the description."""
    try:
        path = netlist(Path(schematics) / f"{top.name}.sch", folder, kit_name)
    except SchematicError as error:
        loads = undriven(top, kit_name)
        if not loads:
            raise
        raise SchematicError(f"{error}; these nets reach only input pins, which xschem "
                             f"refuses as undriven: {', '.join(loads)}") from None
    return compare(path.read_text(), top, str(path))


# command line

def load(spec):
    """The top Cell that MODULE:FUNCTION returns; MODULE is a dotted name or a .py path."""
    module_name, colon, function_name = spec.rpartition(":")
    if not colon or not module_name or not function_name:
        raise SchematicError(f"expected MODULE:FUNCTION, got {spec!r}")
    if module_name.endswith(".py") or os.sep in module_name:
        path = Path(module_name)
        if not path.is_file():
            raise SchematicError(f"description missing: {path}")
        loader = importlib.util.spec_from_file_location(path.stem, path)
        module = importlib.util.module_from_spec(loader)
        loader.loader.exec_module(module)
    else:
        try:
            module = importlib.import_module(module_name)
        except ImportError as error:
            raise SchematicError(f"cannot import {module_name}: {error}") from None
    function = getattr(module, function_name, None)
    if not callable(function):
        raise SchematicError(f"{module_name} has no function {function_name}")
    top = function()
    if not isinstance(top, Cell):
        raise SchematicError(f"{spec} returned {top!r}, not a Cell")
    return top


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="MODULE:FUNCTION that returns the top Cell")
    parser.add_argument("--out", help="folder for the .sch and .sym of every cell")
    parser.add_argument("--spice", help="file for the SPICE text of the hierarchy")
    parser.add_argument("--netlist", help="folder where xschem netlists the written top, "
                                          "which is then compared with the description")
    parser.add_argument("--kit", default=kit.KIT, help="kit under $PDK_ROOT")
    parser.add_argument("--place", help="folder the schematics belong in, when --out is a scratch "
                                        "folder for comparing a fresh copy with the committed one")
    args = parser.parse_args(argv)
    if not args.out and not args.spice:
        parser.error("give --out, --spice or both")
    if args.netlist and not args.out:
        parser.error("--netlist needs --out")

    # write what was asked for
    top = load(args.spec)
    folder = args.place or args.out
    command = f"{COMMAND} {args.spec}" + (f" --out {folder}" if folder else "")
    if args.out:
        write(top, args.out, command, args.kit, args.place)
    if args.spice:
        text = spice(top)
        path = Path(args.spice)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* Generated by '{COMMAND} {args.spec} --spice {args.spice}'; "
                        "edit the generator, not this file.\n" + text)
        print(f"spice {path}", flush=True)

    # compare xschem's netlist with the description
    if args.netlist:
        print(f"netlist {top.name}: {check_netlist(top, args.out, args.netlist, args.kit)}",
              flush=True)
    return 0


if __name__ == "__main__":
    # Run the imported copy of this module: under -m this file is __main__, and a description
    # that imports pegab.schematic would build Cells of another class.
    from pegab import schematic

    try:
        sys.exit(schematic.main())
    except schematic.SchematicError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
