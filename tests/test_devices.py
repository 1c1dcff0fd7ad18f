"""Device drawing"""

import klayout.db as kdb
import pytest

from guidearray.layout.build import build
from guidearray.layout.draw import layer
from guidearray.layout.mosfet import check_size, draw_mosfet, gate_pad_width
from guidearray.layout.rules import LAYERS, LayoutError, RULES, for_kit, to_nm
from guidearray.layout.tap import TAP_WIDTH, draw_guard_ring, draw_tap_strip
from guidearray.layout.vias import metal_pad_side, via_stack


def region(cell, name):
    return kdb.Region(cell.begin_shapes_rec(layer(cell, name)))


def gates(cell):
    """Boxes where poly crosses diffusion, merged."""
    boxes = [polygon.bbox() for polygon in (region(cell, "poly") & region(cell, "diff")).merged().each()]
    return sorted((box.width(), box.height()) for box in boxes)


# sizes at and past the kit's minimum

def test_width_just_under_minimum_fails(cell):
    with pytest.raises(LayoutError, match="difftap.2"):
        draw_mosfet(cell, "nfet_01v8", 0.415, 0.15)


def test_length_just_under_minimum_fails(cell):
    with pytest.raises(LayoutError, match="poly.1a"):
        draw_mosfet(cell, "nfet_01v8", 0.42, 0.145)


def test_minimum_device_is_drawn(cell):
    draw_mosfet(cell, "nfet_01v8", 0.42, 0.15)
    assert gates(cell) == [(150, 420)]


# drawn gate equals the request

@pytest.mark.parametrize("kind, w, l, fingers", [
    ("nfet_01v8", 2, 1, 1),
    ("nfet_01v8", 2, 0.5, 2),
    ("nfet_01v8", 0.42, 0.15, 1),
    ("pfet_01v8", 0.84, 0.15, 1),
    ("nfet_01v8", 3.05, 0.65, 3),
])
def test_drawn_gate_equals_request(cell, kind, w, l, fingers):
    device = draw_mosfet(cell, kind, w, l, fingers)
    assert gates(cell) == [(round(l * 1000), round(w * 1000))] * fingers
    assert (device.w, device.l, device.fingers) == (round(w * 1000), round(l * 1000), fingers)
    assert len(device.source) + len(device.drain) == fingers + 1


def test_pfet_sits_in_its_well(cell):
    draw_mosfet(cell, "pfet_01v8", 0.84, 0.15)
    assert (region(cell, "diff") - region(cell, "nwell")).is_empty()
    assert (region(cell, "diff") - region(cell, "psdm")).is_empty()


# larger of two sizes, in both orders

def test_pad_side_same_in_both_orders():
    assert metal_pad_side("met1", ["mcon", "via"]) == metal_pad_side("met1", ["via", "mcon"]) == 320


def test_gate_pad_takes_larger_of_gate_and_contact():
    assert gate_pad_width(150) == 270
    assert gate_pad_width(1000) == 1000


def test_pad_meets_area_rule():
    side = metal_pad_side("met3", ["via2"])
    assert side * side >= 240000


# missing and garbled parameters

@pytest.mark.parametrize("value", ["2", None, True, float("nan"), float("inf")])
def test_garbled_length_fails(value):
    with pytest.raises(LayoutError):
        to_nm(value, "W")


def test_off_grid_length_fails():
    with pytest.raises(LayoutError, match="grid"):
        to_nm(0.4213, "W")


@pytest.mark.parametrize("fingers", [0, 1.5, "2", None])
def test_garbled_fingers_fail(fingers):
    with pytest.raises(LayoutError, match="fingers"):
        check_size("nfet_01v8", 1, 0.5, fingers)


def test_missing_width_fails(cell):
    with pytest.raises(LayoutError, match="nfet_01v8 W must be a number"):
        draw_mosfet(cell, "nfet_01v8", None, 0.5)


def test_unknown_device_fails():
    with pytest.raises(LayoutError, match="unknown device"):
        check_size("nfet_03v3_nvt", 1, 0.5, 1)


def test_unknown_contact_side_fails(cell):
    with pytest.raises(LayoutError, match="top or bottom"):
        draw_mosfet(cell, "nfet_01v8", 1, 0.5, contact="left")


def test_wrong_kit_fails():
    with pytest.raises(LayoutError, match="nokit"):
        for_kit("nokit")
    assert for_kit("sky130")["poly.width"] == 150


# taps and vias

def test_tap_strip_of_wrong_width_fails(cell):
    with pytest.raises(LayoutError, match="across"):
        draw_tap_strip(cell, 0, 0, 2000, TAP_WIDTH - 5)


def test_tap_strip_of_unknown_kind_fails(cell):
    with pytest.raises(LayoutError, match="'p' or 'n'"):
        draw_tap_strip(cell, 0, 0, 2000, TAP_WIDTH, "x")


@pytest.mark.parametrize("top", ["met1", "met2", "met3", "met4"])
def test_via_stack_reaches_each_metal(cell, top):
    pads = via_stack(cell, 0, 0, "poly", top)
    assert list(pads)[0] == "poly" and list(pads)[-1] == top
    for metal in list(pads)[1:]:
        assert not region(cell, metal).is_empty()


def test_via_stack_downwards_fails(cell):
    with pytest.raises(LayoutError, match="no via stack"):
        via_stack(cell, 0, 0, "met2", "li1")


def test_via_stack_unknown_direction_fails(cell):
    with pytest.raises(LayoutError, match="x or y"):
        via_stack(cell, 0, 0, "li1", "met1", li_along="z")


def test_layer_table_has_pins_for_every_metal():
    for metal in ("li1", "met1", "met2", "met3", "met4"):
        assert metal + ".pin" in LAYERS and metal + ".label" in LAYERS


# guard ring

CONTACTS = {"licon1": ("tap", "li1"), "mcon": ("li1", "met1")}
SIZE = {"licon1": RULES["licon.size"], "mcon": RULES["mcon.size"]}
PITCH = {"licon1": SIZE["licon1"] + RULES["licon.space"], "mcon": SIZE["mcon"] + RULES["mcon.space"]}


def own(cell, name):
    """Shapes of one layer drawn in the cell itself, not in its children."""
    return kdb.Region(cell.shapes(layer(cell, name))).merged()


def hole_boxes(polygon):
    return [kdb.Polygon(list(polygon.each_point_hole(index))).bbox() for index in range(polygon.holes())]


def tap_ring(cell):
    """Return the closed tap ring of the cell as (band, inner box), or None."""
    for polygon in own(cell, "tap").each():
        if polygon.holes() == 1:
            return kdb.Region(polygon), hole_boxes(polygon)[0]
    return None


def runs_all_round(region, inner):
    """True when some polygon of the region encircles the box inner."""
    return any((kdb.Region(inner) - kdb.Region(hole)).is_empty()
               for polygon in region.merged().each() for hole in hole_boxes(polygon))


def ring_problems(cell):
    """List what keeps the cell's guard ring from being a closed ring of tap, li1 and met1 with its contacts on it."""
    found = tap_ring(cell)
    if found is None:
        return ["no closed tap ring"]
    band, inner = found
    problems = []
    for name in ("li1", "met1"):
        if not runs_all_round(own(cell, name) & band, inner):
            problems.append(f"{name} does not run all round the ring")
    for cut, (below, above) in CONTACTS.items():
        cuts = own(cell, cut) & band
        if cuts.is_empty():
            problems.append(f"no {cut} on the ring")
        for name in (below, above):
            loose = cuts - own(cell, name)
            if not loose.is_empty():
                problems.append(f"{loose.count()} {cut} not covered by {name}")
    return problems


def along_ring(middle, point):
    """Distance from the lower-left corner of the box middle, anticlockwise along its edge, to a point on it."""
    sides = {"bottom": abs(point.y - middle.bottom), "right": abs(point.x - middle.right),
             "top": abs(point.y - middle.top), "left": abs(point.x - middle.left)}
    side = min(sides, key=sides.get)
    width, height = middle.width(), middle.height()
    if side == "bottom":
        return point.x - middle.left
    if side == "right":
        return width + point.y - middle.bottom
    if side == "top":
        return width + height + middle.right - point.x
    return 2 * width + height + middle.top - point.y


def contact_gaps(cell):
    """List every contact of the ring off its centre line, and every gap between contacts wider than one pitch."""
    band, inner = tap_ring(cell)
    half = (band.bbox().width() - inner.width()) // 4
    middle = inner.enlarged(half, half)
    length = 2 * (middle.width() + middle.height())
    problems = []
    for cut in CONTACTS:
        centres = [polygon.bbox().center() for polygon in (own(cell, cut) & band).each()]
        for centre in centres:
            if min(abs(centre.x - middle.left), abs(centre.x - middle.right),
                   abs(centre.y - middle.bottom), abs(centre.y - middle.top)) > 0:
                problems.append(f"{cut} at ({centre.x}, {centre.y}) is off the ring's centre line")
        places = sorted((along_ring(middle, centre), centre) for centre in centres)
        for (place, centre), (following, _) in zip(places, places[1:] + places[:1]):
            gap = (following - place) % length - SIZE[cut]
            if gap > PITCH[cut]:
                problems.append(f"{cut} gap of {gap} nm after ({centre.x}, {centre.y})")
    return problems


def drawn_ring(name):
    """A layout holding a guard ring drawn on its own, or the unit slice with its ring."""
    if name == "unit_slice":
        layout = build("unit_slice", 2, 1)
        return layout, layout.top_cell()
    width, height = (int(size) for size in name.split("x"))
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring")
    draw_guard_ring(top, kdb.Box(0, 0, width, height))
    return layout, top


RINGS = ["5000x4000", "5100x4100", "unit_slice"]


@pytest.mark.parametrize("name", RINGS)
def test_drawn_ring_is_closed(name):
    _, top = drawn_ring(name)
    assert ring_problems(top) == []


@pytest.mark.parametrize("name", RINGS)
def test_drawn_ring_contacts_evenly_spaced(name):
    _, top = drawn_ring(name)
    assert contact_gaps(top) == []


# the ring check on planted faults, each made in a copy of a drawn ring

@pytest.mark.parametrize("name", RINGS)
def test_ring_check_reports_missing_met1(name):
    layout, top = drawn_ring(name)
    copy = layout.dup()
    planted = copy.cell(top.name)
    shapes = planted.shapes(layer(planted, "met1"))
    ring = [shape for shape in shapes.each() if shape.is_polygon() and shape.polygon.holes()]
    assert len(ring) == 1
    shapes.erase(ring[0])
    problems = ring_problems(planted)
    assert ring_problems(top) == []
    assert "met1 does not run all round the ring" in problems
    assert not any(problem.startswith("li1") for problem in problems)


@pytest.mark.parametrize("name", RINGS)
@pytest.mark.parametrize("cut", ["licon1", "mcon"])
def test_ring_check_reports_missing_contact(name, cut):
    layout, top = drawn_ring(name)
    copy = layout.dup()
    planted = copy.cell(top.name)
    _, inner = tap_ring(planted)
    shapes = planted.shapes(layer(planted, cut))
    bottom_row = sorted((shape for shape in shapes.each() if shape.bbox().top < inner.bottom),
                        key=lambda shape: shape.bbox().left)
    middle = bottom_row[len(bottom_row) // 2]
    before = bottom_row[len(bottom_row) // 2 - 1].bbox().center()
    after = bottom_row[len(bottom_row) // 2 + 1].bbox().center()
    shapes.erase(middle)
    new = set(contact_gaps(planted)) - set(contact_gaps(top))
    gap = after.x - before.x - SIZE[cut]
    assert new == {f"{cut} gap of {gap} nm after ({before.x}, {before.y})"}


# ring sizes from 0.67 um inside, the smallest that every size above fills evenly

SWEEP = [(900, height) for height in range(670, 2000, 5)] + [(width, 700) for width in range(670, 2000, 5)]


def test_ring_contacts_fill_every_size_evenly():
    missed = []
    for width, height in SWEEP:
        _, top = drawn_ring(f"{width}x{height}")
        problems = ring_problems(top) + contact_gaps(top)
        for cut in CONTACTS:
            close = own(top, cut).space_check(RULES["licon.space" if cut == "licon1" else "mcon.space"])
            if not close.is_empty():
                problems.append(f"{close.count()} {cut} pairs closer than the space rule")
        if problems:
            missed.append((width, height, problems[0]))
    print(f"{len(SWEEP)} ring sizes drawn, {len(missed)} missed")
    assert missed == []


def test_ring_too_small_to_fill_fails(cell):
    with pytest.raises(LayoutError, match="no even ring of mcon fits a guard ring of 900 by 300 nm"):
        draw_guard_ring(cell, kdb.Box(0, 0, 900, 300))
