"""Systematic error of a placement under a gradient"""

import json
import math
import re
from pathlib import Path

import numpy as np

from .patterns import PlacementError, load as load_placement
from .sizing import linearity

TERM = re.compile(r"^a(\d)(\d)$")
COORDINATES = {"rim": None, "nm": 1.0, "um": 1e3, "mm": 1e6}
INL_LIMIT = 0.05


class GradientError(Exception):
    pass


def load_coefficients(path):
    """Read a gradient file: a dict of terms a<i><j> (V) of x^i y^j and the unit of x and y."""
    path = Path(path)
    if not path.is_file():
        raise GradientError(f"{path}: no such gradient file")
    try:
        data = json.loads(path.read_text())
        terms = data["terms"]
        coordinates = data["coordinates"]
        if not isinstance(terms, dict) or not terms:
            raise ValueError("terms")
        parsed = {}
        for name, value in terms.items():
            match = TERM.match(name)
            if not match:
                raise ValueError(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"{name} = {value!r} is not a number")
            number = float(value)
            if not math.isfinite(number):
                raise ValueError(name)
            parsed[(int(match.group(1)), int(match.group(2)))] = number
    except (ValueError, KeyError, TypeError) as error:
        raise GradientError(f"{path}: not a gradient file ({error})") from None
    if coordinates not in COORDINATES:
        raise GradientError(f"{path}: coordinates must be one of {', '.join(COORDINATES)}, not {coordinates!r}")
    return {"terms": parsed, "coordinates": coordinates, "title": data.get("title", "")}


def omega(terms, x, y, order=None):
    """Threshold increase (V) at normalised coordinates x and y."""
    total = 0.0
    for (i, j), value in terms.items():
        if order is None or i + j <= order:
            total += value * x ** i * y ** j
    return total


def unit_errors(placement, gradient, gm_id, order=None):
    """Relative current error of every unit, against the reference, from the gradient at its segments."""
    cx, cy = placement["centroid_nm"]
    scale = COORDINATES[gradient["coordinates"]]
    if scale is None:
        scale = float(placement["rim_nm"])
        if scale <= 0:
            raise GradientError("the placement has no rim radius")
    shifts = {}
    reference = []
    for slot in placement["slots"]:
        if slot["role"] == "dummy":
            continue
        value = omega(gradient["terms"], (slot["x_nm"] - cx) / scale, (slot["y_nm"] - cy) / scale, order)
        if slot["role"] == "reference":
            reference.append(value)
        else:
            shifts.setdefault(slot["unit"], []).append(value)
    if not reference:
        raise GradientError("the placement has no reference segments")
    # a segment's current falls by gm/ID times its threshold rise, and the bias follows the reference
    reference_shift = sum(reference) / len(reference)
    return {unit: -gm_id * (sum(values) / len(values) - reference_shift) for unit, values in shifts.items()}


def worst_pair(errors):
    """Largest difference of relative current between two units, with the pair."""
    units = sorted(errors)
    if len(units) < 2:
        raise GradientError("a pair needs at least two units")
    high = max(units, key=lambda unit: (errors[unit], -unit))
    low = min(units, key=lambda unit: (errors[unit], unit))
    return errors[high] - errors[low], (high, low)


def analyse(placement, gradient, gm_id, order=None):
    if not (isinstance(gm_id, (int, float)) and math.isfinite(gm_id) and gm_id > 0):
        raise GradientError(f"gm/ID must be a positive number, not {gm_id!r}")
    errors = unit_errors(placement, gradient, gm_id, order)
    sequence = placement["sequence"]
    currents = np.array([[1 + errors[unit] for unit in sequence]])
    inl, dnl = linearity(currents)
    mismatch, pair = worst_pair(errors)
    return {
        "pattern": placement["pattern"],
        "units": placement["units"],
        "order": order,
        "gm_id": gm_id,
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
    return "\n".join([
        f"{'pattern':<10} {'units':>5} {'worst pair (%)':>15} {'INL (LSB)':>10} {'DNL (LSB)':>10}",
        f"{result['pattern']:<10} {result['units']:>5} {result['worst_pair_pct']:>15.4g} "
        f"{result['inl_lsb']:>10.4g} {result['dnl_lsb']:>10.4g}",
        f"gm/ID {result['gm_id']:.3g} 1/V, {order}, worst pair units {result['worst_pair_units'][0]} "
        f"and {result['worst_pair_units'][1]}",
    ])


def gm_id_from_sizing(path, corner="tt"):
    path = Path(path)
    if not path.is_file():
        raise GradientError(f"{path}: no sizing, give --gm-id or run 'guidearray size' first")
    try:
        return float(json.loads(path.read_text())["chosen"]["corners"][corner]["gm_id"])
    except (ValueError, KeyError, TypeError):
        raise GradientError(f"{path}: no gm/ID at {corner} in the sizing") from None


def run(placement_path, coefficients_path, gm_id, order=None):
    try:
        placement = load_placement(placement_path)
    except PlacementError as error:
        raise GradientError(str(error)) from None
    return analyse(placement, load_coefficients(coefficients_path), gm_id, order)

