"""Switch row"""

import json
import random
import re
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from guidearray import patterns
from guidearray.layout import current
from guidearray.layout.build import build, new_layout
from guidearray.layout.current import check_cuts, check_width, derating, least_cuts, least_width, limit
from guidearray.layout.rules import LAYERS, LayoutError
from guidearray.layout.segment import pitch as segment_pitch
from guidearray.layout.sw_cell import draw_sw_cell
from nets import connectivity, net_shapes
from guidearray.layout.sw_row import (FULL_SCALE, LINE, PORTS, ROW_CURRENT, TRACK, TRUNK, UNITS, array_order,
                                      bus_figures, check_buses, check_order, draw_switch_row, spice)

ROOT = Path(__file__).resolve().parent.parent
SHUFFLED = random.Random(7).sample(range(UNITS), UNITS)


def drawn(order):
    layout = new_layout()
    return layout, draw_switch_row(layout, order)


def switch_pins():
    """The switch cell's pin boxes in its own coordinates, from a cell drawn apart."""
    return draw_sw_cell(new_layout()).pins


def tracer(layout, top):
    """Flatten the block and return a function that names the net of a metal at a point."""
    l2n, layers = connectivity(layout, top)

    def net(metal, point):
        found = l2n.probe_net(layers[metal], point)
        assert found is not None, f"no {metal} at {point}"
        return found.cluster_id
    return net


def traced(order, change=None):
    """Trace every pin of a drawn row to the cells, returning the block, the net of each port and the nets of
    each cell's pins. change(layout, block) may alter the block first."""
    layout, block = drawn(order)
    if change:
        change(layout, block)
    pins = switch_pins()
    places = [instance.trans for instance in block.cell.each_inst()]
    net = tracer(layout, block.cell)
    cells = []
    for trans in places:
        cells.append({port: net("met1" if port in ("VDD", "VSS") else "met2", trans * box.center())
                      for port, box in pins.items()})
    ports = {port: net(metal, box.center()) for port, (metal, box) in block.pins.items()}
    return block, ports, cells


# pins reach their cells

def test_every_unit_pin_and_drive_reach_one_cell_and_the_same_cell():
    block, ports, cells = traced(SHUFFLED)
    used = []
    for unit in range(UNITS):
        unit_cells = [index for index, cell in enumerate(cells) if cell["UNIT"] == ports[f"U{unit}"]]
        drive_cells = [index for index, cell in enumerate(cells) if cell["D"] == ports[f"D{unit}"]]
        assert len(unit_cells) == 1, f"U{unit} reaches the UNIT pin of {len(unit_cells)} cells"
        assert drive_cells == unit_cells, f"D{unit} reaches cells {drive_cells}, U{unit} reaches {unit_cells}"
        used += unit_cells
    print(f"{UNITS} U and D pins traced to {len(set(used))} cells")
    assert sorted(used) == list(range(UNITS))


def test_shared_ports_reach_every_cell_and_ports_stay_apart():
    block, ports, cells = traced(SHUFFLED)
    for port, pin in (("OUTP", "OUTP"), ("OUTN", "OUTN"), ("VCAS", "VCAS"), ("VDD", "VDD"), ("VSS", "VSS")):
        assert all(cell[pin] == ports[port] for cell in cells), f"{port} misses a cell"
    assert len(set(ports.values())) == len(PORTS) == 131


def test_tracer_finds_a_drive_line_cut_from_its_cell():
    def cut_drive(layout, block):
        via3 = layout.layer(*LAYERS["via3"])
        x = block.pins[f"D{SHUFFLED[0]}"][1].center().x
        lowest = min((shape for shape in block.cell.shapes(via3).each() if shape.bbox().center().x == x),
                     key=lambda shape: shape.bbox().bottom)
        block.cell.shapes(via3).erase(lowest)

    _, ports, cells = traced(SHUFFLED, cut_drive)
    assert not any(cell["D"] == ports[f"D{SHUFFLED[0]}"] for cell in cells)
    assert sum(cell["D"] == ports[f"D{SHUFFLED[1]}"] for cell in cells) == 1


# size, edges and order

def test_block_fits_the_core_width_and_holds_every_shape():
    layout, block = drawn(list(range(UNITS)))
    box = block.cell.bbox()
    print(f"switch row {block.width / 1000:.3f} by {block.height / 1000:.3f} um, shapes within {box}")
    assert block.width <= 86000
    assert box.inside(kdb.Box(0, 0, block.width, block.height))
    inner = kdb.Box(0, 0, block.width, block.height).enlarged(-150, -150)
    for name in ("li1", "met1", "met2", "met3", "nwell", "tap", "diff", "nsdm"):
        shapes = kdb.Region(block.cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
        assert shapes.bbox().inside(inner), f"{name} comes within 0.15 um of an edge"
    for port, (metal, pin) in block.pins.items():
        assert metal == "met4"
        if port.startswith("U"):
            assert pin.top == block.height, port
        else:
            assert pin.bottom == 0, port


def test_side_pins_stay_clear_of_the_drive_lines():
    _, block = drawn(SHUFFLED)
    drives = [block.pins[f"D{unit}"][1] for unit in range(UNITS)]
    left, right = min(box.left for box in drives), max(box.right for box in drives)
    for port in ("OUTP", "OUTN", "VCAS", "VDD", "VSS"):
        box = block.pins[port][1]
        assert box.right + 300 <= left or box.left >= right + 300, port


@pytest.mark.parametrize("order", [list(range(UNITS)), SHUFFLED], ids=["unit order", "shuffled"])
def test_pins_follow_the_order_given(order):
    _, block = drawn(order)
    for prefix in ("U", "D"):
        boxes = sorted((block.pins[f"{prefix}{unit}"][1].center().x, unit) for unit in range(UNITS))
        assert [unit for _, unit in boxes] == order
    xs = sorted(block.pins[f"U{unit}"][1].center().x for unit in range(UNITS))
    assert min(b - a for a, b in zip(xs, xs[1:])) >= 920


def test_two_orders_give_two_pin_orders():
    _, first = drawn(list(range(UNITS)))
    _, second = drawn(SHUFFLED)
    assert first.pins["U0"][1] != second.pins["U0"][1]
    assert first.width == second.width and first.height == second.height


def test_order_comes_from_the_hex_arrays_pins(tmp_path):
    placement = patterns.place("hex", UNITS, 1, cell_nm=segment_pitch(750, 1500))
    (tmp_path / "hex.json").write_text(json.dumps(placement))
    order = array_order(tmp_path, 0.75, 1.5)
    print("array order starts", order[:7])
    assert sorted(order) == list(range(UNITS))
    assert order != list(range(UNITS))


@pytest.mark.parametrize("order, message", [
    (list(range(UNITS - 1)), "has 62 units and misses unit 62"),
    ([0] + list(range(1, UNITS - 1)) + [5], "unit 5 is repeated .* at place 62"),
    (["U0"] + list(range(1, UNITS)), "place 0 .* is 'U0', not a unit"),
    ([0.0] + list(range(1, UNITS)), "place 0 .* is 0.0, not a unit"),
    ([True] + list(range(1, UNITS)), "place 0 .* is True, not a unit"),
    (list(range(UNITS - 1)) + [63], "place 62 .* is 63, not a unit"),
    ([-1] + list(range(1, UNITS)), "place 0 .* is -1, not a unit"),
    ("0 1 2", "must be a list of the units"),
    (None, "must be a list of the units"),
])
def test_bad_order_fails_with_its_reason(layout, order, message):
    with pytest.raises(LayoutError, match=message):
        draw_switch_row(layout, order)
    assert layout.cells() == 0


def test_check_order_returns_a_list():
    assert check_order(tuple(SHUFFLED)) == SHUFFLED


# netlist

def subckt(text):
    joined = re.sub(r"\n\+", " ", text)
    header = next(line for line in joined.splitlines() if line.lower().startswith(".subckt"))
    return header.split()[1], tuple(header.split()[2:])


def test_netlist_has_one_cell_per_unit_in_unit_order():
    text = spice("guidearray layout")
    lines = text.splitlines()
    assert lines[0].startswith("* sw_row: generated by guidearray layout from guidearray/layout/sw_row.py")
    assert ".include sw_cell.spice" in lines
    assert subckt(text) == ("sw_row", PORTS)
    instances = [line for line in lines if line.startswith("X")]
    assert instances == [f"XS{unit} U{unit} D{unit} VCAS OUTP OUTN VDD VSS sw_cell" for unit in range(UNITS)]


def test_netlist_ports_are_the_layouts_and_signoffs():
    _, block = drawn(SHUFFLED)
    assert set(block.pins) == set(PORTS)
    with open(ROOT / "signoff" / "dac6.toml", "rb") as config:
        cells = {cell["name"]: cell for cell in tomllib.load(config)["cell"]}
    assert tuple(cells["sw_row"]["ports"].split()) == PORTS


def test_committed_netlist_is_the_generated_one():
    assert (ROOT / "cells" / "sw_row.spice").read_text() == spice("guidearray layout")


def test_layout_command_returns_the_netlist(tmp_path):
    placement = patterns.place("hex", UNITS, 1, cell_nm=segment_pitch(750, 1500))
    (tmp_path / "hex.json").write_text(json.dumps(placement))
    texts = {}
    layout = build("sw_row", 0.75, 1.5, tmp_path, texts)
    assert layout.top_cell().name == "sw_row"
    assert texts == {"sw_row.spice": spice("guidearray layout")}


# current density of the output buses

def test_derating_to_125_c_matches_the_hand_figure():
    # exp(0.9 / (2 * 8.617e-5) * (1 / 398.15 - 1 / 363.15)) = exp(-1.2641) = 0.2825, worked by hand
    assert derating(90) == 1
    assert derating(125) == pytest.approx(0.2825, rel=2e-3)
    assert limit("met4") == pytest.approx(1921, rel=2e-3)
    assert limit("via3") == pytest.approx(135.6, rel=2e-3)
    assert derating(27) > 1 > derating(125)


def test_least_trunk_width_matches_the_hand_figure():
    # 630 uA / 1.921 mA/um = 0.328 um, on the 5 nm grid 330 nm; met1 630 uA / 0.791 mA/um = 0.797 um, 800 nm
    assert least_width("met4", FULL_SCALE) == 330
    assert least_width("met1", FULL_SCALE) == 800


def test_width_just_under_the_least_fails():
    check_width("trunk", "met4", 330, FULL_SCALE)
    with pytest.raises(LayoutError, match="trunk: 325 nm of met4 carries 630 uA .* at least 330 nm"):
        check_width("trunk", "met4", 325, FULL_SCALE)
    wide = least_width("met3", 5000)
    check_width("bus", "met3", wide, 5000)
    with pytest.raises(LayoutError, match="above the 1.921 mA/um allowed at 125 C"):
        check_width("bus", "met3", wide - 5, 5000)


def test_one_cut_too_few_fails():
    assert least_cuts("via3", 135) == 1 and least_cuts("via3", 136) == 2
    check_cuts("join", "via3", 1, 135)
    with pytest.raises(LayoutError, match="join: 136 uA through 1 via3 is 136.0 uA a cut, above the 135.6 uA .* so it needs 2 cuts"):
        check_cuts("join", "via3", 1, 136)


@pytest.mark.parametrize("call, message", [
    (lambda: limit("met5"), "no current density for layer 'met5'"),
    (lambda: least_width("via3", 10), "'via3' is not a metal"),
    (lambda: least_cuts("met3", 10), "'met3' is not a via"),
    (lambda: least_width("met3", -1), "current in uA must be at least 0"),
    (lambda: least_width("met3", "630u"), "current in uA must be a finite number"),
    (lambda: least_width("met3", float("nan")), "current in uA must be a finite number"),
    (lambda: least_width("met3", True), "current in uA must be a finite number"),
    (lambda: derating("hot"), "temperature must be a finite number"),
    (lambda: check_width("bus", "met3", "wide", 10), "bus width in nm must be a finite number"),
    (lambda: check_cuts("join", "via3", 0, 10), "whole number of at least 1"),
    (lambda: check_cuts("join", "via3", 1.0, 10), "whole number of at least 1"),
])
def test_garbled_current_inputs_fail(call, message):
    with pytest.raises(LayoutError, match=message):
        call()


def test_drawn_buses_carry_full_scale():
    check_buses()
    figures = {piece["piece"]: piece for piece in bus_figures()}
    for piece in figures.values():
        print(f"{piece['piece']}: {piece['layer']} {piece['size']}, {piece['current']} uA, "
              f"{piece['load']:.0f} of {piece['limit']:.0f}")
        assert piece["load"] <= piece["limit"]
    assert figures["trunk"]["size"] == TRUNK and figures["trunk"]["current"] == FULL_SCALE == 630
    assert figures["row bus"]["size"] == LINE and figures["row bus"]["current"] == ROW_CURRENT == 90
    _, block = drawn(SHUFFLED)
    assert block.pins["OUTP"][1].width() == block.pins["OUTN"][1].width() == TRUNK


def test_drawn_buses_with_a_narrower_trunk_fail(monkeypatch):
    monkeypatch.setattr("guidearray.layout.sw_row.TRUNK", least_width("met4", FULL_SCALE) - 5)
    with pytest.raises(LayoutError, match="trunk of OUTP and OUTN"):
        draw_switch_row(new_layout(), SHUFFLED)


def test_drawn_unit_lines_are_met4_tracks_of_the_stated_width():
    _, block = drawn(SHUFFLED)
    assert {block.pins[f"U{unit}"][1].width() for unit in range(UNITS)} == {TRACK}


def test_drives_never_pass_over_vcas_on_met3():
    layout, block = drawn(SHUFFLED)
    l2n, layers = connectivity(layout, block.cell)

    def shapes(port, metal):
        where, box = block.pins[port]
        return net_shapes(l2n, layers, where, box.center(), metal)

    vcas = shapes("VCAS", "met3")
    drives = kdb.Region()
    for unit in range(UNITS):
        drives += shapes(f"D{unit}", "met4")
    crossed = drives & vcas
    print(f"VCAS on met3: {vcas.merged().count()} pieces, {vcas.area() / 1e6:.1f} um2; "
          f"drives on met4: {drives.area() / 1e6:.1f} um2; overlap {crossed.area()} nm2")
    assert vcas.area() > 0 and drives.area() > 0
    assert crossed.is_empty()
