"""Switch cell layout"""

from dataclasses import dataclass, field

import klayout.db as kdb

from .draw import centre_x, cut, rect
from .mosfet import draw_mosfet, gate_contact_offset
from .rules import RULES as R, on_grid
from .tap import TAP_WIDTH, draw_tap_strip
from .vias import LI1_PAD_LENGTH, MET1_TRACK, via_stack

PORTS = ("UNIT", "D", "VCAS", "OUTP", "OUTN", "VDD", "VSS")

# Sizes in um, as in cells/sw_cell.spice; the wide devices are drawn as two fingers
SIZES = {
    "cascode": (2, 0.5, 2),
    "switch": (2, 0.15, 2),
    "driver_n": (0.42, 0.15, 1),
    "driver_p": (0.84, 0.15, 1),
}

# Devices keep 0.3 um from the sides of the cell. Beside another switch cell, the driver's well is then
# 0.385 um from the next cascode, where difftap.9 asks for 0.34 um. Two cells that abut leave their nsdm
# 0.35 um apart, where nsd.2 asks for 0.38 um, so the switch row sets them 30 nm apart.
EDGE = 300

# The nfet row starts 0.29 um above the VSS tap, where difftap.3 asks for 0.27 um.
NFET_BOTTOM = 700

# Devices in a row are 0.4 um apart, where difftap.3 asks for 0.27 um.
GAP = 400

# The first met1 track runs 0.3 um above the bottom of the nfet diffusion. Tracks are 0.5 um apart,
# which leaves at least 0.195 um between a track and a via pad, where m1.2 and m2.2 ask for 0.14 um.
FIRST_TRACK = 300
TRACK_PITCH = 500

# met2 wires are 0.3 um wide, so that a square end of wire meets the area rule m2.6 on its own.
MET2_TRACK = 300

# The D via stack sits 0.2 um left of the first inverter's diffusion, clear of its contact columns.
D_OFFSET = 200

# The DN mcon keeps 0.17 um from the second inverter's gate pad, so that its met1 bar ends
# 0.345 um from the DP column.
DN_OFFSET = 170

# The cell ends 0.2 um above the DP track.
TOP_MARGIN = 200

# VCAS runs on a met2 column from the bottom edge to the top, 0.58 um right of UNIT. In the switch row the
# columns of stacked cells join, and the column lies midway between the first and second met4 tracks over
# the cell, so the drives pass beside the column and over VCAS only at the cascode gate's via pad. Midway
# between the second and third tracks, next to the DP column, the extracted core had 14.1 fF from the
# drives and DP less DN into VCAS, against 9.9 fF here.
VCAS_OFFSET = 580

# The VSS tap carries a contact every 2 um rather than a full row. With a full row, the extracted switch
# row had 32,700 resistors on VSS, which made one operating point of the core take minutes.
VSS_TAP_STEP = 2000


@dataclass
class SwitchCell:
    cell: kdb.Cell
    width: int
    height: int
    pins: dict = field(default_factory=dict)


def met1_bar(cell, x0, x1, y):
    """Horizontal met1 track of MET1_TRACK height centred at y."""
    return rect(cell, "met1", x0, y - MET1_TRACK // 2, x1, y + MET1_TRACK // 2)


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

    # draw the nfet row
    x = EDGE
    cascode = draw_mosfet(cell, "nfet_01v8", *SIZES["cascode"][:2], SIZES["cascode"][2], x, y, "top")
    x = cascode.diff.right + GAP
    plus = draw_mosfet(cell, "nfet_01v8", *SIZES["switch"][:2], SIZES["switch"][2], x, y, "top")
    x = plus.diff.right + GAP
    minus = draw_mosfet(cell, "nfet_01v8", *SIZES["switch"][:2], SIZES["switch"][2], x, y, "top")

    # draw the driver nfets, their well clear of the switch diffusion (difftap.9)
    x = minus.diff.right + R["nwell.space_ndiff"] + R["nwell.width"] // 2
    n1 = draw_mosfet(cell, "nfet_01v8", *SIZES["driver_n"][:2], 1, x, y, "top")
    x = n1.diff.right + GAP
    n2 = draw_mosfet(cell, "nfet_01v8", *SIZES["driver_n"][:2], 1, x, y, "top")

    # draw the pfets above, sharing each nfet's gate contact
    gate_y = n1.gate.center().y
    p_bottom = gate_y + gate_contact_offset("pfet_01v8")
    p1 = draw_mosfet(cell, "pfet_01v8", *SIZES["driver_p"][:2], 1, n1.diff.left, p_bottom, "bottom")
    p2 = draw_mosfet(cell, "pfet_01v8", *SIZES["driver_p"][:2], 1, n2.diff.left, p_bottom, "bottom")
    right = n2.diff.right + EDGE

    # cover the nfet row with one implant (nsd.2)
    grow = R["implant.enclose_diff"]
    rect(cell, "nsdm", cascode.diff.left - grow, y - grow, n2.diff.right + grow, n2.diff.top + grow)
    rect(cell, "nsdm", cascode.diff.left - grow, y - grow, minus.diff.right + grow, minus.diff.top + grow)

    # draw the VSS tap along the bottom
    vss = draw_tap_strip(cell, 0, 0, right, TAP_WIDTH, "p", step=VSS_TAP_STEP)
    for device in (n1, n2):
        strip = device.source[0]
        rect(cell, "li1", strip.left, TAP_WIDTH // 2 - R["licon.size"] // 2, strip.right, strip.top)

    # draw the VDD tap over the pfets, in one well with them (difftap.3 to the pfets)
    tap_bottom = p1.diff.top + R["diff.space"]
    well = R["nwell.enclose_pdiff"]
    vdd = draw_tap_strip(cell, p1.diff.left, tap_bottom, p2.diff.right, tap_bottom + TAP_WIDTH, "n")
    rect(cell, "nwell", p1.diff.left - well, p1.diff.bottom - well,
         p2.diff.right + well, tap_bottom + TAP_WIDTH + R["nwell.enclose_ntap"])
    rect(cell, "psdm", p1.diff.left - grow, p1.diff.bottom - grow, p2.diff.right + grow, p2.diff.top + grow)

    # Join the nsdm of the nfet row to the VDD tap's. No rule asks for this strip (the cell passes DRC
    # without it), so it only keeps the implant in one piece.
    rect(cell, "nsdm", cascode.diff.left - grow, tap_bottom - grow, p1.diff.left, tap_bottom + TAP_WIDTH + grow)

    # tie the pfet sources to the VDD tap
    tap_li = tap_bottom + TAP_WIDTH // 2 + R["licon.size"] // 2
    for device in (p1, p2):
        strip = device.source[0]
        rect(cell, "li1", strip.left, strip.bottom, strip.right, tap_li)

    # join the cascode drain and the switch sources on X
    track_x = y + FIRST_TRACK
    end = R["met1.enclose_mcon_end"]
    strips = cascode.drain + plus.source + minus.source
    for strip in strips:
        cut(cell, "mcon", centre_x(strip), track_x)
    met1_bar(cell, strips[0].left - end, strips[-1].right + end, track_x)

    # join the cascode sources on UNIT and lead it upwards on met2
    track_unit = track_x + TRACK_PITCH
    for strip in cascode.source:
        cut(cell, "mcon", centre_x(strip), track_unit)
    met1_bar(cell, cascode.source[0].left - end, cascode.source[-1].right + end, track_unit)
    unit_x = centre_x(cascode.source[0])
    via_stack(cell, unit_x, track_unit, "met1", "met2")

    # lead the switch drains downwards on met2
    outputs = {}
    drain_y = track_unit + TRACK_PITCH
    for port, device in (("OUTP", plus), ("OUTN", minus)):
        column = centre_x(device.drain[0])
        via_stack(cell, column, drain_y, "li1", "met2")
        outputs[port] = met2_line(cell, column, drain_y, column, MET2_TRACK // 2)

    # lead the cascode gate across to the VCAS column
    gate_centre = cascode.gate_licons[-1].center()
    via_stack(cell, gate_centre.x, gate_centre.y, "li1", "met2", li_along="x")
    vcas_x = unit_x + VCAS_OFFSET
    met2_line(cell, gate_centre.x, gate_centre.y, vcas_x, gate_centre.y)

    # lead the driver input D from the shared gate of N1 and P1 out to the left
    d_x = n1.diff.left - D_OFFSET
    rect(cell, "li1", d_x - LI1_PAD_LENGTH // 2, n1.gate.bottom, n1.gate.right, n1.gate.top)
    via_stack(cell, d_x, gate_y, "li1", "met2", li_along="x")
    outputs["D"] = met2_line(cell, d_x, gate_y, d_x, MET2_TRACK // 2)

    # join the driver drains on met1 as DN and DP
    lines = {}
    low_y = on_grid(n1.diff.center().y)
    high_y = on_grid(p1.diff.center().y)
    for net, nfet, pfet in (("DN", n1, p1), ("DP", n2, p2)):
        column = centre_x(nfet.drain[0])
        low = via_stack(cell, column, low_y, "li1", "met1")["met1"]
        high = via_stack(cell, column, high_y, "li1", "met2")["met1"]
        rect(cell, "met1", low.left, low.bottom, low.right, high.top)
        lines[net] = (column, high_y)

    # drive the second inverter from DN through its gate pad
    half = R["mcon.size"] // 2
    stub_x = n2.gate.left - DN_OFFSET - half
    rect(cell, "li1", stub_x - half, n2.gate.bottom, n2.gate.right, n2.gate.top)
    cut(cell, "mcon", stub_x, gate_y)
    column = lines["DN"][0]
    met1_bar(cell, column, stub_x + MET1_TRACK // 2, gate_y)

    # run DN and DP on met2 above the row to the switch gates
    top_row = max(plus.gate.top, vdd.top)
    dn_y = top_row + TRACK_PITCH
    dp_y = dn_y + TRACK_PITCH
    for net, device, line_y in (("DN", minus, dn_y), ("DP", plus, dp_y)):
        column, start = lines[net]
        target = device.gate_licons[0].center()
        via_stack(cell, target.x, target.y, "li1", "met2", li_along="x")
        met2_line(cell, column, start, column, line_y)
        met2_line(cell, column, line_y, target.x, line_y)
        met2_line(cell, target.x, line_y, target.x, target.y)

    # lead UNIT out at the top, and run the VCAS column from edge to edge
    height = dp_y + MET2_TRACK // 2 + TOP_MARGIN
    outputs["UNIT"] = met2_line(cell, unit_x, track_unit, unit_x, height - MET2_TRACK // 2)
    outputs["VCAS"] = rect(cell, "met2", vcas_x - MET2_TRACK // 2, 0, vcas_x + MET2_TRACK // 2, height)
    outputs["VSS"] = vss
    outputs["VDD"] = vdd
    return SwitchCell(cell, right, height, outputs)
