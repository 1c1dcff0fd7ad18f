"""Four-segment placement of Lan"""

import copy


def mirrored(placement):
    """Rebuild a circ2 placement with mirror images in place of rotations.

    Every rotation orbit of circ2 has exactly one segment in the first quadrant
    about the centroid. Its mirror images in the two axes make the orbit of the
    four-segment pattern, and these orbits tile the same grid.
    """
    result = copy.deepcopy(placement)
    cx, cy = result["centroid_nm"]
    by_position = {(slot["x_nm"], slot["y_nm"]): slot for slot in result["slots"]}

    # collect the first-quadrant segment of every orbit
    seeds = []
    for slot in placement["slots"]:
        if slot["role"] != "dummy" and slot["x_nm"] > cx and slot["y_nm"] > cy:
            seeds.append((slot["role"], slot["unit"], slot["x_nm"] - cx, slot["y_nm"] - cy))

    # assign its mirror images to the same unit
    for role, unit, dx, dy in seeds:
        images = [(dx, dy), (-dx, dy), (-dx, -dy), (dx, -dy)]
        for segment, (x, y) in enumerate(images):
            slot = by_position[(cx + x, cy + y)]
            slot["role"], slot["unit"], slot["segment"] = role, unit, segment
    return result
