"""GDS of the drawn cells"""

import re
from pathlib import Path

import klayout.db as kdb

from .draw import pin
from .rules import LayoutError
from .sw_cell import PORTS as SWITCH_PORTS, draw_sw_cell
from .unit_slice import draw_unit_slice

CELLS = ("sw_cell", "unit_slice")
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)(?=\s|$)")


def segment_size(path):
    """Read W and L in um of the segment device from its SPICE subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such segment netlist")
    for line in path.read_text().splitlines():
        if line.upper().startswith("XM1 "):
            sizes = dict(SIZE.findall(line))
            try:
                return float(sizes["w"]), float(sizes["l"])
            except (KeyError, ValueError):
                raise LayoutError(f"{path}: cannot read w and l from '{line.strip()}'") from None
    raise LayoutError(f"{path}: no XM1 device line")


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


def build(name, w, l):
    """Return a layout holding the named cell as its top cell."""
    layout = new_layout()
    if name == "sw_cell":
        switch = draw_sw_cell(layout)
        for port in SWITCH_PORTS:
            box = switch.pins[port]
            metal = "met1" if port in ("VDD", "VSS") else "met2"
            pin(switch.cell, metal, port, box)
    elif name == "unit_slice":
        draw_unit_slice(layout, w, l)
    else:
        raise LayoutError(f"unknown cell '{name}': drawn cells are {', '.join(CELLS)}")
    return layout


def write(name, w, l, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = build(name, w, l)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path
