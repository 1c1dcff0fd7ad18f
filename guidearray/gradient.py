"""Systematic error of a placement under a gradient"""

import math
import re

import numpy as np

from . import fields
from .patterns import PlacementError, load as load_placement
from .sizing import linearity

TERM = re.compile(r"^a(\d)(\d)$")
COORDINATES = {"rim": None, "nm": 1.0, "um": 1e3, "mm": 1e6}
INL_LIMIT = 0.05
MODES = ("segment", "unit")

# The log of the drain current is fitted by a quartic over 150 mV each side of the
# operating point, which holds the curve of the sized segment to about 1e-4.
WINDOW_V = 0.15
FIT_DEGREE = 4
FIT_RESIDUAL = 2e-3


class GradientError(Exception):
    pass


# gradient files

def load_coefficients(path, exact=False):
    """Read a gradient file: terms a<i><j> (V) of x^i y^j and the unit of x and y.

    With exact=True every coefficient is a Fraction of its decimal text, for the proofs.
    """
    top = fields.read(path, GradientError, "gradient file", exact=exact)
    terms = top["terms"]
    entries = terms.entries()
    if not entries:
        terms.fail("names no coefficient, as {\"a10\": 0.015}")
    parsed = {}
    for name, field in entries:
        match = TERM.match(name)
        if not match:
            field.fail("is not of the form a<i><j>, the coefficient of x^i y^j")
        value = field.number()
        parsed[(int(match.group(1)), int(match.group(2)))] = value if exact else float(value)
    coordinates = top["coordinates"].text(tuple(COORDINATES))
    title = top.value.get("title", "")
    return {"terms": parsed, "coordinates": coordinates, "title": title if isinstance(title, str) else ""}


def highest_order(terms):
    return max(i + j for i, j in terms)


def omega(terms, x, y, order=None):
    """Threshold increase (V) at normalised coordinates x and y."""
    total = 0
    for (i, j), value in terms.items():
        if order is None or i + j <= order:
            total += value * x ** i * y ** j
    return total


def check_order(order, terms):
    if order is None:
        return
    top = highest_order(terms)
    if isinstance(order, bool) or not isinstance(order, int) or not 1 <= order <= top:
        raise GradientError(f"--order must be an integer from 1 to {top}, the highest order of the gradient's "
                            f"terms, not {order!r}")


# device models

class FirstOrder:
    """A segment current that falls by gm/ID times its threshold rise."""

    kind = "first order"

    def __init__(self, gm_id):
        if isinstance(gm_id, bool) or not isinstance(gm_id, (int, float)) or not (math.isfinite(gm_id) and gm_id > 0):
            raise GradientError(f"gm/ID must be a positive number in 1/V, not {gm_id!r}")
        self.gm_id = float(gm_id)

    def describe(self, segments):
        return {"kind": self.kind, "gm_id": self.gm_id}

    def unit_errors(self, reference, units, mode):
        # the mean of a linear error is the error of the mean, so both modes agree
        reference_shift = sum(reference) / len(reference)
        return {unit: -self.gm_id * (sum(values) / len(values) - reference_shift) for unit, values in units.items()}


class Curve:
    """Drain current of the segment against its gate voltage, from a DC sweep at a fixed drain."""

    kind = "curve"

    def __init__(self, gate, current, iunit, corner="tt", drain=None, source="curve"):
        gate = np.asarray(gate, dtype=float)
        current = np.asarray(current, dtype=float)
        if gate.ndim != 1 or gate.shape != current.shape or len(gate) < 2 * FIT_DEGREE:
            raise GradientError(f"{source}: the segment curve needs equal lists of gate voltages and currents")
        if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
            raise GradientError(f"{source}: the segment curve holds a value that is not finite")
        if np.any(np.diff(gate) <= 0) or np.any(current <= 0) or np.any(np.diff(current) <= 0):
            raise GradientError(f"{source}: the segment current must be positive and rise with the gate voltage")
        if isinstance(iunit, bool) or not isinstance(iunit, (int, float)) or not (math.isfinite(iunit) and iunit > 0):
            raise GradientError(f"{source}: the unit current must be a positive number of amperes, not {iunit!r}")
        self.gate, self.current, self.iunit = gate, current, float(iunit)
        self.corner, self.drain, self.source = corner, drain, source
        self.fits = {}

    def fit(self, segments):
        """Operating point of a segment carrying iunit / segments, and the polynomial of log I about it."""
        if segments in self.fits:
            return self.fits[segments]
        target = self.iunit / segments
        if not self.current[0] < target < self.current[-1]:
            raise GradientError(f"{self.source}: a segment current of {target:.4g} A lies outside the curve's "
                                f"{self.current[0]:.3g} to {self.current[-1]:.3g} A")
        logs = np.log(self.current)
        point = float(np.interp(math.log(target), logs, self.gate))
        if point - WINDOW_V < self.gate[0] or point + WINDOW_V > self.gate[-1]:
            raise GradientError(f"{self.source}: the curve does not reach {WINDOW_V * 1e3:.0f} mV either side of "
                                f"the operating point at {point:.3f} V")
        inside = np.abs(self.gate - point) <= WINDOW_V
        if np.count_nonzero(inside) < 4 * FIT_DEGREE:
            raise GradientError(f"{self.source}: the curve has too few points near the operating point")
        coefficients = np.polyfit(self.gate[inside] - point, logs[inside], FIT_DEGREE)
        residual = float(np.max(np.abs(np.polyval(coefficients, self.gate[inside] - point) - logs[inside])))
        if residual > FIT_RESIDUAL:
            raise GradientError(f"{self.source}: the log of the current departs {residual:.2g} from its fit near "
                                f"the operating point, so the curve is not smooth enough to analyse")

        # shift the fit so that it passes through the target current at the operating point
        coefficients[-1] = math.log(target)
        self.fits[segments] = (point, coefficients)
        return self.fits[segments]

    def relative(self, segments, offsets):
        """Segment current at offsets (V) from the operating point, relative to the current there."""
        _, coefficients = self.fit(segments)
        offsets = np.asarray(offsets, dtype=float)
        if offsets.size and np.max(np.abs(offsets)) > WINDOW_V:
            raise GradientError(f"the gradient moves a segment {np.max(np.abs(offsets)) * 1e3:.0f} mV from its "
                                f"operating point, beyond the {WINDOW_V * 1e3:.0f} mV of the fitted curve")
        return np.exp(np.polyval(coefficients, offsets) - coefficients[-1])

    def describe(self, segments):
        point, coefficients = self.fit(segments)
        return {"kind": self.kind, "corner": self.corner, "drain_V": self.drain, "gate_V": point,
                "segment_current_A": self.iunit / segments,
                "gm_id": float(coefficients[-2]), "curvature_per_V2": float(2 * coefficients[-3])}

    def unit_errors(self, reference, units, mode):
        segments = len(reference)
        reference = np.asarray(reference, dtype=float)
        if mode == "unit":
            reference = np.full(segments, reference.mean())
            units = {unit: [sum(values) / len(values)] * len(values) for unit, values in units.items()}

        # solve for the bias offset at which the reference segments carry the unit current together
        def excess(bias):
            return float(np.sum(self.relative(segments, bias - reference))) - segments

        low, high = -WINDOW_V / 2, WINDOW_V / 2
        if excess(low) > 0 or excess(high) < 0:
            raise GradientError("the reference cannot reach its current within the fitted curve")
        for _ in range(60):
            middle = (low + high) / 2
            if excess(middle) < 0:
                low = middle
            else:
                high = middle
        bias = (low + high) / 2
        return {unit: float(np.sum(self.relative(segments, bias - np.asarray(values)))) / segments - 1
                for unit, values in units.items()}


def curve_from_sizing(path, corner="tt"):
    """Segment curve of the sizing at one corner."""
    top = fields.read(path, GradientError, "sizing", missing="no sizing, give --gm-id or run 'guidearray size' first")
    if "segment_curves" not in top.value:
        raise GradientError(f"{path}: the sizing holds no segment curves, rerun 'guidearray size' or give --gm-id")
    curves = top["segment_curves"]
    if corner not in curves.group():
        raise GradientError(f"{path}: the sizing has no segment curve at corner '{corner}', "
                            f"only at {', '.join(curves.value)}")
    curve = curves[corner]
    gate = [field.number() for field in curve["gate_V"].items(least=2)]
    current = [field.number() for field in curve["id_A"].items(least=2)]
    drain = curve["drain_V"].number() if "drain_V" in curve.group() else None
    iunit = top["request"]["iunit_A"].positive()
    return Curve(gate, current, iunit, corner, drain, source=f"{path} at {corner}")


def model_of(model):
    return FirstOrder(model) if isinstance(model, (int, float)) and not isinstance(model, bool) else model


# analysis of a placement

def segment_shifts(placement, gradient, order=None):
    """Threshold shift of every reference segment, and of every segment of each unit."""
    cx, cy = placement["centroid_nm"]
    scale = COORDINATES[gradient["coordinates"]]
    if scale is None:
        scale = float(placement["rim_nm"])
        if scale <= 0:
            raise GradientError("the placement has no rim radius")
    reference, units = [], {}
    for slot in placement["slots"]:
        if slot["role"] == "dummy":
            continue
        value = float(omega(gradient["terms"], (slot["x_nm"] - cx) / scale, (slot["y_nm"] - cy) / scale, order))
        if slot["role"] == "reference":
            reference.append(value)
        else:
            units.setdefault(slot["unit"], []).append(value)
    if not reference:
        raise GradientError("the placement has no reference segments")
    return reference, units


def unit_errors(placement, gradient, model, order=None, mode="segment"):
    """Relative current error of every unit against the reference."""
    if mode not in MODES:
        raise GradientError(f"mode must be one of {', '.join(MODES)}, not {mode!r}")
    reference, units = segment_shifts(placement, gradient, order)
    return model_of(model).unit_errors(reference, units, mode)


def worst_pair(errors):
    """Largest difference of relative current between two units, with the pair."""
    units = sorted(errors)
    if len(units) < 2:
        raise GradientError("a pair needs at least two units")
    high = max(units, key=lambda unit: (errors[unit], -unit))
    low = min(units, key=lambda unit: (errors[unit], unit))
    return errors[high] - errors[low], (high, low)


def analyse(placement, gradient, model, order=None, mode="segment"):
    model = model_of(model)
    check_order(order, gradient["terms"])
    errors = unit_errors(placement, gradient, model, order, mode)
    sequence = placement["sequence"]
    currents = np.array([[1 + errors[unit] for unit in sequence]])
    inl, dnl = linearity(currents)
    mismatch, pair = worst_pair(errors)
    description = model.describe(placement["segments_per_unit"])
    return {
        "pattern": placement["pattern"],
        "units": placement["units"],
        "order": order,
        "mode": mode,
        "model": description,
        "gm_id": description["gm_id"],
        "worst_pair_pct": mismatch * 100,
        "worst_pair_units": list(pair),
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_by_code": [float(value) for value in inl[0]],
        "dnl_by_step": [float(value) for value in dnl[0]],
        "unit_error_pct": {str(unit): errors[unit] * 100 for unit in sorted(errors)},
    }


def table(result):
    order = "all terms" if result["order"] is None else f"terms up to order {result['order']}"
    model = result["model"]
    if model["kind"] == "curve":
        basis = (f"segment curve at {model['corner']}, gate {model['gate_V']:.3f} V, gm/ID {model['gm_id']:.3g} 1/V, "
                 f"d2(ln I)/dV2 {model['curvature_per_V2']:.3g} 1/V2")
    else:
        basis = f"first order, gm/ID {model['gm_id']:.3g} 1/V"
    shifts = "each segment shifted by its own gradient" if result["mode"] == "segment" else \
        "every segment of a unit shifted by the unit's mean"
    return "\n".join([
        f"{'pattern':<10} {'units':>5} {'worst pair (%)':>15} {'INL (LSB)':>10} {'DNL (LSB)':>10}",
        f"{result['pattern']:<10} {result['units']:>5} {result['worst_pair_pct']:>15.4g} "
        f"{result['inl_lsb']:>10.4g} {result['dnl_lsb']:>10.4g}",
        f"{basis}, {order}, {shifts}, worst pair units {result['worst_pair_units'][0]} "
        f"and {result['worst_pair_units'][1]}",
    ])


def run(placement_path, coefficients_path, model, order=None, mode="segment"):
    try:
        placement = load_placement(placement_path)
    except PlacementError as error:
        raise GradientError(str(error)) from None
    return analyse(placement, load_coefficients(coefficients_path), model, order, mode)
