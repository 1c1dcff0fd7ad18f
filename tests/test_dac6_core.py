"""DAC core drawing, netlist and report"""

import json

import klayout.db as kdb
import pytest

from guidearray import patterns
from guidearray.layout import dac6_core
from guidearray.layout.build import new_layout
from guidearray.layout.dac6_core import Core, draw_core, ports
from guidearray.layout.draw import Block
from guidearray.layout.rules import LAYERS, LayoutError
from guidearray.layout.segment import pitch as segment_pitch
from nets import METALS, connectivity, net_shapes

W, L = 0.75, 1.5


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("placement")
    placement = patterns.place("hex", 63, 1, cell_nm=segment_pitch(750, 1500))
    (folder / "hex.json").write_text(json.dumps(placement))
    core = Core(folder, W, L)
    layout = new_layout()
    print("drawing the core")
    top = draw_core(core, layout)
    return core, layout, top


def labels(layout, top):
    found = {}
    for metal in ("met1", "met2", "met3", "met4"):
        for shape in top.shapes(layout.layer(*LAYERS[metal + ".label"])).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(metal)
    return found


def test_netlist_ports_are_the_plans(drawn):
    core, _, _ = drawn
    text = core.spice("guidearray layout")
    header = " ".join(line[2:] if line.startswith("+ ") else line for line in text.splitlines()
                      if line.startswith((".subckt", "+ ")) and text.index(line) < text.index("XARRAY"))
    assert header.split()[2:] == ports(63)
    assert ports(63)[:7] == ["VDD", "VSS", "IREF", "LOADP", "LOADN", "OUTP", "OUTN"]
    assert text.count("sw_row") == 2 and "m=" not in text


def test_every_port_is_labelled_once_in_the_top_cell(drawn):
    _, layout, top = drawn
    found = labels(layout, top)
    for port in ports(63):
        assert len(found.get(port, [])) == 1, f"{port}: {found.get(port)}"


def test_bands_add_up_to_the_drawn_core(drawn):
    core, _, top = drawn
    box = top.bbox()
    bands = core.figures["bands"]
    print(f"bands {bands}, drawn {box.width()} by {box.height()} nm")
    assert sum(bands.values()) == box.height()
    assert core.figures["width"] == box.width()
    assert box.left == 0 and box.bottom == 0


def test_report_by_hand(drawn):
    core, _, top = drawn
    text = core.report("guidearray layout")
    area = top.bbox().width() * top.bbox().height() / 1e6
    # one met3 pitch of 0.68 um across 86.04 um is 58.5 um2
    print(f"core {area:,.0f} um2")
    assert f"{area:,.0f} um2 against the limit" in text
    assert "takes one met3 pitch of its height, 58.5 um2 across the core" in text


def test_drives_leave_the_bottom_edge_once_each_in_order(drawn):
    core, _, _ = drawn
    drives = core.figures["drives"]
    xs = [x for x, _ in drives]
    assert xs == sorted(xs) and len(set(xs)) == 63
    assert sorted(name for _, name in drives) == sorted(f"D{unit}" for unit in range(63))


def test_drives_reach_the_bottom_edge_on_met4(drawn):
    _, layout, top = drawn
    met4 = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS["met4"]))).merged()
    edge = kdb.Region(kdb.Box(0, 0, top.bbox().right, 1))
    assert met4.interacting(edge).count() >= 63


def test_switch_row_wider_than_the_array_fails(tmp_path, monkeypatch):
    placement = patterns.place("hex", 63, 1, cell_nm=segment_pitch(750, 1500))
    (tmp_path / "hex.json").write_text(json.dumps(placement))
    layout = new_layout()

    def wide_row(layout, order, name="sw_row"):
        return Block(layout.create_cell(name), 200000, 30000, {})
    monkeypatch.setattr(dac6_core, "draw_switch_row", wide_row)
    with pytest.raises(LayoutError, match="wider than the array"):
        draw_core(Core(tmp_path, W, L), layout)


def test_missing_placement_fails(tmp_path):
    with pytest.raises(patterns.PlacementError):
        Core(tmp_path, W, L)


EXTRACTIONS = {"generated_by": "a test", "commit": "abc1234", "c_full_scale_ua": 605.18, "c_peak_inl_lsb": 0.00006,
               "rc_full_scale_ua": 607.3, "rc_peak_inl_lsb": 0.0026, "largest_inl_difference_lsb": 0.0025}


def write_extractions(tmp_path, **changes):
    path = tmp_path / "extractions.json"
    path.write_text(json.dumps({**EXTRACTIONS, **changes}))
    return path


def test_extraction_section_by_hand(tmp_path):
    text = "\n".join(dac6_core.extraction_section(write_extractions(tmp_path)))
    assert "| `rc`, capacitors left out | 607.3 | 0.0026 |" in text
    assert "| `c` | 605.2 | 0.0001 |" in text
    assert "at most 0.0025 LSB of INL at any code" in text
    assert "on commit abc1234" in text


def test_extraction_section_of_the_committed_comparison_reads():
    assert dac6_core.extraction_section()[0] == "## Extraction"


def test_missing_extraction_comparison_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such comparison"):
        dac6_core.extraction_section(tmp_path / "none.json")


def test_garbled_extraction_comparison_fails(tmp_path):
    path = tmp_path / "extractions.json"
    path.write_text('{"commit": "abc1234", ')
    with pytest.raises(LayoutError, match="its JSON breaks off unfinished"):
        dac6_core.extraction_section(path)


@pytest.mark.parametrize("key, value", [("c_peak_inl_lsb", None), ("rc_full_scale_ua", -1.0),
                                        ("largest_inl_difference_lsb", True), ("commit", ""),
                                        ("c_full_scale_ua", "605")])
def test_extraction_comparison_with_a_bad_figure_fails(tmp_path, key, value):
    with pytest.raises(LayoutError, match=key):
        dac6_core.extraction_section(write_extractions(tmp_path, **{key: value}))


def core_nets(core, layout, top):
    """Nets of a flat copy of the core: a function giving a labelled port's shapes on a metal, and the
    region of every drive on met4."""
    copy = layout.dup()
    flat = copy.cell(top.name)
    l2n, layers = connectivity(copy, flat)
    labelled = {}
    for metal in METALS:
        for shape in flat.shapes(copy.layer(*LAYERS[metal + ".label"])).each():
            if shape.is_text():
                labelled.setdefault(shape.text.string, (metal, shape.text.position()))

    def shapes(port, metal):
        where, point = labelled[port]
        return net_shapes(l2n, layers, where, kdb.Point(point.x, point.y), metal)

    drives = kdb.Region()
    for unit in range(core.units):
        drives += shapes(f"D{unit}", "met4")
    return shapes, drives, l2n, layers


def test_drives_cross_iref_only_under_the_vss_plate(drawn):
    core, layout, top = drawn
    shapes, drives, _, _ = core_nets(core, layout, top)
    iref_met2 = shapes("IREF", "met2")
    plate = shapes("VSS", "met3")

    # IREF never lies under a drive on met3, and on met2 only under the VSS plate
    crossed = drives & shapes("IREF", "met3")
    bare = (drives & iref_met2) - plate
    print(f"drives over IREF on met3: {crossed.area()} nm2; IREF met2 under drives and not under VSS: {bare.area()} nm2")
    assert drives.area() > 0 and iref_met2.area() > 0
    assert crossed.is_empty() and bare.is_empty()


def test_vcas_under_the_drives_only_at_the_switch_cells_gate_pads(drawn):
    core, layout, top = drawn
    shapes, drives, l2n, layers = core_nets(core, layout, top)
    metal, point = core.figures["probes"]["VCAS"]
    vcas = {name: net_shapes(l2n, layers, metal, point, name) for name in ("met2", "met3")}
    plate = shapes("VSS", "met3")

    # VCAS never lies under a drive on met3, and on met2 outside the VSS plate only at the gate pads
    crossed = drives & vcas["met3"]
    bare = (drives & vcas["met2"]) - plate
    row = core.figures["row_box"]
    pads = core.units * 220000
    print(f"drives over VCAS on met3: {crossed.area()} nm2; VCAS met2 under drives and not under VSS: "
          f"{bare.area() / 1e6:.2f} um2 in {bare.merged().count()} pieces, at most {pads / 1e6:.1f} um2")
    assert vcas["met2"].area() > 0 and crossed.is_empty()
    assert bare.inside(kdb.Region(row)).area() == bare.area() and bare.area() <= pads


def write_kick(tmp_path, option=None, **changes):
    record = {"about": "Figures of test runs.", "remaining": "What remains.", "options": [{
        "layout": "a layout", "run": "run 1", "drive_iref_ff": 5.95, "drive_vcas_ff": 20.89,
        "iref_decap_um2": 138.6, "vcas_decap_um2": 131.4, "kick_lsb": {"tt": 1.036, "ss": 0.793, "ff": 1.321},
        "iref_kick_mv": {"tt": 3.81, "ss": 3.63, "ff": 3.94}, "vcas_kick_mv": {"tt": 23.66, "ss": 21.8, "ff": 25.07},
        **(option or {})}], **changes}
    path = tmp_path / "kick.json"
    path.write_text(json.dumps(record))
    return path


def test_kick_section_by_hand(tmp_path):
    text = "\n".join(dac6_core.kick_section(write_kick(tmp_path)))
    print(text)
    assert "| a layout | 5.95 | 20.89 | 139 and 131 | 1.036, 0.793, 1.321 | run 1 |" in text
    assert "Figures of test runs." in text and "What remains." in text


def test_kick_section_of_the_committed_record_reads():
    assert dac6_core.kick_section()[0] == "## Bias nets"


@pytest.mark.parametrize("option, changes, match", [
    ({"kick_lsb": {"tt": 1.0, "ss": 0.8}}, {}, "ff is missing"),
    ({"drive_vcas_ff": -1.0}, {}, "drive_vcas_ff"),
    ({"layout": 3}, {}, "layout"),
    (None, {"options": []}, "at least 1"),
    (None, {"remaining": None}, "remaining"),
])
def test_kick_record_with_a_bad_entry_fails(tmp_path, option, changes, match):
    with pytest.raises(LayoutError, match=match):
        dac6_core.kick_section(write_kick(tmp_path, option, **changes))


def test_missing_kick_record_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such record"):
        dac6_core.kick_section(tmp_path / "none.json")
