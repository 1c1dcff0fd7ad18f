"""Cell layouts"""

import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from guidearray.cli import main
from guidearray.layout.build import build, library_cells, segment_size
from guidearray.layout.draw import layer
from guidearray.layout.rules import LayoutError
from guidearray.layout.segment import draw_segment
from guidearray.layout.sw_cell import PORTS as SWITCH_PORTS
from guidearray.layout.unit_slice import PLAN, PORTS as SLICE_PORTS
from guidearray.sizing_report import segment_netlists

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def subckt_ports(path):
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".subckt"):
            return tuple(line.split()[2:])
    raise AssertionError(f"{path} has no .subckt line")


def merged(cell, name):
    return kdb.Region(cell.begin_shapes_rec(layer(cell, name))).merged()


def gate_sizes(cell):
    gates = (merged(cell, "poly") & merged(cell, "diff")).merged()
    return sorted((p.bbox().width(), p.bbox().height()) for p in gates.each())


def labels(cell):
    found = {}
    for metal in ("met1", "met2"):
        for shape in cell.shapes(layer(cell, metal + ".label")).each():
            found[shape.text.string] = metal
    return found


# cell list from the signoff configuration

def test_cell_list_is_the_signoff_list():
    with open(ROOT / "signoff" / "dac6.toml", "rb") as config:
        assert library_cells() == tuple(tomllib.load(config)["library"]["cells"])


@pytest.mark.parametrize("case, message", [
    ("layout_garbled.toml", "cannot read the cell list"),
    ("layout_no_cells.toml", "must be a list of cell names"),
    ("layout_unknown_cell.toml", "names 'nocell', which is not drawn here"),
    ("layout_repeated_cell.toml", "names a cell twice"),
    ("layout_missing.toml", "no such signoff configuration"),
])
def test_bad_cell_list_fails_in_one_line(case, message):
    with pytest.raises(LayoutError, match=message) as error:
        library_cells(CASES / case)
    assert case in str(error.value) and len(str(error.value).splitlines()) == 1


def test_unknown_cell_fails():
    with pytest.raises(LayoutError, match="unknown cell 'nocell'"):
        build("nocell", 2, 1)


# segment size from the netlist

@pytest.mark.parametrize("w, l", [(0.42, 1.0), (2.0, 0.5)])
def test_segment_size_read_from_written_netlist(tmp_path, w, l):
    path = tmp_path / "cs_seg.spice"
    path.write_text(segment_netlists(w, l)["cs_seg.spice"])
    assert segment_size(path) == (w, l)


def test_committed_segment_netlists_agree():
    assert segment_size(ROOT / "cells" / "cs_seg.spice") == segment_size(ROOT / "cells" / "cs_dummy.spice")


@pytest.mark.parametrize("case, message", [
    ("seg_garbled_w.spice", "cannot read"),
    ("seg_no_l.spice", "cannot read"),
    ("seg_no_device.spice", "no XM1"),
    ("seg_missing.spice", "no such"),
])
def test_bad_segment_netlist_fails(case, message):
    with pytest.raises(LayoutError, match=message):
        segment_size(CASES / case)


def test_unknown_segment_role_fails(layout):
    with pytest.raises(LayoutError, match="role"):
        draw_segment(layout, "bad", 2, 1, "spare")


def test_segment_just_under_minimum_width_fails(layout):
    with pytest.raises(LayoutError, match="difftap.2"):
        draw_segment(layout, "narrow", 0.415, 1)


# ports agree with the netlists

def test_switch_ports_follow_netlist():
    assert SWITCH_PORTS == subckt_ports(ROOT / "cells" / "sw_cell.spice")


def test_slice_ports_follow_netlist():
    assert SLICE_PORTS == subckt_ports(ROOT / "cells" / "unit_slice.spice")


@pytest.mark.parametrize("name, ports", [("sw_cell", SWITCH_PORTS), ("unit_slice", SLICE_PORTS)])
def test_every_port_is_labelled_on_metal(name, ports):
    layout = build(name, 2, 1)
    top = layout.top_cell()
    assert top.name == name
    assert set(labels(top)) == set(ports)


# drawn devices

def test_slice_draws_every_gate_at_its_size():
    layout = build("unit_slice", 2, 1)
    top = layout.top_cell()
    segments = sum(len(row) for row in PLAN)
    sizes = gate_sizes(top)
    assert sizes.count((1000, 2000)) == segments
    # cascode and switches in two fingers each, and four driver gates
    assert sizes.count((500, 2000)) == 2 and sizes.count((150, 2000)) == 4
    assert sizes.count((150, 420)) == 2 and sizes.count((150, 840)) == 2
    assert len(sizes) == segments + 10


def test_slice_takes_another_segment_size():
    layout = build("unit_slice", 1.5, 0.5)
    top = layout.top_cell()
    assert gate_sizes(top).count((500, 1500)) == sum(len(row) for row in PLAN)


# command line

def test_layout_command_writes_gds(tmp_path, capsys):
    assert main(["layout", "sw_cell", "--w", "2", "--l", "1", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "sw_cell.gds").stat().st_size > 0
    assert "sw_cell" in capsys.readouterr().out


def test_layout_takes_size_from_sizing(tmp_path, capsys):
    assert main(["layout", "unit_slice", "--sizing", str(CASES / "sizing_w1_l05.json"), "--out", str(tmp_path)]) == 0
    assert "W = 1.0 um, L = 0.5 um" in capsys.readouterr().out
    layout = kdb.Layout()
    layout.read(str(tmp_path / "unit_slice.gds"))
    assert gate_sizes(layout.top_cell()).count((500, 1000)) == sum(len(row) for row in PLAN)


@pytest.mark.parametrize("arguments, message", [
    (["--sizing", "nosuch.json"], "no sizing"),
    (["--sizing", str(CASES / "sizing_garbled.json")], "not a sizing"),
    (["--w", "2"], "both --w and --l"),
])
def test_layout_without_a_size_exits_with_one_line(tmp_path, capsys, arguments, message):
    assert main(["layout", "unit_slice", "--out", str(tmp_path)] + arguments) == 1
    error = capsys.readouterr().err.strip()
    assert message in error and len(error.splitlines()) == 1


def test_unknown_cell_exits_with_one_line(tmp_path, capsys):
    assert main(["layout", "nocell", "--w", "2", "--l", "1", "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip()
    assert "nocell" in error and len(error.splitlines()) == 1


def test_narrow_segment_exits_with_one_line(tmp_path, capsys):
    assert main(["layout", "unit_slice", "--w", "0.3", "--l", "1", "--out", str(tmp_path)]) == 1
    assert "difftap.2" in capsys.readouterr().err
