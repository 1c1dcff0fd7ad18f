"""Placement of the unit array"""

import math

from . import fields
from .arrays import PATTERNS, ROLES, SEGMENTS
from .layout.rules import RULES


class PlacementError(Exception):
    pass


# orbits in index coordinates

def square_side(units, pattern, option="--units"):
    orbits = units + 1
    side = math.isqrt(orbits)
    if side * side != orbits:
        raise PlacementError(f"pattern {pattern} holds a square number of orbits, so {option} must be "
                             f"one less than a square (3, 8, 15, 24, 35, 48, 63, ...), not {units}")
    return side


def hex_count(units, option="--units"):
    """Refuse a unit count that is not 2^N - 1, naming the counts on either side."""
    orbits = units + 1
    if orbits & (orbits - 1):
        upper = 1 << orbits.bit_length()
        raise PlacementError(f"pattern hex holds 2^N - 1 units, so {option} cannot be {units}: "
                             f"the nearest are {upper // 2 - 1} and {upper - 1}")


def check_units(pattern, units, option="--units"):
    if pattern == "hex":
        hex_count(units, option)
    else:
        square_side(units, pattern, option)


def rotate_quarter(a, b):
    """Orbit of (a, b) under rotations of 90 degrees about the origin."""
    return [(a, b), (-b, a), (-a, -b), (b, -a)]


def rotate_third(p, q):
    """Orbit of lattice point (p, q) under rotations of 120 degrees about the triangle centre (1/3, 1/3).

    The lattice is spanned by 1 and w = exp(i pi / 3), so (p, q) is p + q w.
    A rotation by 120 degrees about (1/3, 1/3) maps (p, q) to (1 - p - q, p).
    """
    first = (p, q)
    second = (1 - p - q, p)
    third = (1 - second[0] - second[1], second[0])
    return [first, second, third]


def simple_orbits(units):
    side = square_side(units, "simple")
    # doubled index coordinates about the centre, so every value is an integer
    orbits = []
    for row in range(side):
        for col in range(side):
            orbits.append([(row, col)])
    return side, side, orbits


def centroid_orbits(units):
    side = square_side(units, "centroid")
    rows, cols = side, 2 * side
    orbits = []
    for row in range(rows):
        for col in range(cols):
            mate = (rows - 1 - row, cols - 1 - col)
            if (row, col) < mate:
                orbits.append([(row, col), mate])
    return rows, cols, orbits


def circ2_orbits(units):
    side = 2 * square_side(units, "circ2")
    orbits = []
    # doubled coordinates about the centre are odd integers
    for b in range(1, side, 2):
        for a in range(1, side, 2):
            points = rotate_quarter(a, b)
            orbits.append([((y + side - 1) // 2, (x + side - 1) // 2) for x, y in points])
    return side, side, orbits


def hex_radius9(p, q):
    """Nine times the squared distance of p + q w from the rotation centre, on the regular lattice."""
    a, b = 3 * p - 1, 3 * q - 1
    return a * a + a * b + b * b


def hex_orbits(units):
    if units < 1:
        raise PlacementError(f"--units must be at least 1, not {units}")
    hex_count(units)
    wanted = units + 1
    reach = int(math.sqrt(wanted * 3)) + 3
    seen = set()
    orbits = []
    for q in range(-reach, reach + 1):
        for p in range(-reach, reach + 1):
            if (p, q) in seen:
                continue
            points = rotate_third(p, q)
            seen.update(points)
            orbits.append(points)
    orbits.sort(key=lambda points: (hex_radius9(*points[0]), min(points)))
    chosen = orbits[:wanted]
    if len(chosen) < wanted or hex_radius9(*chosen[-1][0]) >= hex_radius9(reach, 0):
        raise PlacementError(f"the hex lattice search did not reach {wanted} orbits")
    return chosen


# switching sequence from the geometry alone

def balance(moments):
    """Order orbits so that the running sum of their moments, less the mean, stays near zero.

    Each step takes the largest remaining deviation that keeps the running sum
    within a bound, or the one that brings it nearest zero when none does.
    Placing the extremes early leaves small deviations for the end. The bound
    is searched from half to the whole of the largest deviation, and the order
    with the smallest peak of the running sum is kept.
    """
    count = len(moments)
    dimension = len(moments[0])
    mean = [sum(moment[k] for moment in moments) / count for k in range(dimension)]
    deviations = [[moment[k] - mean[k] for k in range(dimension)] for moment in moments]

    def norm(vector):
        return math.sqrt(sum(value * value for value in vector))

    def order_for(bound):
        left = list(range(count))
        running = [0.0] * dimension
        order, peak = [], 0.0
        while left:
            after = {index: norm([running[k] + deviations[index][k] for k in range(dimension)]) for index in left}
            within = [index for index in left if after[index] <= bound]
            if within:
                best = max(within, key=lambda index: (norm(deviations[index]), -index))
            else:
                best = min(left, key=lambda index: (after[index], index))
            order.append(best)
            left.remove(best)
            running = [running[k] + deviations[best][k] for k in range(dimension)]
            peak = max(peak, norm(running))
        return peak, order

    largest = max(norm(deviation) for deviation in deviations)
    if largest == 0:
        return list(range(count))
    results = [order_for(largest * step / 200) + (step,) for step in range(100, 201)]
    _, order, _ = min(results, key=lambda result: (round(result[0], 9), result[2]))
    return order


# track demand and pitch

def tracks_per_pitch(pitch_nm):
    return pitch_nm // RULES["met2.pitch"] + pitch_nm // RULES["met4.pitch"]


def track_pitch(demand):
    """Smallest pitch on a 10 nm step whose met2 and met4 tracks hold the demand."""
    pitch = 10
    while tracks_per_pitch(pitch) < demand:
        pitch += 10
    return pitch


def round_up(value, step):
    return -(-int(value) // step) * step


# placement

def place(pattern, units=63, dummies=1, cell_nm=(2000, 2000)):
    if pattern not in PATTERNS:
        raise PlacementError(f"unknown pattern '{pattern}': patterns are {', '.join(PATTERNS)}")
    if not isinstance(units, int) or isinstance(units, bool) or units < 1:
        raise PlacementError(f"--units must be a positive integer, not {units!r}")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise PlacementError(f"--dummies must be zero or a positive integer, not {dummies!r}")
    whole = [isinstance(value, int) and not isinstance(value, bool) for value in cell_nm]
    if len(whole) != 2 or not all(whole) or min(cell_nm) <= 0:
        raise PlacementError(f"segment cell {list(cell_nm)!r} is not two positive integers in nm")
    cell_w, cell_h = cell_nm

    if pattern == "hex":
        return place_hex(units, dummies, cell_w, cell_h)
    return place_grid(pattern, units, dummies, cell_w, cell_h)


def assign(orbit_keys, moments, radius, raster=False):
    """Pick the reference as the innermost orbit, number the rest from the inside out and order them for switching.

    Returns the reference orbit, the unit number of every other orbit and the
    switching sequence as unit numbers.
    """
    reference = min(range(len(orbit_keys)), key=lambda index: (radius[index], orbit_keys[index]))
    if raster:
        others = sorted((index for index in range(len(orbit_keys)) if index != reference), key=lambda index: orbit_keys[index])
        sequence = list(range(len(others)))
    else:
        others = sorted((index for index in range(len(orbit_keys)) if index != reference),
                        key=lambda index: (radius[index], orbit_keys[index]))
        sequence = balance([moments[index] for index in others])
    unit_of = {orbit: unit for unit, orbit in enumerate(others)}
    return reference, unit_of, sequence


def place_grid(pattern, units, dummies, cell_w, cell_h):
    builder = {"simple": simple_orbits, "centroid": centroid_orbits, "circ2": circ2_orbits}[pattern]
    rows, cols, orbits = builder(units)

    # Only active segments need a drain track, and some column is always free of the
    # reference, so the busiest column holds one track per row.
    demand = rows
    pitch_x = round_up(max(cell_w, track_pitch(demand)), 10)
    pitch_y = round_up(cell_h, 10)
    if pattern == "circ2":
        # a square pitch keeps the rotation orbits equal under a quadratic gradient up to their radius
        pitch_y = max(pitch_y, pitch_x)

    # moments about the centre in doubled index coordinates
    def centred(point):
        row, col = point
        return 2 * col - (cols - 1), 2 * row - (rows - 1)

    radius, moments = [], []
    for orbit in orbits:
        points = [centred(point) for point in orbit]
        u, v = points[0]
        if pattern == "circ2":
            radius.append(u * u + v * v)
            moments.append((u * u + v * v,))
        elif pattern == "centroid":
            x, y = u * pitch_x, v * pitch_y
            radius.append(x * x + y * y)
            moments.append((x * x, x * y, y * y))
        else:
            radius.append((u * pitch_x) ** 2 + (v * pitch_y) ** 2)
            moments.append((0.0,))
    keys = [min(orbit) for orbit in orbits]
    reference, unit_of, sequence = assign(keys, moments, radius, raster=pattern == "simple")

    slots = {}
    for index, unit in unit_of.items():
        for segment, (row, col) in enumerate(orbits[index]):
            slots[(row + dummies, col + dummies)] = ("active", unit, segment)
    for segment, (row, col) in enumerate(orbits[reference]):
        slots[(row + dummies, col + dummies)] = ("reference", None, segment)
    for row in range(rows + 2 * dummies):
        for col in range(cols + 2 * dummies):
            slots.setdefault((row, col), ("dummy", None, None))

    def position(row, col):
        return col * pitch_x, row * pitch_y

    centre = ((cols - 1 + 2 * dummies) * pitch_x // 2, (rows - 1 + 2 * dummies) * pitch_y // 2)
    return finish(pattern, units, dummies, slots, position, centre, sequence, pitch_x, pitch_y, 0,
                  cell_w, cell_h, demand)


def place_hex(units, dummies, cell_w, cell_h):
    orbits = hex_orbits(units)
    members = {point for orbit in orbits for point in orbit}

    # dummy rings by lattice distance
    ring = set(members)
    for _ in range(dummies):
        grown = set(ring)
        for p, q in ring:
            for dp, dq in ((1, 0), (-1, 0), (0, 1), (0, -1), (1, -1), (-1, 1)):
                grown.add((p + dp, q + dq))
        ring = grown
    dummy_points = ring - members

    # rows and columns, with the lowest row even so that odd rows carry the offset
    def index(point):
        p, q = point
        return q, p + q // 2

    all_points = members | dummy_points
    row_base = min(q for _, q in all_points)
    row_base -= row_base % 2
    col_base = min(index(point)[1] for point in all_points)

    radius = [hex_radius9(*orbit[0]) for orbit in orbits]
    keys = [min(orbit) for orbit in orbits]
    reference, unit_of, sequence = assign(keys, [(value,) for value in radius], radius)

    # count the drain tracks of the active segments, because a reference segment ties its drain to the bias rail
    columns = {}
    for orbit_index in unit_of:
        for point in orbits[orbit_index]:
            _, col = index(point)
            columns[col] = columns.get(col, 0) + 1
    demand = max(columns.values())
    pitch_x = round_up(max(cell_w, track_pitch(demand)), 10)
    # rows at sqrt(3)/2 of the pitch make the lattice nearly regular, and a multiple of
    # 15 nm puts the centre, a third of a row up, on the 5 nm grid
    pitch_y = max(round_up(cell_h, 15), 15 * round(pitch_x * math.sqrt(3) / 2 / 15))

    slots = {}
    for orbit_index, unit in unit_of.items():
        for segment, point in enumerate(orbits[orbit_index]):
            slots[point] = ("active", unit, segment)
    for segment, point in enumerate(orbits[reference]):
        slots[point] = ("reference", None, segment)
    for point in dummy_points:
        slots[point] = ("dummy", None, None)

    def position(p, q):
        row, col = index((p, q))
        row -= row_base
        col -= col_base
        return col * pitch_x + (row % 2) * pitch_x // 2, row * pitch_y

    def grid(point):
        row, col = index(point)
        return row - row_base, col - col_base

    # the rotation centre is (1/3, 1/3) on the lattice, half a pitch right and a third of a row up
    origin_x, origin_y = position(0, 0)
    centre = (origin_x + pitch_x // 2, origin_y + pitch_y // 3)
    return finish("hex", units, dummies, slots, position, centre, sequence, pitch_x, pitch_y, 0.5,
                  cell_w, cell_h, demand, grid=grid)


def finish(pattern, units, dummies, slots, position, centre, sequence, pitch_x, pitch_y, row_offset,
           cell_w, cell_h, demand, grid=None):
    records = []
    for key in sorted(slots, key=lambda point: (position(*point)[1], position(*point)[0])):
        role, unit, segment = slots[key]
        x, y = position(*key)
        row, col = grid(key) if grid else key
        records.append({"row": row, "col": col, "x_nm": x, "y_nm": y, "role": role, "unit": unit, "segment": segment})
    active = [record for record in records if record["role"] == "active"]
    cx = sum(record["x_nm"] for record in active) / len(active)
    cy = sum(record["y_nm"] for record in active) / len(active)
    if pattern == "simple":
        # one-point orbits centre nowhere in particular, so the mean is used
        centre = (round(cx), round(cy))
    elif abs(cx - centre[0]) > 1e-6 or abs(cy - centre[1]) > 1e-6:
        raise PlacementError(f"{pattern}: the active segments centre on ({cx}, {cy}), not on the pattern's centre {centre}")
    rim = max(math.hypot(record["x_nm"] - centre[0], record["y_nm"] - centre[1]) for record in active)
    return {
        "pattern": pattern,
        "units": units,
        "segments_per_unit": SEGMENTS[pattern],
        "dummies": dummies,
        "pitch_nm": [pitch_x, pitch_y],
        "row_offset": row_offset,
        "pitch_source": {
            "cell_nm": [cell_w, cell_h],
            "tracks_per_column": demand,
            "track_pitch_nm": track_pitch(demand),
            "met2_pitch_nm": RULES["met2.pitch"],
            "met4_pitch_nm": RULES["met4.pitch"],
        },
        "centroid_nm": [int(centre[0]), int(centre[1])],
        "rim_nm": round(rim, 3),
        "sequence": sequence,
        "slots": records,
    }


def slot_name(index, slot):
    where = f"at {slot['x_nm']}, {slot['y_nm']} nm"
    if slot["role"] == "active":
        return f"slots[{index}] (unit {slot['unit']}, segment {slot['segment']} {where})"
    if slot["role"] == "reference":
        return f"slots[{index}] (reference segment {slot['segment']} {where})"
    return f"slots[{index}] (dummy {where})"


def overlap(slots, width, height):
    """Return the first two slots whose cells overlap, with the depth of the overlap in nm, or None."""
    order = sorted(range(len(slots)), key=lambda index: (slots[index]["x_nm"], slots[index]["y_nm"], index))
    found = None
    for position, first in enumerate(order):
        for second in order[position + 1:]:
            dx = slots[second]["x_nm"] - slots[first]["x_nm"]
            if dx >= width:
                break
            dy = abs(slots[second]["y_nm"] - slots[first]["y_nm"])
            if dy < height:
                pair = tuple(sorted((first, second)))
                if found is None or pair < found[:2]:
                    found = pair + (min(width - dx, height - dy),)
    return found


def load(path):
    """Read a placement file and check that it is whole."""
    data = fields.read(path, PlacementError, "placement file", missing="no such placement file")

    # check every field's kind
    pattern = data["pattern"].text(PATTERNS)
    units = data["units"].integer(low=1)
    segments = data["segments_per_unit"].integer(low=1)
    if segments != SEGMENTS[pattern]:
        data["segments_per_unit"].fail(f"is {segments}, but pattern {pattern} has {SEGMENTS[pattern]}")
    for value in data["pitch_nm"].items(length=2):
        value.integer(low=1)
    for value in data["centroid_nm"].items(length=2):
        value.integer()
    data["rim_nm"].number(low=0)
    width, height = (value.integer(low=1) for value in data["pitch_source"]["cell_nm"].items(length=2))
    sequence = [value.integer() for value in data["sequence"].items()]
    slots = data["slots"].items(least=1)
    for slot in slots:
        role = slot["role"].text(ROLES)
        slot["x_nm"].integer()
        slot["y_nm"].integer()
        if role == "active":
            slot["unit"].integer(0, units - 1)
            slot["segment"].integer(0, segments - 1)
        elif role == "reference":
            slot["unit"].null("a reference slot has null")
            slot["segment"].integer(0, segments - 1)
        else:
            slot["unit"].null("a dummy slot has null")
            slot["segment"].null("a dummy slot has null")
    placement = data.value

    # check the orbits and positions
    if sorted(sequence) != list(range(units)):
        raise PlacementError(f"{path}: the sequence is not a permutation of the {units} units")
    numbers = {}
    for slot in placement["slots"]:
        if slot["role"] != "dummy":
            owner = slot["unit"] if slot["role"] == "active" else "reference"
            numbers.setdefault(owner, []).append(slot["segment"])
    whole = list(range(segments))
    if sorted(key for key in numbers if key != "reference") != list(range(units)) or any(
            sorted(values) != whole for key, values in numbers.items() if key != "reference"):
        raise PlacementError(f"{path}: every unit must have exactly the segments 0 to {segments - 1}")
    if sorted(numbers.get("reference", [])) != whole:
        raise PlacementError(f"{path}: the reference must have exactly the segments 0 to {segments - 1}")
    positions = [(slot["x_nm"], slot["y_nm"]) for slot in placement["slots"]]
    if len(set(positions)) != len(positions):
        raise PlacementError(f"{path}: two slots share one position")
    found = overlap(placement["slots"], width, height)
    if found:
        first, second, depth = found
        raise PlacementError(f"{path}: the cells of {slot_name(first, placement['slots'][first])} and "
                             f"{slot_name(second, placement['slots'][second])} overlap by {depth} nm "
                             f"(cells of {width} by {height} nm)")
    try:
        check_units(pattern, units, "units")
    except PlacementError as error:
        raise PlacementError(f"{path}: {error}") from None
    return placement
