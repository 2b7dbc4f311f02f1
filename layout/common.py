"""Shared pieces of the layout scripts: the kit's GDS layers and the leaf netlist's devices."""
import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# sky130 GDS layer/datatype pairs (the kit's klayout/tech/sky130A.lyp)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "poly.res": (66, 13),
    "urpm": (79, 20),
    "prbndry": (235, 4),
}


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        if line.lstrip().startswith("*") or not line.strip():
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip(), re.IGNORECASE)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * scale.get((match.group(2) or "").lower(), 1.0)


def read_leaf(spice_path, cell):
    """(ports, devices) of .subckt CELL in a SPICE file; every device is an x-instance of a kit device."""
    ports, devices, inside = None, [], False
    for line in _logical_lines(Path(spice_path).read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == cell.lower():
            ports, inside = words[2:], True
        elif inside and head == ".ends":
            break
        elif inside and head.startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            devices.append(Device(words[0], plain[:-1], plain[-1], {k: _number(v) for k, v in params.items()}))
        elif inside:
            raise ValueError(f"{spice_path}: unexpected line in {cell}: {line}")
    if ports is None:
        raise ValueError(f"{spice_path} holds no .subckt {cell}")
    if not devices:
        raise ValueError(f"{spice_path}: .subckt {cell} has no devices")
    return ports, devices


def new_layout(cell):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(cell)


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(x1, y1, x2, y2):
    """A box in um."""
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def add_box(cell, layout, name, x1, y1, x2, y2):
    cell.shapes(layer(layout, name)).insert(box(x1, y1, x2, y2))


def add_pin(cell, layout, metal, text, x1, y1, x2, y2):
    """A port: pin shape and label on a metal, in the top cell."""
    add_box(cell, layout, f"{metal}.pin", x1, y1, x2, y2)
    cell.shapes(layer(layout, f"{metal}.label")).insert(db.DText(text, db.DTrans(db.DVector((x1 + x2) / 2,
                                                                                               (y1 + y2) / 2))))
