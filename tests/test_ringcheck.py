"""Guard ring and dummy check"""

import klayout.db as kdb
import pytest

from guidearray import ringcheck
from command_line import run
from guidearray.layout.build import build
from guidearray.layout.draw import layer
from guidearray.layout.rules import RULES
from guidearray.layout.tap import TAP_WIDTH
from guidearray.ringcheck import Lattice, RingCheckError, check, cut_gaps, infer_lattice, largest_gap, um
from tests.cases.ring_arrays import GRID, HEX, draw_array

SIZE = {"licon1": RULES["licon.size"], "mcon": RULES["mcon.size"]}
LIMIT = {"licon1": RULES["licon.size"] + RULES["licon.space"], "mcon": RULES["mcon.size"] + RULES["mcon.space"]}



def ring_name(array):
    return f"ring at {um(array.ring.left, array.ring.bottom)}"


def ring_cuts(array, cut):
    """The ring's cuts of one kind as shapes, anticlockwise from the lower-left corner of its centre line."""
    half = TAP_WIDTH // 2
    left, bottom = array.ring.left + half, array.ring.bottom + half
    right, top = array.ring.right - half, array.ring.top - half
    shapes = [shape for shape in array.shapes(cut).each()]

    def centre(shape):
        point = shape.bbox().center()
        return point.x, point.y

    sides = [sorted((shape for shape in shapes if centre(shape)[1] == bottom), key=lambda shape: centre(shape)[0]),
             sorted((shape for shape in shapes if centre(shape)[0] == right and centre(shape)[1] not in (bottom, top)),
                    key=lambda shape: centre(shape)[1]),
             sorted((shape for shape in shapes if centre(shape)[1] == top), key=lambda shape: -centre(shape)[0]),
             sorted((shape for shape in shapes if centre(shape)[0] == left and centre(shape)[1] not in (bottom, top)),
                    key=lambda shape: -centre(shape)[1])]
    ordered = [shape for side in sides for shape in side]
    assert len(ordered) == len(shapes), "a ring cut is off the centre line"
    return ordered


def manhattan(first, second):
    a, b = first.bbox().center(), second.bbox().center()
    return abs(a.x - b.x) + abs(a.y - b.y)


def centre_um(shape):
    point = shape.bbox().center()
    return um(point.x, point.y)


def checked(array, tmp_path, name="case.gds"):
    path = array.write(tmp_path / name)
    report = check(path)
    print(f"{name}: {report.faults or report.summary}")
    return report


@pytest.fixture
def hex_array():
    return draw_array(HEX, "hex")


@pytest.fixture
def grid_array():
    return draw_array(GRID, "grid")


# clean layouts

def test_clean_hex_array_passes(hex_array, tmp_path):
    report = checked(hex_array, tmp_path)
    assert report.faults == []
    assert "ring closed on VSS, 6 segments and 14 dummies" in report.summary
    assert "its 6 neighbours on a hex lattice of 2.5 by 1.78 um" in report.summary


def test_clean_grid_array_passes(grid_array, tmp_path):
    report = checked(grid_array, tmp_path)
    assert report.faults == []
    assert "ring closed on VSS, 4 segments and 12 dummies" in report.summary
    assert "its 4 neighbours on a grid lattice" in report.summary


def test_unit_slice_passes(tmp_path):
    path = tmp_path / "unit_slice.gds"
    build("unit_slice", 0.75, 1.5).write(str(path))
    report = check(path)
    print(report)
    assert report.faults == []
    assert "6 segments and 14 dummies" in report.summary
    assert "10 gates of other sizes not checked" in report.summary


# missing and misplaced contacts

@pytest.mark.parametrize("cut", ["licon1", "mcon"])
@pytest.mark.parametrize("where", ["first", "closing"])
def test_missing_contact_is_found_first_or_last_along_the_ring(hex_array, tmp_path, cut, where):
    cuts = ring_cuts(hex_array, cut)

    # a gap after the first cut comes first along the ring, one before the first cut closes it
    if where == "first":
        before, removed, after = cuts[0], cuts[1], cuts[2]
    else:
        before, removed, after = cuts[-2], cuts[-1], cuts[0]
    gap = manhattan(before, after) - SIZE[cut]
    hex_array.shapes(cut).erase(removed)
    report = checked(hex_array, tmp_path)
    assert report.faults == [f"{cut} gap of {gap} nm along the {ring_name(hex_array)} after the cut at "
                             f"{centre_um(before)}, more than {LIMIT[cut]} nm"]


@pytest.mark.parametrize("cut", ["licon1", "mcon"])
@pytest.mark.parametrize("extra, faulty", [(0, False), (5, True)], ids=["at_limit", "past_limit"])
def test_contact_gap_at_and_just_past_the_limit(hex_array, tmp_path, cut, extra, faulty):
    cuts = ring_cuts(hex_array, cut)
    before, moved = cuts[3], cuts[4]
    box = moved.bbox()
    shift = before.bbox().left + LIMIT[cut] + SIZE[cut] + extra - box.left
    hex_array.shapes(cut).erase(moved)
    hex_array.shapes(cut).insert(box.moved(shift, 0))
    report = checked(hex_array, tmp_path)
    gap = LIMIT[cut] + extra
    expected = [f"{cut} gap of {gap} nm along the {ring_name(hex_array)} after the cut at {centre_um(before)}, "
                f"more than {LIMIT[cut]} nm"]
    assert report.faults == (expected if faulty else [])


def test_ring_without_contacts_of_one_kind_fails(grid_array, tmp_path):
    grid_array.top.clear(layer(grid_array.top, "mcon"))
    report = checked(grid_array, tmp_path)
    assert f"no mcon on the {ring_name(grid_array)}" in report.faults


# the ring itself

def cut_tap(array, width):
    """Cut a slot of the given width across the bottom of the tap ring."""
    tap = kdb.Region(array.shapes("tap"))
    middle = (array.ring.left + array.ring.right) // 2
    tap -= kdb.Region(kdb.Box(middle, array.ring.bottom, middle + width, array.ring.bottom + TAP_WIDTH))
    array.top.clear(layer(array.top, "tap"))
    array.shapes("tap").insert(tap)


def test_tap_ring_with_a_gap_of_one_grid_step_fails(hex_array, tmp_path):
    cut_tap(hex_array, 5)
    report = checked(hex_array, tmp_path)
    assert report.faults == ["no closed tap ring: no tap shape with a hole surrounds any of the 20 array gates"]


def test_ring_without_met1_fails(hex_array, tmp_path):
    shapes = hex_array.shapes("met1")
    loop = [shape for shape in shapes.each() if shape.is_polygon() and shape.polygon.holes()]
    assert len(loop) == 1
    shapes.erase(loop[0])
    report = checked(hex_array, tmp_path)
    assert f"met1 does not run all round the {ring_name(hex_array)}" in report.faults
    assert not any(fault.startswith("li1") for fault in report.faults)


def test_ring_without_li1_fails(grid_array, tmp_path):
    grid_array.top.clear(layer(grid_array.top, "li1"))
    report = checked(grid_array, tmp_path)
    assert f"li1 does not run all round the {ring_name(grid_array)}" in report.faults


def test_gates_outside_the_ring_fail(grid_array, tmp_path):
    dummy = grid_array.layout.cell("cs_dummy")
    x = grid_array.ring.right + 2000
    grid_array.top.insert(kdb.CellInstArray(dummy.cell_index(), kdb.Trans(x, 0)))
    gate = (kdb.Region(dummy.shapes(layer(dummy, "poly"))) & kdb.Region(dummy.shapes(layer(dummy, "diff")))).bbox()
    report = checked(grid_array, tmp_path)
    expected = f"1 array gate lies outside every closed tap ring, the first at {um(x + gate.center().x, gate.center().y)}"
    assert expected in report.faults


def test_ring_of_another_shape_cannot_be_followed(grid_array, tmp_path):
    ring = grid_array.ring
    grid_array.shapes("tap").insert(kdb.Box(ring.left - 400, ring.bottom, ring.left + 10, ring.bottom + 1000))
    report = checked(grid_array, tmp_path)
    assert report.faults == [f"the tap ring at {um(ring.left - 400, ring.bottom)} is not a rectangular band, "
                             "which the check cannot follow"]


@pytest.mark.parametrize("place", ["before", "after"])
def test_gate_of_another_size_is_left_out_before_or_after_the_array(grid_array, tmp_path, place):
    other = draw_array(("U",), "grid", w=1.0)
    spare = grid_array.layout.create_cell("spare")
    spare.copy_tree(other.layout.cell("cs_active"))
    x = -8000 if place == "before" else grid_array.ring.right + 3000
    grid_array.top.insert(kdb.CellInstArray(spare.cell_index(), kdb.Trans(x, -5000 if place == "before" else 5000)))
    report = checked(grid_array, tmp_path)
    assert report.faults == []
    assert report.summary.endswith("4 segments and 12 dummies, every segment with its 4 neighbours on a grid lattice "
                                   "of 2.5 by 1.78 um, widest ring gap 250 nm of licon1 and 205 nm of mcon, "
                                   "1 gate of other sizes not checked")


# the VSS net

def vss_labels(array):
    shapes = array.shapes("met1.label")
    return [shape for shape in shapes.each() if shape.is_text() and shape.text_string == "VSS"]


def iref_place(array):
    text = next(shape for shape in array.shapes("met2.label").each() if shape.text_string == "IREF")
    return text.text_pos.x, text.text_pos.y


def test_ring_without_vss_label_fails(hex_array, tmp_path):
    for shape in vss_labels(hex_array):
        hex_array.shapes("met1.label").erase(shape)
    report = checked(hex_array, tmp_path)
    assert report.faults == ["no text VSS on any metal's label layer, so no net is VSS",
                             "dummies cannot be told from segments, because the layout has no one VSS net that "
                             "every ring is on"]


def test_vss_label_on_another_net_fails(hex_array, tmp_path):
    for shape in vss_labels(hex_array):
        hex_array.shapes("met1.label").erase(shape)
    x, y = iref_place(hex_array)
    hex_array.shapes("met2.label").insert(kdb.Text("VSS", x, y))
    report = checked(hex_array, tmp_path)
    assert f"the {ring_name(hex_array)} is not on VSS, which is labelled at {um(x, y)} on another net" in report.faults


def test_vss_label_on_two_nets_fails(grid_array, tmp_path):
    ring_label = vss_labels(grid_array)[0].text_pos
    x, y = iref_place(grid_array)
    grid_array.shapes("met2.label").insert(kdb.Text("VSS", x, y))
    report = checked(grid_array, tmp_path)
    assert (f"VSS is labelled on 2 nets that are not joined, at {um(ring_label.x, ring_label.y)}, {um(x, y)}"
            in report.faults)


def test_vss_label_off_metal_fails(grid_array, tmp_path):
    for shape in vss_labels(grid_array):
        grid_array.shapes("met1.label").erase(shape)
    grid_array.shapes("met1.label").insert(kdb.Text("VSS", -5000, -5000))
    report = checked(grid_array, tmp_path)
    assert f"the VSS label at {um(-5000, -5000)} on met1.label is not over met1" in report.faults


# dummy neighbours

@pytest.mark.parametrize("lattice, plan, removed, expected", [
    ("hex", HEX[:1] + (".URU ",) + HEX[2:], (1, 4), [((1, 3), "east")]),
    ("hex", (".. ..",) + HEX[1:], (0, 2), [((1, 1), "south-east"), ((1, 2), "south-west")]),
    ("grid", GRID[:1] + (".UR ",) + GRID[2:], (1, 3), [((1, 2), "east")]),
    ("grid", GRID[:3] + (". ..",), (3, 1), [((2, 1), "north")]),
    ("grid", GRID[:1] + (" UR.",) + GRID[2:], (1, 0), [((1, 1), "west")]),
    ("grid", GRID[:3] + (".. .",), (3, 2), [((2, 2), "north")]),
], ids=["hex_east", "hex_below", "grid_east", "grid_above", "grid_west_of_active", "grid_above_active"])
def test_removed_dummy_next_to_a_segment_fails(tmp_path, lattice, plan, removed, expected):
    full = HEX if lattice == "hex" else GRID
    clean = draw_array(full, lattice)
    array = draw_array(plan, lattice)
    assert removed not in array.gates and removed in clean.gates
    report = checked(array, tmp_path)
    assert report.faults == [f"segment at {um(*clean.gates[slot])} has no segment or dummy to the {side}"
                             for slot, side in expected]


def test_array_of_dummies_only_fails(tmp_path):
    array = draw_array(("...", "...", "..."), "grid")
    report = checked(array, tmp_path)
    assert report.faults == ["no active or reference segment: every one of the 9 array gates is on VSS"]


# lattice inference, with the least step first and last

@pytest.mark.parametrize("ys", [(0, 100, 300), (0, 200, 300)], ids=["least_first", "least_last"])
def test_row_step_is_the_least_in_either_order(ys):
    centres = [(x, y) for y in ys for x in (0, 400, 800)]
    assert infer_lattice(centres) == Lattice("grid", 400, 100)


@pytest.mark.parametrize("xs", [(0, 300, 700), (0, 400, 700)], ids=["least_first", "least_last"])
def test_x_step_is_the_least_in_either_order(xs):
    centres = [(x, y) for y in (0, 500) for x in xs]
    assert infer_lattice(centres) == Lattice("grid", 300, 500)


def test_hex_rows_are_offset_by_half_the_x_step():
    centres = [(x + (200 if row % 2 else 0), row * 350) for row in range(3) for x in (0, 400, 800)]
    assert infer_lattice(centres) == Lattice("hex", 400, 350)


@pytest.mark.parametrize("centres, reason", [
    ([(0, 0), (400, 0), (800, 0)], "single row"),
    ([(0, 0), (0, 500)], "no row holds two gates"),
    ([(0, 0), (400, 0), (130, 500), (530, 500)], "offset by 130 nm"),
    ([(0, 0), (400, 0), (200, 500), (600, 500), (200, 1000), (600, 1000)], "some adjacent rows"),
], ids=["one_row", "one_column", "third_offset", "mixed"])
def test_undecided_lattice_fails(centres, reason):
    with pytest.raises(RingCheckError, match=reason):
        infer_lattice(centres)


@pytest.mark.parametrize("error, found", [(5, True), (6, False)], ids=["at_tolerance", "past_tolerance"])
def test_neighbour_found_within_tolerance_only(error, found):
    lattice = Lattice("grid", 400, 300)
    points = [(0, 0), (-400, 0), (0, 300), (0, -300), (400 + error, 0)]
    lacking = ringcheck.missing_neighbours(points, [(0, 0)], lattice)
    assert lacking == ([] if found else [((0, 0), ["east"])])


# gaps along the ring, with the widest first and last

MIDDLE = (0, 0, 1000, 1000)


@pytest.mark.parametrize("centres, widest", [
    ([(0, 0), (900, 0), (1000, 500), (900, 1000), (300, 1000), (0, 700)], (730, (0, 0))),
    ([(0, 0), (600, 0), (1000, 200), (1000, 800), (600, 1000), (0, 900)], (730, (0, 900))),
], ids=["widest_first", "widest_last"])
def test_widest_gap_in_either_order(centres, widest):
    gaps = cut_gaps(MIDDLE, centres, 170)
    assert largest_gap(gaps) == widest
    assert largest_gap(list(reversed(gaps))) == widest


def test_closing_gap_is_counted():
    gaps = cut_gaps(MIDDLE, [(500, 0), (1000, 500), (500, 1000), (0, 800)], 170)
    assert gaps == [(830, (500, 0)), (830, (1000, 500)), (530, (500, 1000)), (1130, (0, 800))]


def test_single_cut_leaves_the_whole_ring():
    assert cut_gaps(MIDDLE, [(0, 300)], 170) == [(3830, (0, 300))]


# inputs that cannot be checked

def test_missing_gds_fails(tmp_path):
    with pytest.raises(RingCheckError, match="no such GDS file"):
        check(tmp_path / "nosuch.gds")


def test_folder_fails(tmp_path):
    with pytest.raises(RingCheckError, match="is a folder"):
        check(tmp_path)


def test_text_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    with pytest.raises(RingCheckError, match="not a GDS file"):
        check(path)


def test_truncated_gds_fails(hex_array, tmp_path):
    whole = hex_array.write(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(RingCheckError, match="cannot read the GDS"):
        check(path)


def test_two_top_cells_fail(hex_array, tmp_path):
    hex_array.layout.create_cell("stray")
    with pytest.raises(RingCheckError, match=r"holds 2 top cells \(array, stray\)"):
        check(hex_array.write(tmp_path / "two.gds"))


def test_empty_gds_fails(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(RingCheckError, match="holds no cell"):
        check(path)


def test_layout_without_gates_fails(hex_array, tmp_path):
    hex_array.layout.flatten(hex_array.top.cell_index(), -1, True)
    hex_array.top.clear(layer(hex_array.top, "poly"))
    with pytest.raises(RingCheckError, match="no gate"):
        check(hex_array.write(tmp_path / "nogates.gds"))


def test_other_database_unit_fails(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.005
    layout.create_cell("top")
    path = tmp_path / "coarse.gds"
    layout.write(str(path))
    with pytest.raises(RingCheckError, match="database unit"):
        check(path)


def test_equal_counts_of_two_gate_sizes_fail(tmp_path):
    wide = draw_array(("U.",), "grid", w=1.0)
    narrow = draw_array(("U.",), "grid", name="narrow")
    layout = wide.layout
    target = layout.create_cell("pair")
    target.insert(kdb.CellInstArray(wide.top.cell_index(), kdb.Trans()))
    copy = layout.create_cell("narrow_copy")
    copy.copy_tree(narrow.top)
    target.insert(kdb.CellInstArray(copy.cell_index(), kdb.Trans(0, 20000)))
    path = tmp_path / "pair.gds"
    layout.write(str(path))
    with pytest.raises(RingCheckError, match="cannot tell the segment size"):
        check(path)


# progress

def test_progress_is_quiet_on_a_short_run(capsys):
    progress = ringcheck.Progress("case")
    progress.step("rings")
    assert capsys.readouterr().err == ""


def test_progress_is_printed_once_a_run_is_long(capsys):
    progress = ringcheck.Progress("case", after=0)
    progress.step("rings")
    assert capsys.readouterr().err.startswith("ringcheck case: rings (")


# command line

def test_command_passes_a_clean_array(hex_array, tmp_path, capsys):
    path = hex_array.write(tmp_path / "clean.gds")
    assert run(["ringcheck", str(path)]) == 0
    captured = capsys.readouterr()
    assert captured.out.startswith("ringcheck clean.gds: ring closed on VSS") and len(captured.out.splitlines()) == 1
    assert captured.err == ""


def test_command_lists_faults_and_fails(grid_array, tmp_path, capsys):
    for shape in vss_labels(grid_array):
        grid_array.shapes("met1.label").erase(shape)
    path = grid_array.write(tmp_path / "unlabelled.gds")
    assert run(["ringcheck", str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out.splitlines() == ["ringcheck: no text VSS on any metal's label layer, so no net is VSS",
                                         "ringcheck: dummies cannot be told from segments, because the layout has "
                                         "no one VSS net that every ring is on"]
    assert captured.err == f"guidearray ringcheck: {path} fails the ring check with 2 faults\n"


@pytest.mark.parametrize("name, message", [("nosuch.gds", "no such GDS file"), ("text.gds", "not a GDS file")])
def test_command_refuses_a_bad_file_in_one_line(tmp_path, capsys, name, message):
    (tmp_path / "text.gds").write_text("garbled\n")
    assert run(["ringcheck", str(tmp_path / name)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1 and message in captured.err


def test_command_needs_a_file(capsys):
    assert run(["ringcheck"]) == 2
    assert "gds" in capsys.readouterr().err
