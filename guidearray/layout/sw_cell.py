"""Switch cell: cascode, switch pair and driver"""

from dataclasses import dataclass, field

import klayout.db as kdb

from .draw import rect
from .mosfet import draw_mosfet
from .rules import RULES as R, on_grid
from .tap import TAP_WIDTH, draw_tap_strip
from .vias import via_stack

PORTS = ("UNIT", "D", "VCAS", "OUTP", "OUTN", "VDD", "VSS")

# Sizes in um, as in cells/sw_cell.spice; the wide devices are drawn as two fingers
SIZES = {
    "cascode": (2, 0.5, 2),
    "switch": (2, 0.15, 2),
    "driver_n": (0.42, 0.15, 1),
    "driver_p": (0.84, 0.15, 1),
}

NFET_BOTTOM = 700
GAP = 400
TRACK = 290
MET2_TRACK = 300


@dataclass
class SwitchCell:
    cell: kdb.Cell
    width: int
    height: int
    pins: dict = field(default_factory=dict)


def centre_x(box):
    return on_grid(box.center().x)


def met1_bar(cell, x0, x1, y):
    """Horizontal met1 track of TRACK height centred at y."""
    return rect(cell, "met1", x0, y - TRACK // 2, x1, y + TRACK // 2)


def mcon_at(cell, x, y):
    half = R["mcon.size"] // 2
    rect(cell, "mcon", x - half, y - half, x + half, y + half)


def met2_line(cell, x0, y0, x1, y1):
    """met2 wire of MET2_TRACK width from (x0, y0) to (x1, y1), horizontal or vertical."""
    half = MET2_TRACK // 2
    if y0 == y1:
        return rect(cell, "met2", min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    return rect(cell, "met2", x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)


def draw_sw_cell(layout, name="sw_cell"):
    """Draw the switch cell, returning it with the met1 or met2 box of each port."""
    cell = layout.create_cell(name)
    y = NFET_BOTTOM

    # nfet row
    x = 300
    cascode = draw_mosfet(cell, "nfet_01v8", *SIZES["cascode"][:2], SIZES["cascode"][2], x, y, "top")
    x = cascode.diff.right + GAP
    plus = draw_mosfet(cell, "nfet_01v8", *SIZES["switch"][:2], SIZES["switch"][2], x, y, "top")
    x = plus.diff.right + GAP
    minus = draw_mosfet(cell, "nfet_01v8", *SIZES["switch"][:2], SIZES["switch"][2], x, y, "top")
    # the driver's well keeps 0.34 um from the switch diffusion (difftap.9)
    x = minus.diff.right + R["nwell.space_ndiff"] + R["nwell.width"] // 2
    n1 = draw_mosfet(cell, "nfet_01v8", *SIZES["driver_n"][:2], 1, x, y, "top")
    x = n1.diff.right + GAP
    n2 = draw_mosfet(cell, "nfet_01v8", *SIZES["driver_n"][:2], 1, x, y, "top")

    # pfets above, sharing each nfet's gate contact
    gate_y = n1.gate.center().y
    p_bottom = gate_y + R["licon.size"] // 2 + R["licon.poly_space_pdiff"]
    p1 = draw_mosfet(cell, "pfet_01v8", *SIZES["driver_p"][:2], 1, n1.diff.left, p_bottom, "bottom")
    p2 = draw_mosfet(cell, "pfet_01v8", *SIZES["driver_p"][:2], 1, n2.diff.left, p_bottom, "bottom")
    right = n2.diff.right + 300

    # one implant over the nfet row (nsd.2)
    grow = R["implant.enclose_diff"]
    rect(cell, "nsdm", cascode.diff.left - grow, y - grow, n2.diff.right + grow, n2.diff.top + grow)
    rect(cell, "nsdm", cascode.diff.left - grow, y - grow, minus.diff.right + grow, minus.diff.top + grow)

    # VSS tap along the bottom
    vss = draw_tap_strip(cell, 0, 0, right, TAP_WIDTH, "p")
    for device in (n1, n2):
        strip = device.source[0]
        rect(cell, "li1", strip.left, TAP_WIDTH // 2 - R["licon.size"] // 2, strip.right, strip.top)

    # VDD tap over the pfets, in one well with them
    # difftap.3 between the pfet diffusion and the tap
    tap_bottom = p1.diff.top + R["diff.space"]
    well = R["nwell.enclose_pdiff"]
    vdd = draw_tap_strip(cell, p1.diff.left, tap_bottom, p2.diff.right, tap_bottom + TAP_WIDTH, "n")
    rect(cell, "nwell", p1.diff.left - well, p1.diff.bottom - well,
         p2.diff.right + well, tap_bottom + TAP_WIDTH + R["nwell.enclose_ntap"])
    rect(cell, "psdm", p1.diff.left - grow, p1.diff.bottom - grow, p2.diff.right + grow, p2.diff.top + grow)
    rect(cell, "nsdm", cascode.diff.left - grow, tap_bottom - grow, p1.diff.left, tap_bottom + TAP_WIDTH + grow)
    tap_li = tap_bottom + TAP_WIDTH // 2 + R["licon.size"] // 2
    for device in (p1, p2):
        strip = device.source[0]
        rect(cell, "li1", strip.left, strip.bottom, strip.right, tap_li)

    # X joins the cascode drain and the switch sources
    track_x = y + 300
    strips = cascode.drain + plus.source + minus.source
    for strip in strips:
        mcon_at(cell, centre_x(strip), track_x)
    met1_bar(cell, strips[0].left - 60, strips[-1].right + 60, track_x)

    # UNIT joins the cascode sources and leaves upwards on met2
    track_unit = track_x + 500
    for strip in cascode.source:
        mcon_at(cell, centre_x(strip), track_unit)
    met1_bar(cell, cascode.source[0].left - 60, cascode.source[-1].right + 60, track_unit)
    unit_x = centre_x(cascode.source[0])
    via_stack(cell, unit_x, track_unit, "met1", "met2")

    # switch drains leave downwards on met2
    outputs = {}
    drain_y = track_unit + 500
    for port, device in (("OUTP", plus), ("OUTN", minus)):
        column = centre_x(device.drain[0])
        via_stack(cell, column, drain_y, "li1", "met2")
        outputs[port] = met2_line(cell, column, drain_y, column, MET2_TRACK // 2)

    # cascode gate leaves downwards on met2
    gate_centre = cascode.gate_licons[-1].center()
    via_stack(cell, gate_centre.x, gate_centre.y, "li1", "met2", li_along="x")
    outputs["VCAS"] = met2_line(cell, gate_centre.x, gate_centre.y, gate_centre.x, MET2_TRACK // 2)

    # driver input D, from the shared gate of N1 and P1, out to the left
    d_x = n1.diff.left - 200
    rect(cell, "li1", d_x - 165, n1.gate.bottom, n1.gate.right, n1.gate.top)
    via_stack(cell, d_x, gate_y, "li1", "met2", li_along="x")
    outputs["D"] = met2_line(cell, d_x, gate_y, d_x, MET2_TRACK // 2)

    # driver drains joined on met1, DN and DP
    lines = {}
    low_y = on_grid(n1.diff.center().y)
    high_y = on_grid(p1.diff.center().y)
    for net, nfet, pfet in (("DN", n1, p1), ("DP", n2, p2)):
        column = centre_x(nfet.drain[0])
        low = via_stack(cell, column, low_y, "li1", "met1")["met1"]
        high = via_stack(cell, column, high_y, "li1", "met2")["met1"]
        rect(cell, "met1", low.left, low.bottom, low.right, high.top)
        lines[net] = (column, high_y)

    # DN drives the second inverter through its gate pad
    stub_x = n2.gate.left - 170 - 85
    rect(cell, "li1", stub_x - 85, n2.gate.bottom, n2.gate.right, n2.gate.top)
    mcon_at(cell, stub_x, gate_y)
    column = lines["DN"][0]
    met1_bar(cell, column, stub_x + 145, gate_y)

    # DN and DP run on met2 above the row to the switch gates
    top_row = max(plus.gate.top, vdd.top)
    dn_y = top_row + 500
    dp_y = dn_y + 500
    for net, device, line_y in (("DN", minus, dn_y), ("DP", plus, dp_y)):
        column, start = lines[net]
        target = device.gate_licons[0].center()
        via_stack(cell, target.x, target.y, "li1", "met2", li_along="x")
        met2_line(cell, column, start, column, line_y)
        met2_line(cell, column, line_y, target.x, line_y)
        met2_line(cell, target.x, line_y, target.x, target.y)

    height = dp_y + MET2_TRACK // 2 + 200
    outputs["UNIT"] = met2_line(cell, unit_x, track_unit, unit_x, height - MET2_TRACK // 2)
    outputs["VSS"] = vss
    outputs["VDD"] = vdd
    return SwitchCell(cell, right, height, outputs)
