"""Placement patterns"""

import builtins
import io
import json
import math
import os
from fractions import Fraction
from pathlib import Path

import pytest

from four_segment import mirrored
from guidearray import patterns
from guidearray.arrays import SEGMENTS
from guidearray.cli import main
from guidearray.patterns import PATTERNS, PlacementError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = ROOT / "spec"
SIZING = CASES / "sizing_segment_cell.json"
CELL = (2500, 1780)


@pytest.fixture(scope="module")
def placed():
    return {pattern: patterns.place(pattern, 63, 1, CELL) for pattern in PATTERNS}


def orbits(placement):
    """Slots of every unit, and of the reference under the key None."""
    found = {}
    for slot in placement["slots"]:
        if slot["role"] == "active":
            found.setdefault(slot["unit"], []).append(slot)
        elif slot["role"] == "reference":
            assert slot["unit"] is None
            found.setdefault(None, []).append(slot)
    return found


def scaled(placement, slot):
    """Exact offset of a slot from the centroid in pitches."""
    cx, cy = placement["centroid_nm"]
    pitch_x, pitch_y = placement["pitch_nm"]
    return Fraction(slot["x_nm"] - cx, pitch_x), Fraction(slot["y_nm"] - cy, pitch_y)


def is_quarter_orbit(placement, slots):
    points = {scaled(placement, slot) for slot in slots}
    u, v = scaled(placement, slots[0])
    return len(points) == 4 and points == {(u, v), (-v, u), (-u, -v), (v, -u)}


def is_third_orbit(placement, slots):
    """True when the slots are one orbit of 120-degree rotations once the rows are scaled to a regular lattice."""
    cx, cy = placement["centroid_nm"]
    pitch_x, pitch_y = placement["pitch_nm"]
    stretch = pitch_x * math.sqrt(3) / 2 / pitch_y
    points = [((slot["x_nm"] - cx) / pitch_x, (slot["y_nm"] - cy) * stretch / pitch_x) for slot in slots]
    if len(points) != 3:
        return False
    turn = 2 * math.pi / 3
    for x, y in points:
        image = (x * math.cos(turn) - y * math.sin(turn), x * math.sin(turn) + y * math.cos(turn))
        if min(math.dist(image, point) for point in points) > 1e-9:
            return False
    return min(math.dist(a, b) for index, a in enumerate(points) for b in points[index + 1:]) > 0.5


def peak(moments, order):
    """Largest norm of the running sum of the moments, less their mean, in the given order."""
    count, dimension = len(moments), len(moments[0])
    mean = [sum(moment[k] for moment in moments) / count for k in range(dimension)]
    running = [0.0] * dimension
    largest = 0.0
    for index in order:
        running = [running[k] + moments[index][k] - mean[k] for k in range(dimension)]
        largest = max(largest, math.sqrt(sum(value * value for value in running)))
    return largest


def positions(placement):
    return {(slot["x_nm"], slot["y_nm"]) for slot in placement["slots"]}


def neighbours(placement, slot):
    pitch_x, pitch_y = placement["pitch_nm"]
    x, y = slot["x_nm"], slot["y_nm"]
    if placement["pattern"] == "hex":
        half = pitch_x // 2
        steps = [(pitch_x, 0), (-pitch_x, 0), (half, pitch_y), (-half, pitch_y), (half, -pitch_y), (-half, -pitch_y)]
    else:
        steps = [(i * pitch_x, j * pitch_y) for i in (-1, 0, 1) for j in (-1, 0, 1) if (i, j) != (0, 0)]
    return [(x + dx, y + dy) for dx, dy in steps]


def place_command(tmp_path, *arguments, sizing=SIZING):
    return main(["place", "--sizing", str(sizing), "--out", str(tmp_path)] + list(arguments))


# orbits and segments

@pytest.mark.parametrize("pattern", PATTERNS)
def test_every_pattern_holds_63_units_and_the_reference(placed, pattern):
    placement = placed[pattern]
    found = orbits(placement)
    segments = SEGMENTS[pattern]
    print(f"{pattern}: {len(found)} orbits of {segments} segments, pitch {placement['pitch_nm']} nm")
    assert placement["segments_per_unit"] == segments
    assert len(found) == 64
    assert sorted(unit for unit in found if unit is not None) == list(range(63))
    for slots in found.values():
        assert sorted(slot["segment"] for slot in slots) == list(range(segments))
    for slot in placement["slots"]:
        for key in ("x_nm", "y_nm"):
            assert isinstance(slot[key], int) and not isinstance(slot[key], bool)
    assert len(positions(placement)) == len(placement["slots"])


@pytest.mark.parametrize("pattern", ["centroid", "circ2", "hex"])
def test_active_segments_centre_exactly_on_the_centroid(placed, pattern):
    placement = placed[pattern]
    active = [slot for slot in placement["slots"] if slot["role"] == "active"]
    cx, cy = placement["centroid_nm"]
    assert sum(slot["x_nm"] for slot in active) == cx * len(active)
    assert sum(slot["y_nm"] for slot in active) == cy * len(active)


def test_circ2_orbits_are_quarter_turns(placed):
    placement = placed["circ2"]
    found = orbits(placement)
    assert all(is_quarter_orbit(placement, slots) for slots in found.values())


def test_circ2_reference_is_the_central_two_by_two(placed):
    placement = placed["circ2"]
    reference = orbits(placement)[None]
    assert {(slot["row"], slot["col"]) for slot in reference} == {(8, 8), (8, 9), (9, 8), (9, 9)}
    assert {scaled(placement, slot) for slot in reference} == {
        (Fraction(sign_x, 2), Fraction(sign_y, 2)) for sign_x in (-1, 1) for sign_y in (-1, 1)}


def test_quarter_turn_check_rejects_mirror_images(placed):
    # Lan's four-segment cells share the grid and the centroid but not the rotation
    placement = mirrored(placed["circ2"])
    failing = [unit for unit, slots in orbits(placement).items() if not is_quarter_orbit(placement, slots)]
    print(f"mirror images: {len(failing)} of 64 orbits are not quarter turns")
    # only the eight orbits on the diagonal are both
    assert len(failing) == 56


def test_hex_orbits_are_third_turns_on_the_scaled_lattice(placed):
    placement = placed["hex"]
    found = orbits(placement)
    assert all(is_third_orbit(placement, slots) for slots in found.values())


def test_third_turn_check_rejects_a_swapped_segment(placed):
    # two units exchange one segment each, as in the centroid_swap fault
    placement = json.loads(json.dumps(placed["hex"]))
    first = next(slot for slot in placement["slots"] if slot["unit"] == 0 and slot["segment"] == 0)
    second = next(slot for slot in placement["slots"] if slot["unit"] == 62 and slot["segment"] == 0)
    first["unit"], second["unit"] = 62, 0
    failing = [unit for unit, slots in orbits(placement).items() if not is_third_orbit(placement, slots)]
    assert sorted(failing) == [0, 62]


def test_hex_reference_is_the_innermost_triangle(placed):
    placement = placed["hex"]
    cx, cy = placement["centroid_nm"]
    distance = {unit: math.hypot(slots[0]["x_nm"] - cx, (slots[0]["y_nm"] - cy) * placement["pitch_nm"][0]
                                 * math.sqrt(3) / 2 / placement["pitch_nm"][1]) for unit, slots in orbits(placement).items()}
    assert distance[None] == pytest.approx(placement["pitch_nm"][0] / math.sqrt(3))
    assert all(distance[None] < value for unit, value in distance.items() if unit is not None)


# switching sequence

@pytest.mark.parametrize("pattern", PATTERNS)
def test_sequence_is_a_permutation_of_the_units(placed, pattern):
    assert sorted(placed[pattern]["sequence"]) == list(range(63))


def test_simple_sequence_is_raster_order(placed):
    placement = placed["simple"]
    where = {slot["unit"]: (slot["y_nm"], slot["x_nm"]) for slot in placement["slots"] if slot["role"] == "active"}
    order = [where[unit] for unit in placement["sequence"]]
    assert order == sorted(order)


def test_placer_reads_no_gradient_file(tmp_path, monkeypatch):
    opened = []
    original = io.open

    def guarded(file, *arguments, **options):
        if isinstance(file, (str, os.PathLike)) and SPEC in Path(os.fspath(file)).resolve().parents:
            opened.append(str(file))
            raise PermissionError(f"{file} opened by the placer")
        return original(file, *arguments, **options)

    monkeypatch.setattr(builtins, "open", guarded)
    monkeypatch.setattr(io, "open", guarded)

    # check that the guard sees a read of the stress gradient
    with pytest.raises(PermissionError):
        (SPEC / "gradient_stress.json").read_text()
    opened.clear()

    # place every pattern with spec/ unreadable
    for pattern in PATTERNS:
        assert place_command(tmp_path, "--pattern", pattern) == 0
    assert opened == []


def test_balance_peak_does_not_depend_on_the_input_order():
    cases = [
        [[5.0], [1.0], [-2.0], [-4.0]],
        [[7.0], [3.0], [-1.0], [-2.0], [-6.0], [0.5]],
        [[3.0, 1.0], [-1.0, 2.0], [0.0, -4.0], [2.0, 2.0], [-5.0, 0.0]],
    ]
    for moments in cases:
        forward = peak(moments, patterns.balance(moments))
        backward = peak(moments[::-1], patterns.balance(moments[::-1]))
        print(f"balance {[moment for moment in moments]}: peak {forward:.4g} forward, {backward:.4g} reversed")
        assert forward == pytest.approx(backward, abs=1e-12)


def test_balance_finds_the_best_peak_of_a_hand_case():
    # Moments 3, -3, 1 and -1 have a mean of zero. The running sum is an integer and
    # must straddle a step of 3, so no order peaks below 2, and 1, -3, 3, -1 reaches 2.
    moments = [[3.0], [-3.0], [1.0], [-1.0]]
    order = patterns.balance(moments)
    assert sorted(order) == [0, 1, 2, 3]
    assert peak(moments, order) == pytest.approx(2.0)
    assert peak(moments[::-1], patterns.balance(moments[::-1])) == pytest.approx(2.0)


def test_balanced_sequence_beats_the_radius_order(placed):
    # the clean hex sequence must keep the running radius sum below that of the inside-out order
    placement = placed["hex"]
    cx, cy = placement["centroid_nm"]
    stretch = placement["pitch_nm"][0] * math.sqrt(3) / 2 / placement["pitch_nm"][1]
    found = orbits(placement)
    moments = [[(found[unit][0]["x_nm"] - cx) ** 2 + ((found[unit][0]["y_nm"] - cy) * stretch) ** 2]
               for unit in range(63)]
    balanced = peak(moments, placement["sequence"])
    inside_out = peak(moments, list(range(63)))
    print(f"hex running radius peak: {balanced:.4g} nm2 balanced, {inside_out:.4g} nm2 inside out")
    assert balanced < 0.1 * inside_out


# pitch

@pytest.mark.parametrize("demand, pitch", [(17, 5520), (16, 5060), (8, 2760), (2, 920)])
def test_track_pitch_against_hand_calculation(demand, pitch):
    # met2 at 460 nm and met4 at 920 nm: floor(p / 460) + floor(p / 920) tracks
    assert patterns.track_pitch(demand) == pitch
    assert pitch // 460 + pitch // 920 >= demand
    assert (pitch - 10) // 460 + (pitch - 10) // 920 < demand


def test_tracks_set_the_pitch_of_a_small_cell(tmp_path):
    assert place_command(tmp_path, "--pattern", "hex") == 0
    placement = json.loads((tmp_path / "hex.json").read_text())
    source = placement["pitch_source"]
    assert placement["pitch_nm"] == [5060, 4380]
    assert source["cell_nm"] == [2500, 1780]
    assert source["tracks_per_column"] == 16 and source["track_pitch_nm"] == 5060


@pytest.mark.parametrize("pattern", PATTERNS)
def test_track_demand_counts_active_segments_only(placed, pattern):
    placement = placed[pattern]
    active, every = {}, {}
    for slot in placement["slots"]:
        if slot["role"] == "dummy":
            continue
        # odd hex rows are offset by half a pitch, so a column and its offset neighbour share one pitch
        column = slot["x_nm"] // placement["pitch_nm"][0]
        every[column] = every.get(column, 0) + 1
        if slot["role"] == "active":
            active[column] = active.get(column, 0) + 1
    print(f"{pattern}: busiest column holds {max(active.values())} active and {max(every.values())} "
          f"active or reference segments")
    assert placement["pitch_source"]["tracks_per_column"] == max(active.values())


def test_circ2_pitch_is_square_and_set_by_16_tracks(placed):
    placement = placed["circ2"]
    assert placement["pitch_nm"] == [5060, 5060]
    assert placement["pitch_source"]["tracks_per_column"] == 16


def test_wide_cell_sets_the_pitch(tmp_path):
    assert place_command(tmp_path, "--pattern", "hex", sizing=CASES / "sizing_wide_cell.json") == 0
    placement = json.loads((tmp_path / "hex.json").read_text())
    source = placement["pitch_source"]
    # rows at sqrt(3) / 2 of 6000 nm, on a 15 nm step
    assert placement["pitch_nm"] == [6000, 5190]
    assert source["cell_nm"] == [6000, 1780]
    assert source["track_pitch_nm"] == 5060


# dummy rings

@pytest.mark.parametrize("pattern", PATTERNS)
def test_dummy_rings_grow(pattern):
    counts = []
    for dummies in (0, 1, 2):
        placement = patterns.place(pattern, 63, dummies, CELL)
        counts.append(sum(1 for slot in placement["slots"] if slot["role"] == "dummy"))
    print(f"{pattern}: dummies {counts} for 0, 1 and 2 rings")
    assert counts[0] == 0 and 0 < counts[1] < counts[2]
    if pattern != "hex":
        rows = 1 + max(slot["row"] for slot in patterns.place(pattern, 63, 0, CELL)["slots"])
        cols = 64 * SEGMENTS[pattern] // rows
        assert counts[1] == (rows + 2) * (cols + 2) - rows * cols
        assert counts[2] == (rows + 4) * (cols + 4) - rows * cols


@pytest.mark.parametrize("pattern", PATTERNS)
@pytest.mark.parametrize("dummies", [1, 2])
def test_every_used_slot_has_all_its_neighbours(pattern, dummies):
    placement = patterns.place(pattern, 63, dummies, CELL)
    present = positions(placement)
    for slot in placement["slots"]:
        if slot["role"] != "dummy":
            assert all(point in present for point in neighbours(placement, slot)), slot


@pytest.mark.parametrize("pattern", PATTERNS)
def test_without_dummies_the_edge_is_open(pattern):
    placement = patterns.place(pattern, 63, 0, CELL)
    present = positions(placement)
    assert any(point not in present for slot in placement["slots"] for point in neighbours(placement, slot))


# bad input

@pytest.mark.parametrize("arguments, message", [
    (["--pattern", "circ2", "--units", "62"], "square number"),
    (["--pattern", "hex", "--units", "0"], "--units"),
    (["--pattern", "simple", "--units", "-1"], "--units"),
    (["--pattern", "nopattern"], "nopattern"),
    (["--pattern", "hex", "--dummies", "-1"], "--dummies"),
    (["--pattern", "hex", "--sizing", str(CASES / "nosuch_sizing.json")], "no sizing"),
    (["--pattern", "hex", "--sizing", str(CASES / "sizing_cell_truncated.json")], "not a sizing"),
    (["--pattern", "hex", "--sizing", str(CASES / "sizing_no_cell.json")], "segment.cell_nm is missing"),
])
def test_bad_request_exits_with_one_line(tmp_path, capsys, arguments, message):
    try:
        code = place_command(tmp_path, *arguments)
    except SystemExit as stop:
        code = stop.code
    assert code not in (0, None)
    error = capsys.readouterr().err.strip()
    assert message in error and len(error.splitlines()) == 1
    assert not list(tmp_path.iterdir())


def test_cell_size_not_a_number_exits_with_one_line(tmp_path, capsys):
    assert place_command(tmp_path, "--pattern", "hex", sizing=CASES / "sizing_cell_not_number.json") == 1
    error = capsys.readouterr().err.strip()
    assert "cell" in error and len(error.splitlines()) == 1


@pytest.mark.parametrize("case, message", [
    ("nosuch_placement.json", "no such"),
    ("placement_garbled.json", "not a placement"),
    ("placement_not_permutation.json", "permutation"),
    ("placement_missing_segment.json", "exactly the segments 0 to 1"),
])
def test_bad_placement_file_fails_to_load(case, message):
    with pytest.raises(PlacementError, match=message):
        patterns.load(CASES / case)


def test_repeated_segment_number_fails_to_load():
    with pytest.raises(PlacementError):
        patterns.load(CASES / "placement_repeated_segment.json")


def test_shared_position_fails_to_load():
    with pytest.raises(PlacementError):
        patterns.load(CASES / "placement_shared_position.json")


def test_hand_placement_loads():
    placement = patterns.load(CASES / "placement_hand.json")
    assert placement["sequence"] == [0, 2, 1]


# written files

@pytest.mark.parametrize("pattern", PATTERNS)
def test_command_writes_the_placement_and_its_map(tmp_path, capsys, pattern):
    assert place_command(tmp_path, "--pattern", pattern) == 0
    output = capsys.readouterr().out
    assert f"place {pattern}: 63 units of {SEGMENTS[pattern]} segments" in output
    written = patterns.load(tmp_path / f"{pattern}.json")
    assert written == json.loads(json.dumps(patterns.place(pattern, 63, 1, CELL)))
    assert (tmp_path / f"{pattern}.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# unit counts of the hex pattern

@pytest.mark.parametrize("units, nearest", [(62, (31, 63)), (64, (63, 127)), (2, (1, 3)), (30, (15, 31))])
def test_hex_refuses_a_count_that_is_not_one_less_than_a_power_of_two(units, nearest):
    with pytest.raises(PlacementError, match=rf"--units cannot be {units}: the nearest are {nearest[0]} and {nearest[1]}"):
        patterns.place("hex", units, 1, CELL)


@pytest.mark.parametrize("units", [1, 3, 7, 15, 31])
def test_hex_places_one_less_than_a_power_of_two(units):
    placement = patterns.place("hex", units, 1, CELL)
    assert len(orbits(placement)) == units + 1


def test_load_refuses_a_hex_count_the_pattern_cannot_hold():
    with pytest.raises(PlacementError, match="units cannot be 2: the nearest are 1 and 3"):
        patterns.load(CASES / "placement_hex_two_units.json")


# overlapping cells

def test_abutting_cells_load():
    # the hand case has cells of exactly its pitch, 2000 by 1000 nm
    placement = patterns.load(CASES / "placement_hand.json")
    assert placement["pitch_source"]["cell_nm"] == placement["pitch_nm"]


def test_overlap_names_both_slots():
    with pytest.raises(PlacementError) as caught:
        patterns.load(CASES / "placement_overlap.json")
    message = str(caught.value)
    print(message)
    assert "overlap by 100 nm" in message
    assert "slots[0] (reference segment 0 at 0, 0 nm)" in message
    assert "slots[1] (unit 0, segment 0 at 1900, 0 nm)" in message


@pytest.mark.parametrize("order", ["forward", "reversed"])
@pytest.mark.parametrize("shift, depth", [(0, None), (1, 1), (100, 100)], ids=["abutting", "1nm", "100nm"])
def test_overlap_of_hand_cells_in_both_orders(tmp_path, order, shift, depth):
    data = json.loads((CASES / "placement_hand.json").read_text())
    data["slots"][1]["x_nm"] -= shift
    if order == "reversed":
        data["slots"].reverse()
    path = tmp_path / "placement.json"
    path.write_text(json.dumps(data))
    if depth is None:
        patterns.load(path)
    else:
        with pytest.raises(PlacementError, match=f"overlap by {depth} nm"):
            patterns.load(path)


def test_overlap_in_y_is_found(tmp_path):
    data = json.loads((CASES / "placement_hand.json").read_text())
    data["slots"][2]["y_nm"] -= 1
    path = tmp_path / "placement.json"
    path.write_text(json.dumps(data))
    with pytest.raises(PlacementError, match="overlap by 1 nm"):
        patterns.load(path)


def test_hex_slot_moved_onto_its_neighbour_is_refused(tmp_path):
    # the gap between two cells of a row is the pitch less the cell, so moving one by the gap and 100 nm overlaps
    placement = patterns.place("hex", 63, 1, CELL)
    slot = next(item for item in placement["slots"] if item["unit"] == 0 and item["segment"] == 0)
    slot["x_nm"] += placement["pitch_nm"][0] - CELL[0] + 100
    path = tmp_path / "hex.json"
    path.write_text(json.dumps(placement))
    with pytest.raises(PlacementError, match="overlap by 100 nm"):
        patterns.load(path)


# fields of a placement file

@pytest.mark.parametrize("case, message", [
    ("placement_units_text.json", 'units is the text "3", not an integer'),
    ("placement_cell_text.json", 'pitch_source.cell_nm[0] is the text "2000", not an integer'),
    ("placement_cell_fraction.json", "pitch_source.cell_nm[0] is 2000.7, not an integer"),
    ("placement_slots_object.json", "slots is a JSON object, not a list"),
    ("placement_top_list.json", "not a placement file, it holds a list of 2 values, not a JSON object"),
])
def test_placement_field_of_the_wrong_kind_fails(case, message):
    with pytest.raises(PlacementError) as caught:
        patterns.load(CASES / case)
    assert f"{CASES / case}: {message}" == str(caught.value)


@pytest.mark.parametrize("field, value, message", [
    (("units",), True, "units is true, not an integer"),
    (("units",), 0, "units is 0, but must be at least 1"),
    (("segments_per_unit",), 2, "segments_per_unit is 2, but pattern simple has 1"),
    (("pitch_nm",), [2000], "pitch_nm holds 1 value, not 2"),
    (("pitch_nm", 1), 0, "pitch_nm[1] is 0, but must be at least 1"),
    (("centroid_nm", 0), None, "centroid_nm[0] is null, not an integer"),
    (("rim_nm",), "far", 'rim_nm is the text "far", not a number'),
    (("sequence", 1), 2.0, "sequence[1] is 2.0, not an integer"),
    (("slots", 1, "role"), "spare", 'slots[1].role is the text "spare", not one of active, reference, dummy'),
    (("slots", 1, "unit"), "0", 'slots[1].unit is the text "0", not an integer'),
    (("slots", 1, "unit"), 3, "slots[1].unit is 3, but must be from 0 to 2"),
    (("slots", 0, "unit"), 1, "slots[0].unit is 1, but a reference slot has null"),
    (("slots", 0, "segment"), -1, "slots[0].segment is -1, but must be from 0 to 0"),
    (("slots", 2, "x_nm"), 0.5, "slots[2].x_nm is 0.5, not an integer"),
    (("pattern",), "nopattern", 'pattern is the text "nopattern", not one of simple, centroid, circ2, hex'),
], ids=lambda value: None)
def test_placement_field_checks(tmp_path, field, value, message):
    data = json.loads((CASES / "placement_hand.json").read_text())
    parent = data
    for key in field[:-1]:
        parent = parent[key]
    parent[field[-1]] = value
    path = tmp_path / "placement.json"
    path.write_text(json.dumps(data))
    with pytest.raises(PlacementError) as caught:
        patterns.load(path)
    assert str(caught.value) == f"{path}: {message}"


def test_missing_field_is_named(tmp_path):
    data = json.loads((CASES / "placement_hand.json").read_text())
    del data["pitch_source"]["cell_nm"]
    path = tmp_path / "placement.json"
    path.write_text(json.dumps(data))
    with pytest.raises(PlacementError, match=r"pitch_source.cell_nm is missing"):
        patterns.load(path)


def test_truncated_placement_says_where_it_breaks_off():
    with pytest.raises(PlacementError, match="not a placement file, its JSON breaks off unfinished"):
        patterns.load(CASES / "placement_garbled.json")


# segment cells of the sizing

@pytest.mark.parametrize("case, message", [
    ("sizing_cell_text.json", 'segment.cell_nm[0] is the text "2500", not an integer'),
    ("sizing_cell_fraction.json", "segment.cell_nm[0] is 2500.7, not an integer"),
])
def test_place_refuses_a_cell_that_is_not_whole_nm(tmp_path, capsys, case, message):
    assert place_command(tmp_path, "--pattern", "hex", sizing=CASES / case) == 1
    error = capsys.readouterr().err.strip()
    assert message in error and len(error.splitlines()) == 1
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("cell", [("2500", 1780), (2500.7, 1780), (True, 1780), (2500,)])
def test_place_refuses_a_cell_it_would_coerce(cell):
    with pytest.raises(PlacementError, match="segment cell"):
        patterns.place("hex", 63, 1, cell)


def test_garbled_placement_says_where(tmp_path):
    path = tmp_path / "placement.json"
    path.write_text('{"pattern": "hex",, "units": 63}\n')
    with pytest.raises(PlacementError, match="not a placement file, its JSON is garbled at line 1, column 19"):
        patterns.load(path)
