"""Exact proofs of gradient cancellation"""

import re
from collections import namedtuple
from fractions import Fraction
from functools import lru_cache
from pathlib import Path

from sympy import QQ, Integer, Rational, cyclotomic_poly, factor, sqrt, symbols
from sympy.polys.rings import PolyElement, ring

from . import gradient, patterns
from .arrays import SEGMENTS as ORBIT_SIZE

STRESS = Path(__file__).resolve().parent.parent / "spec" / "gradient_stress.json"


class ProofError(Exception):
    pass


# exact zero test

def decide_zero(value):
    """True or False when the value is exactly zero or not, None when that cannot be decided.

    Only polynomials over the rationals are decided. Their expanded form is
    canonical, so the test is structural. Anything else (a float, a radical,
    a function) is left undecided, and an undecided test fails its claim.
    """
    if isinstance(value, PolyElement):
        if value.ring.domain != QQ:
            return None
        return not value
    if isinstance(value, Rational):
        return value == 0
    return None


def holds(value, what):
    decision = decide_zero(value)
    if decision is True:
        return "proved", what
    if decision is False:
        return "failed", f"not so: {leading(value)}"
    return "undecided", "the zero test could not decide"


def breaks(value, what):
    decision = decide_zero(value)
    if decision is False:
        return "proved", f"{what}: {leading(value)}"
    if decision is True:
        return "failed", "the remainder is zero, so the claim does not fail there"
    return "undecided", "the zero test could not decide"


def leading(value):
    """Short text of a nonzero remainder: its terms of highest degree in c, factored."""
    if not isinstance(value, PolyElement) or not value:
        return str(value)
    top = max(monomial[1] for monomial, _ in value.terms())
    part = value.ring({monomial: coefficient for monomial, coefficient in value.terms() if monomial[1] == top})
    text = str(factor(part.as_expr()))
    note = ", with z = exp(2 pi i / n)" if re.search(r"\bz\b", text) else ""
    return f"{text} + ... ({len(value.terms())} terms{note})"


# orbits of the circle in Q(zeta_n)

def coefficient_terms(order, homogeneous=False):
    return [(i, total - i) for total in range(order + 1) if not homogeneous or total == order
            for i in range(total, -1, -1)]


def coefficient_name(i, j):
    return f"a{i}{j}" if i < 10 and j < 10 else f"a{i}_{j}"


@lru_cache(maxsize=None)
def circle_total(n, steps, order, centred=False, homogeneous=False):
    """Total of a general polynomial over points at angles theta0 + 2 pi step / n, reduced.

    The ring holds s = sin(theta0), c = cos(theta0) and z = exp(2 pi i / n),
    then the centre, the radius and the coefficients a_ij. The total is
    returned in normal form modulo s^2 + c^2 - 1 and the cyclotomic polynomial
    of z. The two have leading terms s^2 and a power of z, which share no
    variable, so they form a Groebner basis under lex order and the normal
    form is unique. A centred total (x0 = y0 = 0) loses no generality for a
    general polynomial, because a shift of the centre only changes the
    coefficients.
    """
    terms = coefficient_terms(order, homogeneous)
    names = ["s", "c", "z"] + ([] if centred else ["x0", "y0"]) + ["rho"] + [coefficient_name(i, j) for i, j in terms]
    space, *generators = ring(",".join(names), QQ)
    s, c, z = generators[:3]
    x0, y0 = (space.zero, space.zero) if centred else generators[3:5]
    rho = generators[3 if centred else 5]
    coefficients = dict(zip(terms, generators[-len(terms):]))

    cyclotomic = space(cyclotomic_poly(n, symbols("z")).as_expr())
    basis = [s ** 2 + c ** 2 - 1, cyclotomic]
    # i is z^(n/4), so n must be a multiple of four
    imaginary = z ** (n // 4)
    top_x = max(i for i, _ in terms)
    top_y = max(j for _, j in terms)

    total = space.zero
    for step in steps:
        # take the cosine and sine of the rotation exactly in the cyclotomic field
        forward, backward = z ** (step % n), z ** ((-step) % n)
        cosine = ((forward + backward) * QQ(1, 2)).rem([cyclotomic])
        sine = (-imaginary * (forward - backward) * QQ(1, 2)).rem([cyclotomic])
        x = x0 + rho * (c * cosine - s * sine)
        y = y0 + rho * (s * cosine + c * sine)

        # raise to powers, reducing as they grow
        x_power, y_power = [space.one], [space.one]
        for _ in range(top_x):
            x_power.append((x_power[-1] * x).rem(basis))
        for _ in range(top_y):
            y_power.append((y_power[-1] * y).rem(basis))
        for (i, j), coefficient in coefficients.items():
            total += coefficient * (x_power[i] * y_power[j]).rem(basis)
    return total.rem(basis)


def theta_part(total):
    """Terms of a normal form that carry c or s, so depend on theta0."""
    return total.ring({monomial: coefficient for monomial, coefficient in total.terms() if monomial[0] or monomial[1]})


def circle_steps(order_n, shifted=False):
    """Steps of the N-th order circle in Q(zeta) with n = 2^(N+1), so that pi / 2^N is one step."""
    return 2 ** (order_n + 1), tuple(2 * k + (1 if shifted else 0) for k in range(2 ** order_n))


def hex_steps(shifted=False):
    """Steps of the three-point sets in Q(zeta_12), where 120 degrees is four steps and 60 degrees two."""
    return 12, tuple(4 * k + (2 if shifted else 0) for k in range(3))


# claims on the patterns of the paper

def circle_free(order_n):
    n, steps = circle_steps(order_n)
    total = circle_total(n, steps, order_n)
    return holds(theta_part(total), f"{len(total.terms())} terms remain, none in c or s")


def circle_match(order_n):
    n, x_steps = circle_steps(order_n)
    _, y_steps = circle_steps(order_n, shifted=True)
    difference = circle_total(n, x_steps, order_n) - circle_total(n, y_steps, order_n)
    return holds(difference, "Tot(X) - Tot(Y) is exactly zero")


def circle_beyond(order_n):
    n, steps = circle_steps(order_n)
    order = 2 ** order_n - 1
    total = circle_total(n, steps, order, centred=True)
    return holds(theta_part(total), f"{len(total.terms())} terms remain, none in c or s")


def circle_breaks(order_n):
    n, steps = circle_steps(order_n)
    order = 2 ** order_n
    total = circle_total(n, steps, order, centred=True, homogeneous=True)
    return breaks(theta_part(total), f"order-{order} terms leave")


def hex_free():
    n, steps = hex_steps()
    total = circle_total(n, steps, 2)
    return holds(theta_part(total), f"{len(total.terms())} terms remain, none in c or s")


def hex_match():
    n, x_steps = hex_steps()
    _, y_steps = hex_steps(shifted=True)
    difference = circle_total(n, x_steps, 2) - circle_total(n, y_steps, 2)
    return holds(difference, "Tot(X) - Tot(Y) is exactly zero")


def hex_breaks():
    n, steps = hex_steps()
    return breaks(theta_part(circle_total(n, steps, 3)), "a general cubic leaves")


def paper_claims():
    claims = []
    for order_n in range(1, 5):
        points = 2 ** order_n
        claims.append((f"circle N={order_n}, {points} points: total free of theta0 for every polynomial of order <= {order_n}",
                       lambda order_n=order_n: circle_free(order_n)))
        claims.append((f"circle N={order_n}: X set and Y set (shifted by pi/{points}) match to order {order_n}",
                       lambda order_n=order_n: circle_match(order_n)))
    claims.append(("hexagon, 3 points: total free of theta0 for every polynomial of order <= 2", hex_free))
    claims.append(("hexagon: X set and Y set (shifted by pi/3) match to order 2", hex_match))
    claims.append(("hexagon fails at order 3: total depends on theta0", hex_breaks))
    for order_n in range(1, 5):
        points = 2 ** order_n
        claims.append((f"circle N={order_n} fails at order {points}: total depends on theta0",
                       lambda order_n=order_n: circle_breaks(order_n)))
    # beyond the paper, which claims order N only
    for order_n in range(2, 5):
        claims.append((f"circle N={order_n}: total free of theta0 up to order 2^N - 1 = {2 ** order_n - 1}",
                       lambda order_n=order_n: circle_beyond(order_n)))
    return claims


# orbits of a placement file

OrbitReport = namedtuple("OrbitReport", "pattern checked failures count_problems")


def read_placement(path):
    try:
        return patterns.load(path)
    except patterns.PlacementError as error:
        raise ProofError(str(error)) from None


def orbits_of(placement):
    """Active slots grouped by unit, and the reference slots as one more orbit."""
    orbits = {}
    for slot in placement["slots"]:
        if slot["role"] == "active":
            key = slot["unit"]
        elif slot["role"] == "reference":
            key = "reference"
        else:
            continue
        orbits.setdefault(key, []).append((Integer(slot["x_nm"]), Integer(slot["y_nm"])))
    return orbits


@lru_cache(maxsize=None)
def coefficient_ring(order):
    terms = coefficient_terms(order)
    space, *generators = ring(",".join(coefficient_name(i, j) for i, j in terms), QQ)
    return space, dict(zip(terms, generators))


def omega(order, x, y):
    """General polynomial of the given order at (x, y), its coefficients the ring's generators."""
    space, coefficients = coefficient_ring(order)
    return space.zero + gradient.omega(coefficients, x, y)


def orbit_conditions(pattern, points, centre, pitch):
    """Moment conditions of the pattern's theorem, in integers, with the ones that fail."""
    cx, cy = centre
    px, py = pitch
    us = [x - cx for x, _ in points]
    vs = [y - cy for _, y in points]
    conditions = {"sum u = 0": sum(us) == 0, "sum v = 0": sum(vs) == 0}
    if pattern in ("circ2", "hex"):
        conditions["sum u v = 0"] = sum(u * v for u, v in zip(us, vs)) == 0
    if pattern == "circ2":
        conditions["sum X^2 = sum Y^2 (py^2 sum u^2 = px^2 sum v^2)"] = (
            py ** 2 * sum(u * u for u in us) == px ** 2 * sum(v * v for v in vs))
    if pattern == "hex":
        conditions["sum X^2 = sum Y^2 (4 py^2 sum u^2 = 3 px^2 sum v^2)"] = (
            4 * py ** 2 * sum(u * u for u in us) == 3 * px ** 2 * sum(v * v for v in vs))
    return [name for name, good in conditions.items() if not good]


def orbit_excess(pattern, points, centre, pitch):
    """Orbit total less the total the pattern's theorem predicts, for a general polynomial.

    circ2 scales by the pitch, X = u / px and Y = v / py. hex scales the rows
    to a regular lattice, X = u / px and Y = sqrt(3) v / (2 py), because a
    regular row pitch is sqrt(3)/2 of the column pitch. Only squares of X and
    Y enter, so every value stays rational.
    """
    cx, cy = centre
    px, py = pitch
    order = 1 if pattern == "centroid" else 2
    _, coefficients = coefficient_ring(order)
    total = sum((omega(order, x, y) for x, y in points), coefficient_ring(order)[0].zero)
    predicted = len(points) * omega(order, cx, cy)
    if pattern == "circ2":
        radius = sum(Rational((x - cx) ** 2, px ** 2) + Rational((y - cy) ** 2, py ** 2) for x, y in points)
        predicted += (coefficients[(2, 0)] * px ** 2 + coefficients[(0, 2)] * py ** 2) * QQ(radius.p, radius.q) * QQ(1, 2)
    elif pattern == "hex":
        radius = sum(Rational((x - cx) ** 2, px ** 2) + Rational(3 * (y - cy) ** 2, 4 * py ** 2) for x, y in points)
        stretch = QQ(4, 3) * py ** 2
        predicted += (coefficients[(2, 0)] * px ** 2 + coefficients[(0, 2)] * stretch) * QQ(radius.p, radius.q) * QQ(1, 2)
    return total - predicted


def check_orbits(placement):
    """Check every orbit of a placement against its pattern's theorem."""
    pattern = placement["pattern"]
    if pattern not in ORBIT_SIZE:
        raise ProofError(f"unknown pattern {pattern!r}")
    orbits = orbits_of(placement)
    units = placement["units"]
    size = placement["segments_per_unit"]

    # count the orbits and their points
    problems = []
    if len(orbits) != units + 1:
        problems.append(f"{len(orbits)} orbits, not units + 1 = {units + 1}")
    if size != ORBIT_SIZE[pattern]:
        problems.append(f"{size} segments per unit, but a {pattern} orbit has {ORBIT_SIZE[pattern]} points")
    for key in sorted(orbits, key=str):
        if len(orbits[key]) != size:
            problems.append(f"orbit {key} has {len(orbits[key])} points, not {size}")
    if pattern == "simple":
        return OrbitReport(pattern, len(orbits), [], problems)

    # check every orbit, never a sample
    centre = tuple(Integer(value) for value in placement["centroid_nm"])
    pitch = tuple(Integer(value) for value in placement["pitch_nm"])
    failures = []
    for key in sorted(orbits, key=lambda key: (key == "reference", str(key).zfill(6))):
        points = orbits[key]
        decision = decide_zero(orbit_excess(pattern, points, centre, pitch))
        if decision is True:
            continue
        if decision is None:
            failures.append((key, ["the zero test could not decide"]))
            continue
        failures.append((key, orbit_conditions(pattern, points, centre, pitch) or ["total differs from the prediction"]))
    return OrbitReport(pattern, len(orbits), failures, problems)


LAWS = {
    "circ2": "sum = 4 Omega(c) + (a20 px^2 + a02 py^2) sum(X^2 + Y^2) / 2 for every polynomial of order <= 2",
    "hex": "sum = 3 Omega(c) + (a20 px^2 + a02 (4/3) py^2) sum(X^2 + Y^2) / 2 for every polynomial of order <= 2",
    "centroid": "sum = 2 Omega(c) for every polynomial of order <= 1",
    "simple": "no cancellation is claimed",
}


def placement_claims(placement, name):
    pattern = placement["pattern"]
    reports = []

    def report():
        if not reports:
            reports.append(check_orbits(placement))
        return reports[0]

    def counts():
        if report().count_problems:
            return "failed", "; ".join(report().count_problems)
        return "proved", f"{report().checked} orbits of {placement['segments_per_unit']} points"

    def sums():
        if pattern == "simple":
            return "nothing claimed", "one-point orbits cancel nothing, so nothing is proved either"
        failures = report().failures
        lines = [f"{'reference' if key == 'reference' else f'unit {key}'}: {', '.join(conditions)}"
                 for key, conditions in failures]
        if failures:
            return "failed", f"{report().checked} orbits checked, {len(failures)} fail", lines
        return "proved", f"{report().checked} orbits checked, none fails"

    return [
        (f"{name}: units + 1 orbits of segments_per_unit points", counts),
        (f"{name}: every {pattern} orbit, {LAWS[pattern]}", sums),
    ]


# the whole proof

def prove(placement=None, say=print):
    """Run every claim, print one line per claim, and return True only when every claim is proved.

    A claim that crashes or whose zero test is undecided counts as failed.
    An unreadable placement file raises ProofError before any claim runs.
    """
    claims = paper_claims()
    if placement is not None:
        claims += placement_claims(read_placement(placement), f"placement {placement}")

    proved, unclaimed = 0, 0
    for index, (label, claim) in enumerate(claims, start=1):
        lines = []
        try:
            status, detail, *rest = claim()
            lines = rest[0] if rest else []
        except ProofError:
            raise
        except Exception as error:
            status, detail = "failed", f"the proof stopped: {type(error).__name__}: {error}"
        say(f"prove {index:2d}/{len(claims)} {label}: {status.upper()}, {detail}")
        for line in lines:
            say(f"prove        {line}")
        if status == "proved":
            proved += 1
        elif status == "nothing claimed":
            unclaimed += 1

    # a pattern that claims nothing passes without being proved
    tail = f", {unclaimed} of them claims nothing and is not proved" if unclaimed else ""
    say(f"prove: {proved} of {len(claims)} claims proved{tail}")
    return proved + unclaimed == len(claims)


# Table 1 of the matching paper

Row = namedtuple("Row", "pattern paper project exact")
PAPER = {"simple": "4.8807", "centroid": "1.6966e-2", "four-segment": "1.4090e-4", "circ2": "0", "hex": "0"}

# unit cells at a pitch of two, so every centre is an integer
CELLS = {
    # A beside B
    "simple": ([(-1, 0)], [(1, 0)]),
    # A B over B A
    "centroid": ([(-1, 1), (1, -1)], [(1, 1), (-1, -1)]),
    # A B B A over A B B A: A and B are each a mirror set (x, y), (-x, y), (-x, -y), (x, -y)
    "four-segment": ([(3, 1), (-3, 1), (-3, -1), (3, -1)], [(1, 1), (-1, 1), (-1, -1), (1, -1)]),
}


def load_gradient(path):
    """Read a gradient file in rim coordinates with exact rational coefficients."""
    try:
        data = gradient.load_coefficients(path, exact=True)
    except gradient.GradientError as error:
        raise ProofError(str(error)) from None
    if data["coordinates"] != "rim":
        raise ProofError(f"{path}: not a rim-coordinate gradient file, its coordinates are {data['coordinates']}")
    return {key: Rational(value.numerator, value.denominator) if isinstance(value, Fraction) else Integer(value)
            for key, value in data["terms"].items()}


def worst_mismatch(a_points, b_points, terms, gm_id):
    """Largest |gm/ID (mean shift of A - mean shift of B)| in percent over the four 90-degree turns of the cell.

    Coordinates are divided by the rim radius, the largest distance of a
    segment centre from the cell centre. Returns the value and the turn.
    """
    rim = sqrt(max(x * x + y * y for x, y in a_points + b_points))
    gain = Rational(str(gm_id)) * 100

    def mean_shift(points):
        return sum(sum(value * (x / rim) ** i * (y / rim) ** j for (i, j), value in terms.items())
                   for x, y in points) / len(points)

    values = []
    for turn in range(4):
        a_turned, b_turned = a_points, b_points
        for _ in range(turn):
            a_turned = [(-y, x) for x, y in a_turned]
            b_turned = [(-y, x) for x, y in b_turned]
        values.append(abs((gain * (mean_shift(a_turned) - mean_shift(b_turned))).expand()))
    worst = max(range(4), key=lambda turn: (values[turn], -turn))
    return values[worst], worst


def exact_zero_mismatch(n, a_steps, b_steps):
    """Zero when A and B match for a general quadratic at every theta0, else None."""
    difference = circle_total(n, a_steps, 2) - circle_total(n, b_steps, 2)
    return Integer(0) if decide_zero(difference) is True else None


def table1(gm_id=8.0, gradient=STRESS):
    """Rows of Table 1 of the matching paper beside the project's figures.

    circ2 and hex are the paper's second-order circle (A on the four X points,
    B on the four Y points) and hexagon (A and B on the two interleaved
    three-point sets). Their figure is an exact zero for every quadratic and
    every theta0, so it reproduces the paper and exact is True. The other
    three are evaluated under the given gradient (the locked stress gradient
    by default), worst over the four turns of the cell, and are compared only,
    because the paper does not give its gradient. For them exact is False.
    """
    if isinstance(gm_id, bool) or not isinstance(gm_id, (int, float)) or not 0 < gm_id < float("inf"):
        raise ProofError(f"gm/ID must be a positive number, not {gm_id!r}")
    terms = load_gradient(gradient)
    rows = []
    for pattern in ("simple", "centroid", "four-segment"):
        a_points, b_points = CELLS[pattern]
        value, _ = worst_mismatch(a_points, b_points, terms, gm_id)
        rows.append(Row(pattern, PAPER[pattern], value, False))
    circle = circle_steps(2)[0]
    rows.append(Row("circ2", PAPER["circ2"],
                    exact_zero_mismatch(circle, circle_steps(2)[1], circle_steps(2, shifted=True)[1]), True))
    rows.append(Row("hex", PAPER["hex"], exact_zero_mismatch(12, hex_steps()[1], hex_steps(shifted=True)[1]), True))
    return rows


def table1_text(rows):
    lines = [f"{'pattern':<13} {'paper (%)':>10} {'project (%)':>12}  basis"]
    for row in rows:
        figure = "undecided" if row.project is None else f"{float(row.project):.5g}"
        basis = "exact zero, every quadratic" if row.exact else "stress gradient, compared only"
        lines.append(f"{row.pattern:<13} {row.paper:>10} {figure:>12}  {basis}")
    return "\n".join(lines)
