"""Bias kick of the DAC core from its held-output transient"""

import math
import re
from pathlib import Path

import numpy as np

CODES = 64
COLUMNS = ("iref", "vcas", "idiff")
SAMPLE_HEADER = ("*", "code", "iref", "vcas", "idiff")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
INTEGER = re.compile(r"^[+-]?\d+$")
NOT_FINITE = ("nan", "inf", "infinity")
FIGURES = (("iref_kick_mv", "iref_mv"), ("vcas_kick_mv", "vcas_mv"), ("kick_lsb", "current_lsb"))


class KickError(ValueError):
    pass


def rows_of(path, what):
    """Return the header words and the numbered rows of words of a file, refusing a missing or empty one."""
    path = Path(path)
    if not path.is_file():
        raise KickError(f"{path}: no {what} (file not found)")
    rows = [(number, line.split()) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
            if line.strip()]
    if not rows:
        raise KickError(f"{path}: the {what} file is empty")
    return rows[0][1], rows[1:]


def number_of(word, path, line):
    # Python's float also takes underscores and words such as "infinity", so the form is matched first.
    if word.lower().lstrip("+-") in NOT_FINITE:
        raise KickError(f"{path}:{line}: holds {word}, which is not a finite value")
    if not NUMBER.match(word):
        raise KickError(f"{path}:{line}: cannot read '{word}' as a number")
    value = float(word)
    if not math.isfinite(value):
        raise KickError(f"{path}:{line}: holds {word}, which is not a finite value")
    return value


def numbers_of(row, path, line, count):
    if len(row) != count:
        raise KickError(f"{path}:{line}: expected {count} numbers, found {len(row)}")
    return [number_of(word, path, line) for word in row]


def read_dc(path, codes=CODES):
    """Read the operating points at every code: V(IREF) and V(VCAS) in V and the differential current in A."""
    header, rows = rows_of(path, "DC operating points")

    # the header names the sweep, then the columns
    if len(header) != 1 + len(COLUMNS) or [name.lower() for name in header[1:]] != list(COLUMNS):
        raise KickError(f"{path}: expected a sweep and the columns {' '.join(COLUMNS)} in the header, "
                        f"not '{' '.join(header)}'")
    if len(rows) != codes:
        raise KickError(f"{path}: holds {len(rows)} codes, expected {codes}")
    table = np.array([numbers_of(row, path, line, 1 + len(COLUMNS)) for line, row in rows])

    # the sweep must visit every code once, in order
    if not np.allclose(table[:, 0], np.arange(codes), rtol=0, atol=1e-6):
        raise KickError(f"{path}: the sweep does not run through the codes 0 to {codes - 1} in steps of 1")
    return {name: table[:, index + 1] for index, name in enumerate(COLUMNS)}


def read_samples(path, codes=CODES):
    """Read the transient's samples, each the code held at the instant and its three values."""
    header, rows = rows_of(path, "kick samples")
    if [word.lower() for word in header] != list(SAMPLE_HEADER):
        raise KickError(f"{path}: expected the header '{' '.join(SAMPLE_HEADER)}', not '{' '.join(header)}'")
    if not rows:
        raise KickError(f"{path}: holds no samples after its header")

    samples = []
    for line, row in rows:
        if len(row) != 1 + len(COLUMNS):
            raise KickError(f"{path}:{line}: expected {1 + len(COLUMNS)} numbers, found {len(row)}")
        word = row[0]
        if not INTEGER.match(word):
            raise KickError(f"{path}:{line}: the code '{word}' is not a whole number")
        code = int(word)
        if not 0 <= code < codes:
            raise KickError(f"{path}:{line}: the code {code} is outside 0 to {codes - 1}")
        samples.append({"code": code, **dict(zip(COLUMNS, numbers_of(row[1:], path, line, len(COLUMNS))))})
    return samples


def lsb_of(dc):
    """One LSB of the differential current in A, the mean step from the first code to the last."""
    idiff = dc["idiff"]
    lsb = float((idiff[-1] - idiff[0]) / (len(idiff) - 1))
    if not (math.isfinite(lsb) and lsb > 0):
        raise KickError(f"the differential current does not rise from the first code to the last "
                        f"({idiff[0]:.6g} A to {idiff[-1]:.6g} A), so the LSB is {lsb:.6g} A")
    return lsb


def figures(dc, samples):
    """Departure of every sample from the operating point at its own code, and the largest of each kind."""
    if not samples:
        raise KickError("there are no samples to compare")
    lsb = lsb_of(dc)

    # compare each sample with the DC value at its code
    departures = []
    for index, sample in enumerate(samples, 1):
        code = sample["code"]
        departures.append({
            "sample": index,
            "code": code,
            "iref_mv": (sample["iref"] - float(dc["iref"][code])) * 1e3,
            "vcas_mv": (sample["vcas"] - float(dc["vcas"][code])) * 1e3,
            "current_lsb": (sample["idiff"] - float(dc["idiff"][code])) / lsb,
        })

    # take the largest size of each, the first sample on a tie
    result = {"lsb_a": lsb, "departures": departures, "worst": {}}
    for figure, key in FIGURES:
        worst = max(departures, key=lambda departure: abs(departure[key]))
        result[figure] = abs(worst[key])
        result["worst"][figure] = (worst["sample"], worst["code"])
    return result


def report(values):
    """One line for each sample, the largest of each kind marked, then the three figures as name = number."""
    lines = []
    for departure in values["departures"]:
        marks = {key: " (largest)" if values["worst"][figure][0] == departure["sample"] else ""
                 for figure, key in FIGURES}
        lines.append(f"sample {departure['sample']}, code {departure['code']}: "
                     f"IREF {departure['iref_mv']:+.3f} mV{marks['iref_mv']}, "
                     f"VCAS {departure['vcas_mv']:+.3f} mV{marks['vcas_mv']}, "
                     f"current {departure['current_lsb']:+.4f} LSB{marks['current_lsb']}")
    for figure, _ in FIGURES:
        lines.append(f"{figure} = {values[figure]:.6g}")
    return "\n".join(lines)
