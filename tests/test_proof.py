"""Cancellation proofs"""

import json
from pathlib import Path

import pytest
from sympy import QQ, RR, Rational, sqrt
from sympy.polys.rings import ring

from guidearray import patterns, proof
from guidearray.cli import main
from guidearray.proof import ProofError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL = (2500, 1780)


def placed(pattern):
    return patterns.place(pattern, 63, 1, CELL)


def written(placement, folder):
    path = Path(folder) / f"{placement['pattern']}.json"
    path.write_text(json.dumps(placement))
    return path


def mirrored_circ2(monkeypatch):
    # rebuild circ2 with Lan's mirror images in place of the rotations
    with monkeypatch.context() as patch:
        patch.setattr(patterns, "rotate_quarter", lambda a, b: [(a, b), (-a, b), (-a, -b), (a, -b)])
        return placed("circ2")


def first_quadrant(placement, key):
    cx, cy = placement["centroid_nm"]
    role = "reference" if key == "reference" else "active"
    for slot in placement["slots"]:
        if slot["role"] == role and (role == "reference" or slot["unit"] == key):
            if slot["x_nm"] > cx and slot["y_nm"] > cy:
                return slot["x_nm"] - cx, slot["y_nm"] - cy
    raise AssertionError(f"orbit {key} has no segment in the first quadrant")


# claims on the patterns of the paper

@pytest.mark.parametrize("order_n", [1, 2, 3, 4])
def test_circle_total_is_free_of_theta(order_n):
    assert proof.circle_free(order_n)[0] == "proved"


@pytest.mark.parametrize("order_n", [1, 2, 3, 4])
def test_circle_sets_match(order_n):
    assert proof.circle_match(order_n)[0] == "proved"


@pytest.mark.parametrize("order_n", [2, 3, 4])
def test_circle_holds_below_two_to_the_n(order_n):
    assert proof.circle_beyond(order_n)[0] == "proved"


def test_hexagon_is_free_of_theta_and_sets_match():
    assert proof.hex_free()[0] == "proved"
    assert proof.hex_match()[0] == "proved"


@pytest.mark.parametrize("order_n", [1, 2, 3, 4])
def test_circle_fails_at_two_to_the_n(order_n):
    n, steps = proof.circle_steps(order_n)
    total = proof.circle_total(n, steps, 2 ** order_n, centred=True, homogeneous=True)
    assert proof.holds(proof.theta_part(total), "")[0] == "failed"
    status, detail = proof.circle_breaks(order_n)
    assert status == "proved" and f"c**{2 ** order_n}" in detail


def test_hexagon_fails_at_order_three():
    n, steps = proof.hex_steps()
    assert proof.holds(proof.theta_part(proof.circle_total(n, steps, 3)), "")[0] == "failed"
    assert proof.hex_breaks()[0] == "proved"


def test_every_claim_proves():
    lines = []
    assert proof.prove(say=lines.append) is True
    assert lines[-1] == "prove: 18 of 18 claims proved"
    assert sum("PROVED" in line for line in lines) == 18


# exact zero test

def test_zero_test_decides_only_rational_polynomials():
    space, x = ring("x", QQ)
    assert proof.decide_zero(space.zero) is True
    assert proof.decide_zero(x - x + QQ(1, 3)) is False
    assert proof.decide_zero(Rational(0)) is True
    assert proof.decide_zero(0.0) is None
    # zero, but left as an unrecognised radical
    assert proof.decide_zero(sqrt(2 + sqrt(3)) - (sqrt(2) + sqrt(6)) / 2) is None
    assert proof.decide_zero(ring("x", RR)[0].zero) is None


def test_undecided_zero_test_fails_the_proof(monkeypatch, tmp_path):
    path = written(placed("circ2"), tmp_path)
    monkeypatch.setattr(proof, "decide_zero", lambda value: None)
    lines = []
    assert proof.prove(say=lines.append) is False
    assert proof.prove(path, say=lines.append) is False
    # only the count of orbits needs no zero test
    assert [line for line in lines if "PROVED" in line] == [line for line in lines if "19/20" in line]
    assert sum("UNDECIDED" in line for line in lines) == 36
    assert sum("FAILED, 64 orbits checked, 64 fail" in line for line in lines) == 1
    assert sum(line.startswith("prove        ") and "could not decide" in line for line in lines) == 64
    assert all(row.project is None for row in proof.table1() if row.exact)


# orbits of placement files

@pytest.mark.parametrize("pattern", ["circ2", "hex", "centroid"])
def test_clean_placement_passes_every_orbit(pattern):
    report = proof.check_orbits(placed(pattern))
    assert (report.checked, report.failures, report.count_problems) == (64, [], [])


def test_clean_circ2_file_proves(tmp_path, capsys):
    path = written(placed("circ2"), tmp_path)
    assert main(["prove", "--placement", str(path)]) == 0
    assert "64 orbits checked, none fails" in capsys.readouterr().out


def test_simple_placement_claims_nothing(tmp_path):
    lines = []
    assert proof.prove(written(placed("simple"), tmp_path), say=lines.append) is True
    assert "NOTHING CLAIMED" in lines[-2]
    assert lines[-1] == "prove: 19 of 20 claims proved, 1 of them claims nothing and is not proved"


def test_mirrored_circ2_fails_every_non_diagonal_orbit(monkeypatch, tmp_path, capsys):
    placement = mirrored_circ2(monkeypatch)
    report = proof.check_orbits(placement)
    diagonal = set()
    for key in list(range(63)) + ["reference"]:
        a, b = first_quadrant(placement, key)
        if a == b:
            diagonal.add(key)
    failing = {key for key, _ in report.failures}
    assert len(diagonal) == 8 and len(failing) == 64 - 8
    assert failing.isdisjoint(diagonal)
    assert all(conditions == ["sum X^2 = sum Y^2 (py^2 sum u^2 = px^2 sum v^2)"] for _, conditions in report.failures)
    assert main(["prove", "--placement", str(written(placement, tmp_path))]) == 1
    assert "64 orbits checked, 56 fail" in capsys.readouterr().out


def test_hex_segments_exchanged_across_the_centroid_fail():
    placement = placed("hex")
    cx, cy = placement["centroid_nm"]
    actives = [slot for slot in placement["slots"] if slot["role"] == "active"]
    left = min(actives, key=lambda slot: (slot["x_nm"], slot["y_nm"]))
    image = (2 * cx - left["x_nm"], 2 * cy - left["y_nm"])
    across = min((slot for slot in actives if slot["unit"] != left["unit"]),
                 key=lambda slot: ((slot["x_nm"] - image[0]) ** 2 + (slot["y_nm"] - image[1]) ** 2))
    left["unit"], across["unit"] = across["unit"], left["unit"]
    report = proof.check_orbits(placement)
    assert sorted(key for key, _ in report.failures) == sorted([left["unit"], across["unit"]])


@pytest.mark.parametrize("pattern", ["circ2", "hex", "centroid"])
def test_one_nm_off_fails(pattern):
    # move one segment by 1 nm, which breaks only its own orbit
    placement = placed(pattern)
    slot = next(slot for slot in placement["slots"] if slot["role"] == "active" and slot["unit"] == 40)
    slot["x_nm"] += 1
    assert [key for key, _ in proof.check_orbits(placement).failures] == [40]

    # move the centroid by 1 nm, which breaks every orbit
    placement = placed(pattern)
    placement["centroid_nm"][1] += 1
    assert len(proof.check_orbits(placement).failures) == 64


def test_hex_row_pitch_one_nm_off_fails():
    placement = placed("hex")
    placement["pitch_nm"][1] += 1
    failures = proof.check_orbits(placement).failures
    assert len(failures) == 64
    assert all(conditions == ["sum X^2 = sum Y^2 (4 py^2 sum u^2 = 3 px^2 sum v^2)"] for _, conditions in failures)


def test_missing_orbit_fails_the_count():
    placement = placed("hex")
    placement["slots"] = [slot for slot in placement["slots"] if slot["role"] != "reference"]
    problems = proof.check_orbits(placement).count_problems
    assert problems == ["63 orbits, not units + 1 = 64"]
    status, _ = proof.placement_claims(placement, "hex")[0][1]()
    assert status == "failed"


# bad input

def test_missing_placement_file_fails():
    with pytest.raises(ProofError, match="no such placement"):
        proof.prove(CASES / "nosuch_placement.json")


def test_garbled_placement_file_fails():
    with pytest.raises(ProofError, match="not a placement"):
        proof.prove(CASES / "proof_placement_garbled.json")


def test_coordinate_that_is_not_an_integer_fails(tmp_path):
    placement = placed("circ2")
    placement["slots"][5]["x_nm"] += 0.5
    path = tmp_path / "circ2.json"
    path.write_text(json.dumps(placement))
    with pytest.raises(ProofError, match="not an integer"):
        proof.prove(path)


def test_prove_command_names_bad_input(capsys):
    assert main(["prove", "--placement", str(CASES / "proof_placement_garbled.json")]) == 1
    error = capsys.readouterr().err.strip()
    assert "not a placement" in error and len(error.splitlines()) == 1


@pytest.mark.parametrize("case, message", [
    ("nosuch_gradient.json", "no such"),
    ("proof_gradient_garbled.json", "terms.a10 is the text \"fifteen mV\", not a number"),
    ("gradient_hand_linear.json", "not a rim-coordinate gradient"),
])
def test_bad_gradient_fails_table1(case, message):
    with pytest.raises(ProofError, match=message):
        proof.table1(gradient=CASES / case)


@pytest.mark.parametrize("gm_id", [0.0, -8.0, float("nan"), "8"])
def test_gm_id_that_is_not_positive_fails_table1(gm_id):
    with pytest.raises(ProofError, match="gm/ID"):
        proof.table1(gm_id=gm_id)


# Table 1 of the matching paper

def test_table1_is_zero_exactly_for_circ2_and_hex():
    rows = {row.pattern: row for row in proof.table1()}
    assert [row.paper for row in rows.values()] == ["4.8807", "1.6966e-2", "1.4090e-4", "0", "0"]
    for pattern in ("circ2", "hex"):
        assert rows[pattern].exact and rows[pattern].project == 0 and rows[pattern].project.is_Integer
    for pattern in ("simple", "centroid", "four-segment"):
        assert not rows[pattern].exact and rows[pattern].project > 0
    print(proof.table1_text(rows.values()))


def test_table1_figures_at_the_stress_gradient():
    # a10 beside, a11 across the diagonals, a20 over 8/10 of the rim squared
    rows = {row.pattern: row.project for row in proof.table1(gm_id=8.0)}
    assert rows["simple"] == Rational(24) and rows["centroid"] == Rational(16, 5)
    assert rows["four-segment"] == Rational(256, 25)


@pytest.mark.parametrize("terms, turn", [
    ({(1, 0): Rational(1, 50), (0, 1): Rational(1, 100)}, 0),
    ({(1, 0): Rational(1, 100), (0, 1): Rational(1, 50)}, 1),
])
def test_worst_turn_is_the_largest_in_either_order(terms, turn):
    a_points, b_points = proof.CELLS["simple"]
    assert proof.worst_mismatch(a_points, b_points, terms, 8.0) == (Rational(32), turn)
