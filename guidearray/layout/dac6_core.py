"""DAC core"""

from pathlib import Path

import klayout.db as kdb

from .. import fields
from . import jogs
from .bias import SIZES as BIAS_SIZES, draw_bias
from .cs_array import CsArray
from .current import check_cuts, check_width
from .draw import OVERLAP, cut_column, cut_row, pin, rect
from .loads import draw_load_pair
from .netlist import continued
from .rules import LayoutError, RULES as R, up_to_grid
from .sw_row import draw_switch_row
from .tap import TAP_WIDTH
from .vias import via_stack

NAME = "dac6_core"

# full-scale current of OUTP or OUTN in uA
FULL_SCALE = 630

# The VSS strap runs down the left edge on met1, from the array's guard ring to the ring of the loads, over
# the met1 corner of the array's ring.
STRAP = 300
STRAP_X = 185

# Wires that join the blocks. The met3 tracks above the bias are 0.5 um wide at a 0.9 um pitch, and the
# OUTN line along the bottom edge is 1.4 um wide, which holds three rows of via3 under the OUTN trunk.
WIRE = 500
WIRE_PITCH = 900
OUTN_LINE = 1400
MET2_STUB = 300

# Blocks keep 0.4 um from each other and from the wires between them.
GAP = 400

# The shield over IREF and VCAS starts a met3 space above the loads, whose pins reach their top edge, and
# overlaps the bias's own plate, which stops 0.15 um inside the block. It reaches at least 1 um past the
# outermost drives, and the lines under it keep 0.55 um inside its lower edge.
SHIELD_MARGIN = 150
SHIELD_OVERHANG = 1000

# The switch row is tried at every offset from the left edge on this step, and the one that needs the
# fewest jog tracks is kept.
OFFSET_STEP = 20

BLOCKS = ("cs_array_hex", "sw_row", "dac6_bias", "dac6_loads")

# the static sweep of the core on its two extractions, written by tests/compare_extractions.py
EXTRACTIONS = Path(__file__).resolve().parent.parent.parent / "doc" / "dac6_core_extractions.json"
KICK = Path(__file__).resolve().parent.parent.parent / "doc" / "dac6_core_kick.json"
EXTRACTION_KEYS = ("commit", "c_full_scale_ua", "c_peak_inl_lsb", "rc_full_scale_ua", "rc_peak_inl_lsb",
                   "largest_inl_difference_lsb")


def extraction_section(path=EXTRACTIONS):
    """The section of the core's page that compares the static sweeps on its two extractions."""
    top = fields.read(path, LayoutError, "comparison of the two extractions",
                      missing="no such comparison of the two extractions (run tests/compare_extractions.py)")
    found = {key: top[key].number(low=0) for key in EXTRACTION_KEYS if key != "commit"}
    found["commit"] = top["commit"].text()
    if not found["commit"]:
        top["commit"].fail("is empty, but must name the commit the comparison was made on")
    return [
        "## Extraction",
        "",
        "Signoff extracts the core with capacitance only. The static sweep at tt without mismatch gives nearly the "
        "same figures on the netlist with resistance, with its capacitors left out, which is exact at DC.",
        "",
        "| Netlist | Full scale (uA) | Peak INL (LSB) |",
        "|---|---|---|",
        f"| `rc`, capacitors left out | {found['rc_full_scale_ua']:.1f} | {found['rc_peak_inl_lsb']:.4f} |",
        f"| `c` | {found['c_full_scale_ua']:.1f} | {found['c_peak_inl_lsb']:.4f} |",
        "",
        f"The two differ by at most {found['largest_inl_difference_lsb']:.4f} LSB of INL at any code. "
        f"`tests/compare_extractions.py` made these figures on commit {found['commit']} and wrote them to "
        "`doc/dac6_core_extractions.json`. It is rerun whenever the core's wiring changes.",
        "",
    ]


def kick_section(path=KICK, bias_block=None):
    """The section of the core's page on the bias nets, with the kick bench's figures on each layout tried.

    bias_block is the drawn bias's (width, height) in nm.
    """
    top = fields.read(path, LayoutError, "kick figures of the layouts tried",
                      missing="no such record of the kick figures of the layouts tried")
    lines = [
        "## Bias nets",
        "",
        "The drives run on met4 from the bottom edge to the switch row, over the bias and the tracks that join it "
        "to the array and the switch row. They cannot go round the bias, because the decoder below the core feeds "
        "them straight up across nearly its whole width. IREF and VCAS therefore run on met2 in those tracks, and "
        "a met3 plate on VSS covers them and the whole bias block, so the drives couple into the plate. The "
        "decoupling fills the "
        f"width beside the loads in two rows with a p tap between them, {gate_area('decap_iref'):,.0f} um2 of gate "
        f"on IREF and {gate_area('decap_vcas'):,.0f} um2 on VCAS"
        + (f", and the bias block with its ring takes {bias_block[0] * bias_block[1] / 1e6:,.0f} um2."
           if bias_block else "."),
        "",
        "| Layout | Drives to IREF (fF) | Drives to VCAS (fF) | Decoupling of IREF and VCAS (um2 of gate) | "
        "Kick at tt, ss, ff (LSB) | Run |",
        "|---|---|---|---|---|---|",
    ]
    for option in top["options"].items(least=1):
        kick = option["kick_lsb"]
        corners = ", ".join(f"{kick[corner].number(low=0):.3f}" for corner in ("tt", "ss", "ff"))
        lines.append(f"| {option['layout'].text()} | {option['drive_iref_ff'].number(low=0):.2f} | "
                     f"{option['drive_vcas_ff'].number(low=0):.2f} | {option['iref_decap_um2'].number(low=0):,.0f} and "
                     f"{option['vcas_decap_um2'].number(low=0):,.0f} | {corners} | {option['run'].text()} |")
    lines += [
        "",
        f"{top['about'].text()} The kick is the largest error of the held outputs' differential current at the "
        "samples, in LSB of two unit currents, and the goal holds it within 0.05 LSB at tt, ss and ff.",
        "",
        top["remaining"].text(),
        "",
    ]
    return lines


def gate_area(device):
    w, l, fingers = BIAS_SIZES[device]
    return w * l * fingers


def ports(units):
    return ["VDD", "VSS", "IREF", "LOADP", "LOADN", "OUTP", "OUTN"] + [f"D{unit}" for unit in range(units)]


class Core:
    """The analog core of dac6: the hex unit array, the switch row, the bias and the loads."""

    def __init__(self, placements, w, l):
        self.placement_path = Path(placements) / "hex.json"
        self.array = CsArray(self.placement_path, w, l)
        self.units = self.array.units
        self.figures = {}

    def spice(self, command):
        units = range(self.units)
        unit_nets = [f"U{unit}" for unit in units]
        drives = [f"D{unit}" for unit in units]
        lines = [f"* {NAME}: generated by {command} (guidearray/layout/dac6_core.py) from {self.placement_path}, "
                 "do not edit",
                 "* unit array, switch row, cascode bias and loads"]
        lines += [f".include {block}.spice" for block in BLOCKS]
        lines += continued(f".subckt {NAME}", ports(self.units))
        lines += continued("XARRAY", ["VSS", "IREF"] + unit_nets + ["cs_array_hex"])
        lines += continued("XROW", ["VDD", "VSS", "VCAS", "OUTP", "OUTN"] + unit_nets + drives + ["sw_row"])
        lines += ["XBIAS IREF VCAS VDD VSS dac6_bias",
                  "XLOADS LOADP LOADN OUTP OUTN VSS dac6_loads",
                  ".ends"]
        return "\n".join(lines) + "\n"

    def report(self, command):
        """Area of the core band by band, against the floorplan estimate, with the two levers below it."""
        figures = self.figures
        width, bands = figures["width"], figures["bands"]
        height = sum(bands.values())
        area = width * height / 1e6
        array_w, array_h = figures["array"]["array"]
        channel_h = figures["array"]["channel"][1]
        split, split_pitch, _, _ = self.array.both_edges_estimate()
        split_w, split_h = self.array.split_array
        rows = [("array with dummy and guard rings", width, array_h),
                (f"channel, {self.units} met3 trunks and the unit pins", width, channel_h),
                (f"jog band, {figures['jog_tracks']} met3 tracks", width, bands["jog band"]),
                ("switch row, 63 switch cells in 7 rows of 9", width, bands["switch row"]),
                ("tracks joining the switch row to the bias", width, bands["join tracks"]),
                ("bias and the load pair", width, bands["loads and bias"]),
                ("OUTN line along the bottom edge", width, bands["OUTN line"])]
        trunk = R["met3.pitch"] * width / 1e6
        below = sum(bands[name] for name in ("OUTN line", "loads and bias", "join tracks", "switch row",
                                             "jog band"))
        split_area = max(split_w, figures["row"][0] + figures["row_x"]) * (below + split_h + 2 * channel_h) / 1e6
        row_w, row_h = figures["row"]
        loads_w, loads_h = figures["loads"]
        bias_w, bias_h = figures["bias"]
        lines = [
            f"<!-- generated by {command} (guidearray/layout/dac6_core.py) from {self.placement_path.as_posix()}, "
            "do not edit -->",
            "",
            f"# Core {NAME}",
            "",
            f"`{NAME}` stacks the hex unit array with its channel, the switch row, and the bias and the two loads "
            f"across the array's width, so the core is as wide as the array, {width / 1000:.2f} um, and "
            f"{height / 1000:.2f} um tall, {area:,.0f} um2 against the limit of 20,000 um2 and the floorplan "
            "estimate of about 17,100 um2. Every band spans the core's width.",
            "",
            "| Band, from the top | Height (um) | Area (um2) |",
            "|---|---|---|",
        ]
        for name, band_w, band_h in rows:
            lines.append(f"| {name} | {band_h / 1000:.2f} | {band_w * band_h / 1e6:,.0f} |")
        lines += [
            f"| core | {height / 1000:.2f} | {area:,.0f} |",
            "",
            "Inside the bands the blocks leave room unused.",
            "",
            "| Block | Width (um) | Height (um) | Area (um2) |",
            "|---|---|---|---|",
            f"| array with dummy and guard rings | {array_w / 1000:.2f} | {array_h / 1000:.2f} | "
            f"{array_w * array_h / 1e6:,.0f} |",
            f"| switch row | {row_w / 1000:.2f} | {row_h / 1000:.2f} | {row_w * row_h / 1e6:,.0f} |",
            f"| load pair with its guard ring | {loads_w / 1000:.2f} | {loads_h / 1000:.2f} | "
            f"{loads_w * loads_h / 1e6:,.0f} |",
            f"| bias with its guard ring | {bias_w / 1000:.2f} | {bias_h / 1000:.2f} | {bias_w * bias_h / 1e6:,.0f} |",
            "",
            "## Levers",
            "",
            f"Each trunk of the channel takes one met3 pitch of its height, {trunk:.1f} um2 across the core. Every "
            f"unit's segments lie on both sides of the centroid, so every trunk crosses the middle of the channel and "
            f"no two trunks can share a track. A channel with half the trunks (two trunk metals, for example) would "
            f"save about {self.units // 2 * trunk:,.0f} um2.",
            "",
            f"The drain tracks set the array's pitch ({self.array.placement['pitch_nm'][0]} nm against a segment cell "
            f"of {self.array.placement['pitch_source']['cell_nm'][0]} nm). With the drains above the centroid led to a "
            f"second channel over the array, the busiest column would need {split} tracks and a pitch of "
            f"{split_pitch} nm, and the array with its side tracks would be about {split_w / 1000:.1f} by "
            f"{split_h / 1000:.1f} um. The second channel needs a trunk for every unit too, so the core would come "
            f"to about {split_area:,.0f} um2, a saving of about {area - split_area:,.0f} um2. That routing is not "
            "drawn.",
            "",
            *extraction_section(),
            *kick_section(bias_block=figures["bias"]),
            "## Ports",
            "",
            "| Port | Layer | Where |",
            "|---|---|---|",
            "| `D0` to `D62` | met4 | bottom edge, in the order of the switch row's columns |",
            "| `OUTN` | met3 | the line along the bottom edge, at its right end |",
            "| `OUTP` | met4 | the switch row's OUTP trunk where it lands on the loads |",
            "| `LOADP`, `LOADN` | met3 | top ends of the loads |",
            "| `IREF` | met2 | the array's IREF strap above the bias tracks |",
            "| `VDD` | met4 | foot of the switch row's VDD trunk |",
            "| `VSS` | met1 | the strap down the left edge, joining the rings of the array and the loads |",
            "",
            "The drives leave the bottom edge from left to right in this order.",
            "",
            "| Place | Drive | x (um) |",
            "|---|---|---|",
        ]
        for place, (x, name) in enumerate(figures["drives"]):
            lines.append(f"| {place} | `{name}` | {x / 1000:.3f} |")
        return "\n".join(lines) + "\n"


def place(top, block, x, y):
    """Place a block with its lower left corner at (x, y) and return its pins moved there."""
    top.insert(kdb.CellInstArray(block.cell.cell_index(), kdb.Trans(x, y)))
    return {port: (metal, box.moved(x, y)) for port, (metal, box) in block.pins.items()}


def draw_core(core, layout):
    """Draw the core as a new top cell and return it, with the heights of its bands in core.figures."""
    top = layout.create_cell(NAME)
    array_cell = core.array.draw(layout)
    box = array_cell.bbox()
    array_x = -box.left
    order = [int(name[1:]) for _, name, _ in core.array.figures["pins"]]
    row = draw_switch_row(layout, order)
    bias = draw_bias(layout)
    loads = draw_load_pair(layout)
    width = box.width()
    if max(row.width, loads.width + GAP + bias.width) > width:
        raise LayoutError(f"the switch row or the bias and loads are wider than the array's {width} nm")

    # stack the bands from the bottom edge
    outn_y = (R["met3.space"], R["met3.space"] + OUTN_LINE)
    loads_y = outn_y[1] + GAP
    band_top = loads_y + max(loads.height, bias.height)
    shield_bottom = band_top + R["met3.space"]
    tracks = {"IREF": shield_bottom + SHIELD_MARGIN + GAP + WIRE // 2}
    tracks["VDD"] = tracks["IREF"]
    tracks["VCAS"] = tracks["IREF"] + WIRE_PITCH
    tracks["VSS"] = tracks["VCAS"] + WIRE_PITCH
    row_y = tracks["VSS"] + WIRE // 2 + GAP
    row_top = row_y + row.height

    # Find the row's offset that needs the fewest jogs. The row keeps clear of the IREF strap, and its OUTP
    # trunk overlaps the loads' OUTP strap by 1.2 um, room for a column of via3.
    iref = core.array.pin_boxes["IREF"][1].moved(array_x, 0)
    pins = [(x + array_x, name, metal) for x, name, metal in core.array.figures["pins"]]
    outp_trunk = row.pins["OUTP"][1]
    least = max(iref.right + R["met2.space"] + GAP, loads.pins["OUTP"][1].left + 3 * GAP - outp_trunk.right)
    best = None
    for offset in range(up_to_grid(least, OFFSET_STEP), width - row.width + 1, OFFSET_STEP):
        inputs = {name: box.center().x + offset for name, (metal, box) in row.pins.items() if name.startswith("U")}
        try:
            planned, count = jogs.plan(pins, inputs)
        except LayoutError:
            continue
        if best is None or count < best[0]:
            best = (count, offset, planned)
    if best is None:
        raise LayoutError("no offset of the switch row lets the unit pins jog to its inputs")
    count, row_x, planned = best
    band = jogs.band_height(count)
    array_y = row_top + band - box.bottom

    # place the blocks
    top.insert(kdb.CellInstArray(array_cell.cell_index(), kdb.Trans(array_x, array_y)))
    iref = iref.moved(0, array_y)
    row_pins = place(top, row, row_x, row_y)
    loads_pins = place(top, loads, 0, loads_y)
    bias_x = width - bias.width
    bias_pins = place(top, bias, bias_x, band_top - bias.height)
    jogs.draw(top, planned, row_top + band + OVERLAP, row_top - OVERLAP)

    # run the drives down to the bottom edge
    drives = []
    for unit in range(core.units):
        metal, drive = row_pins[f"D{unit}"]
        line = rect(top, metal, drive.left, 0, drive.right, drive.top)
        pin(top, metal, f"D{unit}", kdb.Box(line.left, 0, line.right, drive.height()))
        drives.append((line.center().x, f"D{unit}"))

    # join the VSS rings of the array and the loads with a strap down the left edge
    ring = core.array.ring.moved(array_x, array_y)
    strap = rect(top, "met1", STRAP_X, loads_y + loads.height // 2, STRAP_X + STRAP, ring.bottom + TAP_WIDTH // 2)

    # Lead IREF and VCAS to the bias on met2 and VDD on met1, each pin to the left of the next line's
    # pin so that no stub crosses a line of its own layer, and VSS on met3 above them.
    iref_line = rect(top, "met2", iref.left, tracks["IREF"] - WIRE // 2, iref.right, iref.bottom + OVERLAP)
    layers = {"IREF": "met2", "VDD": "met1", "VCAS": "met2", "VSS": "met3"}
    ends = {"IREF": (iref_line.left, bias_pins["IREF"][1].right),
            "VDD": (bias_pins["VDD"][1].left, row_pins["VDD"][1].right),
            "VCAS": (row_pins["VCAS"][1].left, bias_pins["VCAS"][1].right),
            "VSS": (strap.left, bias_pins["VSS"][1].right)}
    for net, (left, right) in ends.items():
        rect(top, layers[net], left, tracks[net] - WIRE // 2, right, tracks[net] + WIRE // 2)

    # climb from each bias pin to its line on met2
    for net in ("IREF", "VDD", "VCAS", "VSS"):
        metal, target = bias_pins[net]
        middle = target.center().x
        rect(top, "met2", middle - MET2_STUB // 2, target.top - OVERLAP, middle + MET2_STUB // 2,
             tracks[net] + WIRE // 2)
    via_stack(top, bias_pins["VDD"][1].center().x, tracks["VDD"], "met1", "met2")
    via_stack(top, bias_pins["VSS"][1].center().x, tracks["VSS"], "met2", "met3")

    # drop the switch row's trunks onto their lines
    stacks = {}
    for net in ("VDD", "VCAS", "VSS"):
        metal, trunk = row_pins[net]
        rect(top, "met4", trunk.left, tracks[net] - WIRE // 2, trunk.right, trunk.bottom + OVERLAP)
        if net == "VSS":
            cut_row(top, "via3", trunk.left + 100, trunk.right - 100, tracks[net])
        else:
            stacks[net] = via_stack(top, trunk.center().x, tracks[net], layers[net], "met4")["met3"]
    via_stack(top, STRAP_X + STRAP // 2, tracks["VSS"], "met1", "met3")

    # Shield IREF and VCAS from the drives with a met3 plate on VSS, joined to the VSS line and to the
    # bias's own plate. The plate stops a met3 space short of the via stacks at the trunks.
    space = R["met3.space_wide"]
    shield_left = stacks["VCAS"].right + space
    shield_right = stacks["VDD"].left - space
    rect(top, "met3", shield_left, shield_bottom, shield_right, tracks["VSS"] + WIRE // 2)
    rect(top, "met3", bias_x + SHIELD_MARGIN, band_top - 2 * SHIELD_MARGIN, shield_right,
         shield_bottom + SHIELD_MARGIN)
    drive_boxes = [row_pins[f"D{unit}"][1] for unit in range(core.units)]
    drive_span = (min(box.left for box in drive_boxes), max(box.right for box in drive_boxes))
    if shield_left > drive_span[0] - SHIELD_OVERHANG or shield_right < drive_span[1] + SHIELD_OVERHANG:
        raise LayoutError(f"the shield over IREF and VCAS from {shield_left} to {shield_right} nm does not reach "
                          f"{SHIELD_OVERHANG} nm past the drives from {drive_span[0]} to {drive_span[1]} nm")

    # lead OUTP down onto the loads' OUTP strap, and OUTN along the bottom edge
    metal, trunk = row_pins["OUTP"]
    target = loads_pins["OUTP"][1]
    rect(top, "met4", trunk.left, target.bottom, trunk.right, trunk.bottom + OVERLAP)
    column = (max(trunk.left, target.left) + trunk.right) // 2
    cuts = cut_column(top, "via3", column, target.bottom + 100, target.top - 100)
    check_cuts("OUTP onto the loads", "via3", cuts, FULL_SCALE)
    outp = kdb.Box(trunk.left, target.bottom, trunk.right, target.top)
    metal, trunk = row_pins["OUTN"]
    target = loads_pins["OUTN"][1]
    line = rect(top, "met3", target.left, outn_y[0], trunk.right, outn_y[1])
    rect(top, "met3", target.left, outn_y[1] - OVERLAP, target.right, target.bottom + OVERLAP)
    rect(top, "met4", trunk.left, outn_y[0], trunk.right, trunk.bottom + OVERLAP)
    cuts = 0
    for y in range(outn_y[0] + 100, outn_y[1] - 300 + 1, 400):
        cuts += cut_row(top, "via3", trunk.left + 100, trunk.right - 100, y + 100)
    check_cuts("OUTN onto its line", "via3", cuts, FULL_SCALE)
    check_width("OUTN line", "met3", OUTN_LINE, FULL_SCALE)

    # label the ports
    pin(top, "met3", "LOADP", loads_pins["LOADP"][1])
    pin(top, "met3", "LOADN", loads_pins["LOADN"][1])
    pin(top, "met4", "OUTP", outp)
    pin(top, "met3", "OUTN", kdb.Box(line.right - 1000, line.bottom, line.right, line.top))
    pin(top, "met4", "VDD", row_pins["VDD"][1])
    pin(top, "met2", "IREF", kdb.Box(iref_line.left, iref_line.bottom, iref_line.right, iref_line.bottom + 500))
    pin(top, "met1", "VSS", kdb.Box(strap.left, tracks["VSS"] - 1000, strap.right, tracks["VSS"] - 500))

    core.figures = {"bands": {
        "OUTN line": outn_y[1] + GAP,
        "loads and bias": band_top - loads_y,
        "join tracks": row_y - band_top,
        "switch row": row.height,
        "jog band": band,
        "array and channel": box.height(),
    }, "width": width, "jog_tracks": count, "row_x": row_x,
        "array": core.array.figures, "row": (row.width, row.height), "loads": (loads.width, loads.height),
        "bias": (bias.width, bias.height),
        "drives": sorted(drives),
        "probes": {"VCAS": ("met2", bias_pins["VCAS"][1].center())},
        "row_box": kdb.Box(row_x, row_y, row_x + row.width, row_top)}
    return top

