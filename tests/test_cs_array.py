"""Unit array"""

import json
import re
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from guidearray import patterns, ringcheck
from guidearray.arrays import PATTERNS
from guidearray.cli import main
from guidearray.layout.build import build, new_layout
from guidearray.layout.cs_array import CsArray, evenly
from guidearray.layout.rules import LAYERS, LayoutError, RULES
from guidearray.layout.segment import pitch as segment_pitch

ROOT = Path(__file__).resolve().parent.parent
W, L = 0.75, 1.5
CELL = segment_pitch(750, 1500)
METALS = ("met1", "met2", "met3", "met4")
CUTS = {"via": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4")}
ENCLOSURE = {("via", "met1"): "met1.enclose_via", ("via", "met2"): "met2.enclose_via",
             ("via2", "met2"): "met2.enclose_via2", ("via2", "met3"): "met3.enclose_via2",
             ("via3", "met3"): "met3.enclose_via3", ("via3", "met4"): "met4.enclose_via3"}


def placed(folder, pattern, pitch_x=None):
    """Write the pattern's placement for the sized segment, at the placer's pitch or another x pitch."""
    placement = patterns.place(pattern, 63, 1, cell_nm=CELL)
    if pitch_x is not None:
        placement["pitch_nm"][0] = pitch_x
        for slot in placement["slots"]:
            shift = (slot["row"] % 2) * pitch_x // 2 if pattern == "hex" else 0
            slot["x_nm"] = slot["col"] * pitch_x + shift
    path = Path(folder) / f"{pattern}.json"
    path.write_text(json.dumps(placement))
    return path


def drawn(folder, pattern, pitch_x=None):
    array = CsArray(placed(folder, pattern, pitch_x), W, L)
    layout = new_layout()
    top = array.draw(layout)
    return array, layout, top


def merged(layout, top, name):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def spacing_faults(layout, top):
    """List every width, space and via enclosure below the kit's rules in the metals and vias."""
    faults = []
    for metal in METALS:
        region = merged(layout, top, metal)
        for kind, found in (("width", region.width_check(RULES[f"{metal}.width"])),
                            ("space", region.space_check(RULES[f"{metal}.space"]))):
            faults += [f"{metal} {kind} at {pair.first.bbox().center()}" for pair in found.each()]
    for cut, metals in CUTS.items():
        cuts = merged(layout, top, cut)
        faults += [f"{cut} space at {pair.first.bbox().center()}"
                   for pair in cuts.space_check(RULES[f"{cut}.space"]).each()]
        for metal in metals:
            region = merged(layout, top, metal)
            faults += [f"{cut} outside {metal} at {polygon.bbox().center()}" for polygon in (cuts - region).each()]
            faults += [f"{cut} enclosed too little by {metal} at {pair.first.bbox().center()}"
                       for pair in region.enclosing_check(cuts, RULES[ENCLOSURE[(cut, metal)]]).each()]
    return faults


# tracks and vias at the placer's pitch

@pytest.mark.parametrize("pattern", PATTERNS)
def test_tracks_and_vias_keep_the_rules_at_the_placers_pitch(tmp_path, pattern):
    array, layout, top = drawn(tmp_path, pattern)
    faults = spacing_faults(layout, top)
    print(f"{pattern}: {array.figures['tracks']} tracks at a pitch of {array.placement['pitch_nm'][0]} nm, "
          f"{len(faults)} faults")
    assert faults == []


def test_spacing_check_finds_a_track_moved_onto_its_neighbour(tmp_path):
    _, layout, top = drawn(tmp_path, "hex")
    metal = layout.layer(*LAYERS["met2"])
    tracks = sorted((shape for shape in top.shapes(metal).each() if shape.bbox().height() > 20000),
                    key=lambda shape: (shape.bbox().left, shape.bbox().bottom))
    first, second = next((a, b) for a, b in zip(tracks, tracks[1:])
                         if b.bbox().left - a.bbox().right < RULES["met2.pitch"])
    gap = second.bbox().left - first.bbox().right
    top.shapes(metal).insert(first.bbox().moved(gap - RULES["met2.space"] + 5, 0))
    assert any(fault.startswith("met2 space") for fault in spacing_faults(layout, top))


def test_busiest_column_fills_the_pitch_exactly(tmp_path):
    array, _, _ = drawn(tmp_path, "hex")
    holds = 5060 // RULES["met2.pitch"] + 5060 // RULES["met4.pitch"]
    assert array.placement["pitch_nm"][0] == 5060
    assert array.figures["busiest"] == holds == 16


def test_pitch_one_step_under_the_track_demand_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="holds 16 active segments, but a pitch of 5050 nm holds only 10 met2 "
                                          "and 5 met4 tracks"):
        drawn(tmp_path, "hex", pitch_x=5050)


def test_placement_for_another_segment_is_refused(tmp_path):
    path = placed(tmp_path, "hex")
    with pytest.raises(LayoutError, match="place again"):
        CsArray(path, 1.0, 1.5)


def test_missing_and_garbled_placements_are_refused(tmp_path):
    with pytest.raises(patterns.PlacementError, match="no such placement file"):
        CsArray(tmp_path / "nosuch.json", W, L)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"pattern": "hex", "units": ')
    with pytest.raises(patterns.PlacementError):
        CsArray(garbled, W, L)


# one object, two views

def subckt(text):
    joined = re.sub(r"\n\+", " ", text)
    header = next(line for line in joined.splitlines() if line.lower().startswith(".subckt"))
    return header.split()[1], tuple(header.split()[2:])


def texts(layout, top):
    found = {}
    for metal in METALS:
        for shape in top.shapes(layout.layer(*LAYERS[metal + ".label"])).each():
            found[shape.text.string] = metal
    return found


@pytest.mark.parametrize("pattern", ["hex", "circ2"])
def test_netlist_and_layout_have_the_same_ports(tmp_path, pattern):
    array, layout, top = drawn(tmp_path, pattern)
    name, ports = subckt(array.spice("guidearray layout"))
    assert name == top.name == f"cs_array_{pattern}"
    assert ports == array.ports == ("VSS", "IREF") + tuple(f"U{unit}" for unit in range(63))
    assert set(texts(layout, top)) == set(ports)
    with open(ROOT / "signoff" / "dac6.toml", "rb") as config:
        cells = {cell["name"]: cell for cell in tomllib.load(config)["cell"]}
    assert tuple(cells[name]["ports"].split()) == ports


@pytest.mark.parametrize("pattern", ["hex", "circ2"])
def test_netlist_holds_every_slot_once_without_m(tmp_path, pattern):
    array, _, _ = drawn(tmp_path, pattern)
    text = array.spice("guidearray layout")
    assert text.splitlines()[0].startswith(f"* cs_array_{pattern}: generated by guidearray layout")
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    instances = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(instances) == len(array.slots)
    assert len({line[0] for line in instances}) == len(instances)
    segments = array.segments
    for unit in range(63):
        assert sum(line[1] == f"U{unit}" for line in instances) == segments
    assert sum(line[1:] == ["IREF", "IREF", "VSS", "cs_seg"] for line in instances) == segments
    assert sum(line[1:] == ["VSS", "cs_dummy"] for line in instances) == sum(
        slot["role"] == "dummy" for slot in array.slots)


@pytest.mark.parametrize("pattern", ["hex", "circ2"])
def test_every_slot_is_drawn_at_its_coordinates(tmp_path, pattern):
    array, layout, top = drawn(tmp_path, pattern)
    gates = (merged(layout, top, "poly") & merged(layout, top, "diff")).merged()
    centres = sorted((polygon.bbox().center().x, polygon.bbox().center().y) for polygon in gates.each())
    dx = centres[0][0] - min(slot["x_nm"] for slot in array.slots)
    dy = min(y for _, y in centres) - min(slot["y_nm"] for slot in array.slots)
    assert centres == sorted((slot["x_nm"] + dx, slot["y_nm"] + dy) for slot in array.slots)
    assert all(polygon.bbox().width() == 1500 and polygon.bbox().height() == 750 for polygon in gates.each())


def test_layout_command_writes_the_arrays_beside_their_gds(tmp_path, capsys):
    placements = tmp_path / "placement"
    placements.mkdir()
    placed(placements, "hex")
    out = tmp_path / "gds"
    assert main(["layout", "cs_array_hex", "--w", "0.75", "--l", "1.5", "--placements", str(placements),
                 "--out", str(out)]) == 0
    for name in ("cs_array_hex.gds", "cs_array_hex.spice", "cs_array_hex.md", "cs_array_hex.png"):
        assert (out / name).stat().st_size > 0
    assert "wrote" in capsys.readouterr().out


def test_layout_command_without_the_placement_fails_in_one_line(tmp_path, capsys):
    assert main(["layout", "cs_array_circ2", "--w", "0.75", "--l", "1.5", "--placements", str(tmp_path),
                 "--out", str(tmp_path / "gds")]) == 1
    error = capsys.readouterr().err.strip()
    assert "no such placement file" in error and len(error.splitlines()) == 1
    assert not (tmp_path / "gds").exists()


# figures of the report, against a hand count

def test_channel_and_track_figures_agree_with_a_hand_count(tmp_path):
    array, _, _ = drawn(tmp_path, "hex")
    figures = array.figures
    # 63 trunks at the 0.68 um met3 pitch, 0.34 um wide, 0.7 um margins and a 0.5 um pin
    assert figures["channel"][1] == 62 * 680 + 340 + 700 + 700 + 500
    # 63 units of 3 segments, 17 columns of 16 track positions
    assert figures["tracks"] == 189 and figures["met2"] + figures["met4"] == 189
    assert figures["columns"] == 17
    report = array.report("guidearray layout")
    assert "| share of the track positions used | 189 of 272 (69 %) |" in report
    assert "| channel of 63 met3 trunks | 86.04 | 44.40 | 3,820 |" in report


def test_pins_leave_in_the_order_the_report_lists(tmp_path):
    array, layout, top = drawn(tmp_path, "hex")
    order = [name for _, name, _ in array.figures["pins"]]
    assert sorted(order, key=lambda name: int(name[1:])) == [f"U{unit}" for unit in range(63)]
    found = []
    for metal in ("met2", "met4"):
        for shape in top.shapes(layout.layer(*LAYERS[metal + ".label"])).each():
            if shape.text.string.startswith("U"):
                found.append((shape.text.x, shape.text.string))
    assert [name for _, name in sorted(found)] == order
    xs = [x for x, _, _ in array.figures["pins"]]
    assert len(set(xs)) == len(xs)


@pytest.mark.parametrize("targets, choices, expected", [
    ([0, 10], [[1, 9], [2, 20]], [9, 2]),
    ([0, 10], [[2, 20], [1, 9]], [2, 9]),
])
def test_even_spread_takes_the_cheaper_assignment_in_either_order(targets, choices, expected):
    assert evenly(targets, choices) == expected


def test_readme_gives_the_pin_order_of_the_committed_report():
    report = (ROOT / "doc" / "cs_array_hex.md").read_text()
    order = re.findall(r"^\| \d+ \| `(U\d+)` \|", report, re.MULTILINE)
    readme = (ROOT / "README.md").read_text()
    block = readme.split("The pins of `cs_array_hex`, from left to right:")[1].split("\n\n")[1]
    assert len(order) == 63 and block.split() == order


# ring check of the drawn arrays

def written(tmp_path, layout, name="array.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


@pytest.mark.parametrize("pattern, neighbours", [("hex", 6), ("circ2", 4)])
def test_drawn_arrays_pass_the_ring_check(tmp_path, pattern, neighbours):
    array, layout, _ = drawn(tmp_path, pattern)
    report = ringcheck.check(written(tmp_path, layout))
    print(report.summary)
    assert report.faults == []
    assert f"every segment with its {neighbours} neighbours" in report.summary
    assert f"{len(array.slots) - sum(slot['role'] == 'dummy' for slot in array.slots)} segments" in report.summary


def test_hex_array_with_one_dummy_removed_fails_the_ring_check(tmp_path):
    array, layout, top = drawn(tmp_path, "hex")
    dummy = layout.cell(f"{array.name}_dummy").cell_index()
    pitch_x = array.placement["pitch_nm"][0]
    actives = {(slot["x_nm"], slot["y_nm"]) for slot in array.slots if slot["role"] == "active"}
    beside = next(slot for slot in array.slots if slot["role"] == "dummy"
                  and (slot["x_nm"] + pitch_x, slot["y_nm"]) in actives)
    half = layout.cell(f"{array.name}_dummy").bbox().width() // 2
    instance = next(instance for instance in top.each_inst() if instance.cell_index == dummy
                    and instance.trans.disp.x + half == beside["x_nm"] and instance.trans.disp.y <= beside["y_nm"]
                    and beside["y_nm"] - instance.trans.disp.y < 2000)
    instance.delete()
    faults = ringcheck.check(written(tmp_path, layout)).faults
    print("\n".join(faults))
    # the removed dummy was the west neighbour of one active segment and may border others in the rows beside it
    assert any("no segment or dummy to the west" in fault for fault in faults)
    assert all("no segment or dummy" in fault for fault in faults) and len(faults) <= 3


def test_hex_array_without_its_ring_tap_fails_the_ring_check(tmp_path):
    _, layout, top = drawn(tmp_path, "hex")
    tap = top.shapes(layout.layer(*LAYERS["tap"]))
    ring = [shape for shape in tap.each() if shape.is_polygon() and shape.polygon.holes()]
    assert len(ring) == 1
    tap.erase(ring[0])
    faults = ringcheck.check(written(tmp_path, layout)).faults
    assert any("no closed tap ring" in fault for fault in faults)
