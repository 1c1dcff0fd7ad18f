"""Device drawing"""

import klayout.db as kdb
import pytest

from guidearray.layout.draw import layer
from guidearray.layout.mosfet import check_size, draw_mosfet, gate_pad_width
from guidearray.layout.rules import LAYERS, LayoutError, for_kit, to_nm
from guidearray.layout.tap import TAP_WIDTH, draw_guard_ring, draw_tap_strip
from guidearray.layout.vias import metal_pad_side, square_pad, via_stack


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

def test_square_pad_takes_larger_in_both_orders():
    assert square_pad([290, 320]) == 320
    assert square_pad([320, 290]) == 320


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
    with pytest.raises(TypeError):
        draw_mosfet(cell, "nfet_01v8", l=0.5)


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


def test_guard_ring_is_closed(cell):
    inner = kdb.Box(0, 0, 5000, 4000)
    outer = draw_guard_ring(cell, inner)
    ring = region(cell, "tap").merged()
    assert ring.count() == 1
    assert next(ring.each()).holes() == 1
    assert (kdb.Region(outer) - kdb.Region(inner) - ring).is_empty()
    assert (kdb.Region(outer) - kdb.Region(inner) - region(cell, "met1")).area() > 0
    assert region(cell, "licon1").count() > 20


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
