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
