"""Patterns and slot roles of the unit array"""

# segments of one unit, which is one orbit of the pattern's symmetry
SEGMENTS = {"simple": 1, "centroid": 2, "circ2": 4, "hex": 3}
PATTERNS = tuple(SEGMENTS)
ROLES = ("active", "reference", "dummy")
