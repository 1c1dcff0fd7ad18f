"""Gradient analysis"""

import json
import math
from pathlib import Path

import pytest

from four_segment import mirrored
from guidearray import gradient, patterns, sizing, spice
from guidearray.cli import main
from guidearray.gradient import GradientError
from guidearray.patterns import PATTERNS
from guidearray.sizing import linearity

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STRESS = ROOT / "spec" / "gradient_stress.json"
SIZING = CASES / "sizing_segment_cell.json"
HAND = CASES / "placement_hand.json"
# gm/ID of the sized segment at tt, from build/sizing/dac6.json
SIZED_GM_ID = 7.76
# current of one hex segment, 10 uA over three, at which that gm/ID holds
SEGMENT_CURRENT = 10e-6 / 3
SEGMENT = "sky130_fd_pr__nfet_01v8 w=0.75 l=1.5"


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("placement")
    for pattern in PATTERNS:
        assert main(["place", "--pattern", pattern, "--sizing", str(SIZING), "--out", str(folder)]) == 0
    return folder


def stress_result(placed, pattern, gm_id=SIZED_GM_ID):
    placement = patterns.load(placed / f"{pattern}.json")
    return gradient.analyse(placement, gradient.load_coefficients(STRESS), gm_id)


def scaled_stress(path, factor):
    data = json.loads(STRESS.read_text())
    data["terms"] = {name: value * factor for name, value in data["terms"].items()}
    path.write_text(json.dumps(data))
    return path


def one_line(capsys):
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1, error
    return error


# gradient files

def test_stress_file_reads():
    coefficients = gradient.load_coefficients(STRESS)
    assert coefficients["coordinates"] == "rim"
    assert coefficients["terms"] == {(1, 0): 0.015, (0, 1): 0.009, (2, 0): 0.016, (1, 1): 0.004, (0, 2): -0.008}


@pytest.mark.parametrize("case, message", [
    ("nosuch_gradient.json", "no such"),
    ("gradient_garbled.json", "terms.a10 is the text \"fifteen mV\", not a number"),
    ("gradient_bad_term.json", "b20"),
    ("gradient_bad_value.json", "steep"),
    ("gradient_bad_unit.json", "furlong"),
])
def test_bad_gradient_file_fails(case, message):
    with pytest.raises(GradientError, match=message):
        gradient.load_coefficients(CASES / case)


@pytest.mark.parametrize("arguments, message", [
    (["--placement", str(CASES / "nosuch_placement.json"), "--coeffs", str(STRESS)], "no such placement"),
    (["--placement", str(CASES / "placement_garbled.json"), "--coeffs", str(STRESS)], "not a placement"),
    (["--placement", str(HAND), "--coeffs", str(CASES / "gradient_garbled.json")], "not a number"),
])
def test_bad_input_exits_with_one_line(capsys, arguments, message):
    assert main(["gradient", "--gm-id", "8"] + arguments) == 1
    assert message in one_line(capsys)


# Omega

def test_omega_against_hand_calculation():
    terms = gradient.load_coefficients(STRESS)["terms"]
    # at x = 0.5, y = -0.25:
    # 0.015 (0.5) + 0.009 (-0.25) = 5.25 mV from the linear terms
    # 0.016 (0.25) + 0.004 (-0.125) - 0.008 (0.0625) = 3.0 mV from the quadratic terms
    assert gradient.omega(terms, 0.5, -0.25) == pytest.approx(0.00825, abs=1e-15)
    assert gradient.omega(terms, 0.5, -0.25, order=1) == pytest.approx(0.00525, abs=1e-15)
    assert gradient.omega(terms, 0.5, -0.25, order=0) == 0


# hand-made placement
#
# The reference sits at (0, 0) nm and units 0, 1 and 2 at (2000, 0), (0, 1000) and
# (2000, 1000), about the centroid (1000, 500). In um from the centroid, the reference
# is at (-1, -0.5), unit 0 at (1, -0.5), unit 1 at (-1, 0.5) and unit 2 at (1, 0.5).
#
# Linear case, a10 = 2 mV/um and a01 = 5 mV/um:
#   Omega is -4.5 mV at the reference, -0.5, 0.5 and 4.5 mV at units 0, 1 and 2,
#   so the units sit 4, 5 and 9 mV above the reference. At gm/ID 5 the unit errors
#   are -2.0, -2.5 and -4.5 %.
#   Sequence 0, 2, 1 gives currents 0.980, 0.955 and 0.975, a total of 2.910 and an
#   LSB of 0.970. The outputs 0.980 and 1.935 give INL 1/97 and -1/194 at codes 1
#   and 2. DNL is 1/97, -3/194 and 1/194. Worst pair is unit 0 against unit 2, 2.5 %.
#
# Cross term a11 = 4 mV/um2 added:
#   xy is 0.5 at the reference and unit 2 and -0.5 at units 0 and 1, so units 0 and 1
#   drop by 4 mV against the reference. The units then sit 0, 1 and 9 mV above it,
#   and the errors are 0, -0.5 and -4.5 %.

HAND_ERRORS = {0: -0.020, 1: -0.025, 2: -0.045}
HAND_INL = [0.0, 1 / 97, -1 / 194, 0.0]
HAND_DNL = [1 / 97, -3 / 194, 1 / 194]
HAND_CROSS_ERRORS = {0: 0.0, 1: -0.005, 2: -0.045}


def test_hand_placement_analysis():
    placement = patterns.load(HAND)
    result = gradient.analyse(placement, gradient.load_coefficients(CASES / "gradient_hand_linear.json"), 5.0)
    for unit, error in HAND_ERRORS.items():
        assert result["unit_error_pct"][str(unit)] / 100 == pytest.approx(error, abs=1e-9)
    assert result["inl_by_code"] == pytest.approx(HAND_INL, abs=1e-9)
    assert result["dnl_by_step"] == pytest.approx(HAND_DNL, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(1 / 97, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(3 / 194, abs=1e-9)
    assert result["worst_pair_pct"] == pytest.approx(2.5, abs=1e-9)
    assert result["worst_pair_units"] == [0, 2]


@pytest.mark.parametrize("order, expected", [(None, HAND_CROSS_ERRORS), (1, HAND_ERRORS)])
def test_order_one_drops_the_quadratic_terms(tmp_path, capsys, order, expected):
    output = tmp_path / "result.json"
    arguments = ["gradient", "--placement", str(HAND), "--coeffs", str(CASES / "gradient_hand_quadratic.json"),
                 "--gm-id", "5", "--json", str(output)]
    if order is not None:
        arguments += ["--order", str(order)]
    assert main(arguments) == 0
    assert "simple" in capsys.readouterr().out
    errors = json.loads(output.read_text())["unit_error_pct"]
    for unit, error in expected.items():
        assert errors[str(unit)] / 100 == pytest.approx(error, abs=1e-9)


def test_rim_coordinates_scale_by_the_rim_radius():
    placement = patterns.load(HAND)
    rim_um = placement["rim_nm"] / 1000
    physical = {"terms": {(1, 0): 0.002, (0, 1): 0.005}, "coordinates": "um"}
    normalised = {"terms": {(1, 0): 0.002 * rim_um, (0, 1): 0.005 * rim_um}, "coordinates": "rim"}
    expected = gradient.unit_errors(placement, physical, 5.0)
    found = gradient.unit_errors(placement, normalised, 5.0)
    assert found == pytest.approx(expected, abs=1e-12)


# worst pair

@pytest.mark.parametrize("errors, value, pair", [
    ({0: 0.010, 1: -0.020, 2: 0.005}, 0.030, (0, 1)),
    ({2: 0.005, 1: -0.020, 0: 0.010}, 0.030, (0, 1)),
    ({0: -0.020, 1: 0.010, 2: 0.005}, 0.030, (1, 0)),
    ({2: 0.005, 1: 0.010, 0: -0.020}, 0.030, (1, 0)),
])
def test_worst_pair_in_either_order(errors, value, pair):
    found, units = gradient.worst_pair(errors)
    assert found == pytest.approx(value, abs=1e-15)
    assert units == pair


def test_worst_pair_needs_two_units():
    with pytest.raises(GradientError, match="two units"):
        gradient.worst_pair({0: 0.01})


# --check

def scale_for(placement, target, steps=6):
    """Scale of the stress gradient whose INL is the target, by a fixed number of secant steps.

    The INL grows faster than the coefficients once the unit errors reach several
    per cent, so the plain ratio of target to INL overshoots by about 5 %.
    """
    coefficients = gradient.load_coefficients(STRESS)

    def inl(scale):
        terms = {key: value * scale for key, value in coefficients["terms"].items()}
        return gradient.analyse(placement, dict(coefficients, terms=terms), SIZED_GM_ID)["inl_lsb"]

    previous, current = 1.0, target / inl(1.0)
    previous_value, current_value = inl(previous), inl(current)
    for _ in range(steps):
        if current_value == previous_value:
            break
        step = (current_value - target) * (current - previous) / (current_value - previous_value)
        previous, current = current, current - step
        previous_value, current_value = current_value, inl(current)
    return current


@pytest.mark.parametrize("pattern", ["hex", "circ2"])
@pytest.mark.parametrize("target, code", [(0.049, 0), (0.051, 1)])
def test_check_either_side_of_the_limit(placed, tmp_path, capsys, pattern, target, code):
    placement_path = placed / f"{pattern}.json"
    scale = scale_for(patterns.load(placement_path), target)
    coefficients = scaled_stress(tmp_path / "scaled.json", scale)
    output = tmp_path / "result.json"
    assert main(["gradient", "--placement", str(placement_path), "--coeffs", str(coefficients),
                 "--gm-id", str(SIZED_GM_ID), "--json", str(output), "--check"]) == code
    inl = json.loads(output.read_text())["inl_lsb"]
    print(f"{pattern}: stress scaled by {scale:.4g} gives INL {inl:.5f} LSB, exit {code}")
    assert inl == pytest.approx(target, abs=1e-4)
    if code:
        assert "above 0.05" in one_line(capsys)


@pytest.mark.parametrize("pattern, passes", [("circ2", True), ("hex", True), ("simple", False)])
def test_stress_gradient_check_at_the_sized_gm_id(placed, capsys, pattern, passes):
    code = main(["gradient", "--placement", str(placed / f"{pattern}.json"), "--coeffs", str(STRESS),
                 "--gm-id", str(SIZED_GM_ID), "--check"])
    captured = capsys.readouterr()
    print(captured.out)
    assert code == (0 if passes else 1)
    if not passes:
        assert "above 0.05" in captured.err


def test_stress_figures_of_every_pattern(placed):
    figures = {pattern: stress_result(placed, pattern, gm_id=8.0)["inl_lsb"] for pattern in PATTERNS}
    figures["four-segment"] = gradient.analyse(mirrored(patterns.load(placed / "circ2.json")),
                                               gradient.load_coefficients(STRESS), 8.0)["inl_lsb"]
    for name, value in figures.items():
        print(f"stress gradient, gm/ID 8: {name:<12} INL {value:.4g} LSB")
    assert figures["hex"] < figures["circ2"] < figures["centroid"] < figures["simple"]
    assert figures["circ2"] < figures["four-segment"] < figures["simple"]


def test_four_segment_placement_fails_the_check(placed, tmp_path, capsys):
    path = tmp_path / "four_segment.json"
    path.write_text(json.dumps(mirrored(patterns.load(placed / "circ2.json"))))
    code = main(["gradient", "--placement", str(path), "--coeffs", str(STRESS), "--gm-id", str(SIZED_GM_ID), "--check"])
    error = one_line(capsys)
    print(error)
    assert code == 1 and "above 0.05" in error


# realistic process gradient

def test_process_gradient_changes_every_pattern_by_far_less_than_a_hundredth(placed):
    coefficients = gradient.load_coefficients(CASES / "gradient_process.json")
    results = {}
    for pattern in PATTERNS:
        result = gradient.analyse(patterns.load(placed / f"{pattern}.json"), coefficients, SIZED_GM_ID)
        results[pattern] = result
        first, second = result["worst_pair_units"]
        print(f"process gradient: {pattern:<9} INL {result['inl_lsb']:.3g} LSB, DNL {result['dnl_lsb']:.3g} LSB, "
              f"worst pair {result['worst_pair_pct']:.3g} % (units {first} and {second})")
    assert all(result["inl_lsb"] < 0.01 for result in results.values())


# second simulation

def four_unit_deck(placement, terms):
    cx, cy = placement["centroid_nm"]
    lines = ["* four segments with the gradient at their gates"]
    lines += spice.model_lines("tt")
    lines += ["VDD vdd 0 1.8", f"IREF vdd bias {SEGMENT_CURRENT:.9g}"]
    names = []
    for slot in placement["slots"]:
        if slot["role"] == "dummy":
            continue
        shift = gradient.omega(terms, (slot["x_nm"] - cx) / 1000, (slot["y_nm"] - cy) / 1000)
        name = "ref" if slot["role"] == "reference" else f"u{slot['unit']}"
        names.append(name)

        # drop the gate below the bias by Omega
        lines.append(f"VG{name} bias g{name} {shift:.9g}")
        if name == "ref":
            lines.append(f"XREF bias gref 0 0 {SEGMENT}")
        else:
            lines.append(f"X{name} d{name} g{name} 0 0 {SEGMENT}")
            lines.append(f"VD{name} d{name} 0 0.5")
    device = "@m.xref.msky130_fd_pr__nfet_01v8"
    saves = ["v(bias)", f"{device}[gm]", f"{device}[id]"] + [f"i(vd{name})" for name in names if name != "ref"]
    lines.append(".save " + " ".join(saves))
    lines += [".control", "set filetype=ascii", "op", "write out.raw", f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_four_unit_array_agrees_with_ngspice(tmp_path):
    assert main(["place", "--pattern", "simple", "--units", "3", "--sizing", str(SIZING), "--out", str(tmp_path)]) == 0
    placement = patterns.load(tmp_path / "simple.json")
    assert placement["segments_per_unit"] == 1 and len(placement["sequence"]) == 3
    coefficients = gradient.load_coefficients(CASES / "gradient_four_units.json")
    assert coefficients["coordinates"] == "um"

    # simulate the four segments in one operating point
    vectors = spice.run(tmp_path / "four_units", four_unit_deck(placement, coefficients["terms"]), seed=1,
                        label="four-unit gradient")
    device = "@m.xref.msky130_fd_pr__nfet_01v8"
    gm = vectors[f"{device}[gm]"][0]
    drain = next(vectors[key][0] for key in (f"{device}[id]", f"i({device}[id])") if key in vectors)
    gm_id = gm / drain
    currents = [-vectors[f"i(vdu{unit})"][0] for unit in placement["sequence"]]
    assert all(current > 0 for current in currents)

    # compare the signed INL of both at the analysis's worst code
    simulated, _ = linearity(currents)
    simulated = simulated[0]
    analytic = gradient.analyse(placement, coefficients, gm_id)
    expected = analytic["inl_by_code"]
    worst = max(range(len(expected)), key=lambda code: abs(expected[code]))
    print(f"four-unit array: reference at {drain * 1e6:.3f} uA, gm/ID {gm_id:.3f} 1/V, "
          f"unit currents {', '.join(f'{current * 1e6:.4f}' for current in currents)} uA")
    print(f"four-unit array: INL at code {worst} is {simulated[worst]:.5f} LSB in ngspice and "
          f"{expected[worst]:.5f} LSB by the analysis")
    assert 0.01 < abs(expected[worst]) < 0.1
    assert simulated[worst] == pytest.approx(expected[worst], rel=0.2)
    assert max(abs(value) for value in simulated) == pytest.approx(analytic["inl_lsb"], rel=0.2)
    assert math.isclose(drain, SEGMENT_CURRENT, rel_tol=1e-3)


# whole array at schematic level

def array_deck(placement, terms):
    """Every segment of the array with the gradient at its own gate, the reference diode connected."""
    cx, cy = placement["centroid_nm"]
    rim = placement["rim_nm"]
    lines = [f"* {placement['pattern']} array with the gradient at every gate"]
    lines += spice.model_lines("tt")
    lines += ["VDD vdd 0 1.8", "IREF vdd bias 10u", "VD drain 0 0.5"]
    sensed = {}
    for index, slot in enumerate(placement["slots"]):
        if slot["role"] == "dummy":
            continue
        shift = gradient.omega(terms, (slot["x_nm"] - cx) / rim, (slot["y_nm"] - cy) / rim)

        # drop the gate below the bias by Omega
        lines.append(f"VG{index} bias g{index} {shift:.12g}")
        if slot["role"] == "reference":
            lines.append(f"XR{index} bias g{index} 0 0 {SEGMENT}")
            continue
        net = f"d{slot['unit']}_{slot['segment']}"
        lines.append(f"XS{index} {net} g{index} 0 0 {SEGMENT}")
        lines.append(f"VS{net} drain {net} 0")
        sensed.setdefault(slot["unit"], []).append(f"i(vs{net})")
    saves = [name for names in sensed.values() for name in names]
    for start in range(0, len(saves), 8):
        lines.append(".save " + " ".join(saves[start:start + 8]))
    lines += [".control", "set filetype=ascii", "op", "write out.raw", f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n", sensed


@pytest.fixture(scope="module")
def simulated_arrays(placed, tmp_path_factory):
    """Unit currents of every pattern's array under the stress gradient, one ngspice run each."""
    folder = tmp_path_factory.mktemp("arrays")
    terms = gradient.load_coefficients(STRESS)["terms"]
    results = {}
    for pattern in PATTERNS:
        placement = patterns.load(placed / f"{pattern}.json")
        deck, sensed = array_deck(placement, terms)
        vectors = spice.run(folder / pattern, deck, seed=1, label=f"{pattern} array under the stress gradient")
        currents = {unit: sum(vectors[name][0] for name in names) for unit, names in sensed.items()}
        inl, _ = linearity([currents[unit] for unit in placement["sequence"]])
        results[pattern] = (placement, currents, float(max(abs(inl[0]))))
    return results


@pytest.fixture(scope="module")
def segment_curve(tmp_path_factory):
    """Swept current of the sized segment at tt, made by the sizing's own table deck."""
    folder = tmp_path_factory.mktemp("curve")
    table = sizing.gmid_table("tt", folder, folder, geometries=[(0.75, 1.5)])
    device = table["devices"][0]
    return gradient.Curve(table["gate_V"], device["id_A"], 10e-6, "tt", table["drain_V"], source="tt sweep")


@pytest.mark.parametrize("pattern", PATTERNS)
def test_whole_array_agrees_with_ngspice(simulated_arrays, segment_curve, pattern):
    placement, currents, simulated = simulated_arrays[pattern]
    coefficients = gradient.load_coefficients(STRESS)
    analytic = gradient.analyse(placement, coefficients, segment_curve)
    first = gradient.analyse(placement, coefficients, SIZED_GM_ID)["inl_lsb"]
    per_unit = gradient.analyse(placement, coefficients, segment_curve, mode="unit")["inl_lsb"]
    print(f"{pattern} array under the stress gradient: INL {simulated:.5f} LSB in ngspice, "
          f"{analytic['inl_lsb']:.5f} LSB per segment with the curve, {per_unit:.5f} LSB per unit, "
          f"{first:.5f} LSB first order at gm/ID {SIZED_GM_ID}")
    assert analytic["inl_lsb"] == pytest.approx(simulated, rel=0.1)

    # every unit against the mean unit, not only the worst code, because the diode-connected
    # reference sits at another drain voltage than the units and scales them all alike
    simulated_mean = sum(currents.values()) / len(currents)
    analytic_mean = sum(1 + value / 100 for value in analytic["unit_error_pct"].values()) / len(currents)
    worst = max(abs((1 + analytic["unit_error_pct"][str(unit)] / 100) / analytic_mean - current / simulated_mean)
                for unit, current in currents.items())
    spread = max(abs(current / simulated_mean - 1) for current in currents.values())
    print(f"{pattern}: largest difference of a unit's relative current {worst:.2e}, "
          f"{worst / spread * 100:.1f} % of the largest unit error")
    assert worst < 0.03 * spread


def test_per_unit_mode_misses_the_spread_inside_an_orbit(simulated_arrays, segment_curve):
    placement, _, simulated = simulated_arrays["hex"]
    coefficients = gradient.load_coefficients(STRESS)
    per_unit = gradient.analyse(placement, coefficients, segment_curve, mode="unit")["inl_lsb"]
    print(f"hex: per-unit INL {per_unit:.5f} LSB against {simulated:.5f} LSB in ngspice")
    assert per_unit < 0.8 * simulated


# curve of the segment, by hand
#
# The curve of sizing_exponential_curve.json is I = 10 uA exp(5 (V - 0.8)), so a segment
# shifted by w carries exp(-5 w) of the current it would carry unshifted.
#
# Hand placement (one segment a unit), linear gradient: the units sit 4, 5 and 9 mV above
# the reference, so their errors are exp(-0.020) - 1, exp(-0.025) - 1 and exp(-0.045) - 1.
#
# Pair placement (two segments a unit), 10 mV/um along x about the centroid:
#   reference at -10 and +10 mV, unit 0 at +20 and +40 mV, unit 1 at -40 and -20 mV, unit 2 at 0 and 0.
#   Per segment, the bias b solves exp(5 (b + 0.01)) + exp(5 (b - 0.01)) = 2, so exp(5 b) = 1 / cosh(0.05),
#   and unit 0 carries (exp(-0.1) + exp(-0.2)) / (2 cosh(0.05)) of the unit current.
#   Per unit, every segment takes its unit's mean, so unit 0 carries exp(-0.15) and unit 2 exactly one.

EXPONENTIAL = CASES / "sizing_exponential_curve.json"
PAIRS = CASES / "placement_hand_pairs.json"


def test_exponential_curve_on_the_hand_placement():
    curve = gradient.curve_from_sizing(EXPONENTIAL)
    result = gradient.analyse(patterns.load(HAND), gradient.load_coefficients(CASES / "gradient_hand_linear.json"),
                              curve)
    expected = {0: math.exp(-0.020) - 1, 1: math.exp(-0.025) - 1, 2: math.exp(-0.045) - 1}
    for unit, error in expected.items():
        assert result["unit_error_pct"][str(unit)] / 100 == pytest.approx(error, abs=1e-9)
    assert result["model"]["gm_id"] == pytest.approx(5.0, abs=1e-6)
    assert result["model"]["curvature_per_V2"] == pytest.approx(0.0, abs=1e-4)
    assert result["model"]["gate_V"] == pytest.approx(0.8, abs=1e-9)


@pytest.mark.parametrize("mode, expected", [
    ("segment", {0: (math.exp(-0.1) + math.exp(-0.2)) / (2 * math.cosh(0.05)) - 1,
                 1: (math.exp(0.1) + math.exp(0.2)) / (2 * math.cosh(0.05)) - 1,
                 2: 1 / math.cosh(0.05) - 1}),
    ("unit", {0: math.exp(-0.15) - 1, 1: math.exp(0.15) - 1, 2: 0.0}),
])
def test_exponential_curve_on_the_pair_placement(mode, expected):
    curve = gradient.curve_from_sizing(EXPONENTIAL)
    result = gradient.analyse(patterns.load(PAIRS), gradient.load_coefficients(CASES / "gradient_hand_x.json"),
                              curve, mode=mode)
    for unit, error in expected.items():
        assert result["unit_error_pct"][str(unit)] / 100 == pytest.approx(error, abs=1e-9), f"unit {unit}"
    assert result["model"]["gate_V"] == pytest.approx(0.8 + math.log(0.5) / 5, abs=1e-9)


def test_first_order_gives_both_modes_alike():
    coefficients = gradient.load_coefficients(CASES / "gradient_hand_x.json")
    for mode in gradient.MODES:
        errors = gradient.analyse(patterns.load(PAIRS), coefficients, 5.0, mode=mode)["unit_error_pct"]
        assert [errors[str(unit)] / 100 for unit in range(3)] == pytest.approx([-0.15, 0.15, 0.0], abs=1e-12)


def test_curve_at_the_sized_segment_has_the_sizing_gm_id(segment_curve):
    description = segment_curve.describe(3)
    print(f"sized segment at tt: gate {description['gate_V']:.4f} V, gm/ID {description['gm_id']:.3f} 1/V, "
          f"d2(ln I)/dV2 {description['curvature_per_V2']:.2f} 1/V2")
    assert description["gm_id"] == pytest.approx(SIZED_GM_ID, abs=0.02)
    assert -40 < description["curvature_per_V2"] < -20


@pytest.mark.parametrize("case, message", [
    ("nosuch_sizing.json", "no sizing"),
    ("sizing_garbled.json", "not a sizing"),
    ("sizing_no_curve.json", "no segment curves"),
    ("sizing_curve_text.json", "not a number"),
    ("sizing_curve_falls.json", "rise with the gate"),
])
def test_bad_curve_fails(case, message):
    with pytest.raises(GradientError, match=message):
        gradient.curve_from_sizing(CASES / case)


def test_unknown_corner_fails_in_one_line(capsys):
    assert main(["gradient", "--placement", str(HAND), "--coeffs", str(STRESS), "--sizing", str(EXPONENTIAL),
                 "--corner", "ss"]) == 1
    assert "no segment curve at corner 'ss'" in one_line(capsys)


def test_gradient_beyond_the_fitted_curve_fails(tmp_path):
    coefficients = scaled_stress(tmp_path / "steep.json", 10)
    with pytest.raises(GradientError, match="beyond"):
        gradient.run(HAND, coefficients, gradient.curve_from_sizing(EXPONENTIAL))


# orders and modes on the command line

@pytest.mark.parametrize("order", ["0", "-1", "3", "1.5"])
def test_order_outside_the_gradient_fails_in_one_line(capsys, order):
    try:
        code = main(["gradient", "--placement", str(HAND), "--coeffs", str(STRESS), "--gm-id", "8", "--order", order,
                     "--check"])
    except SystemExit as stop:
        code = stop.code
    error = capsys.readouterr().err.strip()
    print(error)
    assert code != 0 and len(error.splitlines()) == 1
    assert "--order" in error
    assert "within" not in error


def test_unit_mode_cannot_be_checked(capsys):
    assert main(["gradient", "--placement", str(HAND), "--coeffs", str(STRESS), "--sizing", str(EXPONENTIAL),
                 "--mode", "unit", "--check"]) == 1
    assert "per-segment" in one_line(capsys)
