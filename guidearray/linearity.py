"""Static linearity of the DAC from its transfer curve"""

import math
import re
from pathlib import Path

import numpy as np

CODES = 64
COLUMNS = ("vdiff", "iloadp", "iloadn")
LIMIT = re.compile(r"^\s*(inl_limit_lsb|dnl_limit_lsb)\s*=\s*(\S+)\s*$")


class LinearityError(ValueError):
    pass


def read_curve(path, codes=CODES):
    """Read the transfer curve that the static bench wrote: the code, V(OUTP) - V(OUTN) and both load currents."""
    path = Path(path)
    if not path.is_file():
        raise LinearityError(f"{path}: no transfer curve")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise LinearityError(f"{path}: the transfer curve is empty")

    # the header names the sweep, then the columns
    header, rows = lines[0], lines[1:]
    if [name.lower() for name in header[1:]] != list(COLUMNS):
        raise LinearityError(f"{path}: expected the columns {', '.join(COLUMNS)} after the sweep, "
                             f"not {' '.join(header[1:]) or 'none'}")
    if len(rows) != codes:
        raise LinearityError(f"{path}: holds {len(rows)} codes, expected {codes}")
    values = []
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise LinearityError(f"{path}:{number}: expected {len(header)} numbers, found {len(row)}")
        try:
            numbers = [float(word) for word in row]
        except ValueError:
            raise LinearityError(f"{path}:{number}: cannot read '{' '.join(row)}'") from None
        if not all(math.isfinite(value) for value in numbers):
            raise LinearityError(f"{path}:{number}: holds a value that is not finite")
        values.append(numbers)
    table = np.array(values)

    # the sweep must visit every code once, in order
    if not np.allclose(table[:, 0], np.arange(codes), atol=1e-6):
        raise LinearityError(f"{path}: the sweep does not run through the codes 0 to {codes - 1} in steps of 1")
    return {name: table[:, index + 1] for index, name in enumerate(COLUMNS)}


def read_limits(path):
    """Read the corner's bounds of one run, which the static bench echoes into its log."""
    path = Path(path)
    if not path.is_file():
        raise LinearityError(f"{path}: no static bench log")
    limits = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LIMIT.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise LinearityError(f"{path}: cannot read {name} from '{line.strip()}'") from None
        if not (math.isfinite(value) and value > 0):
            raise LinearityError(f"{path}: {name} is {text}, not a positive number of LSB")
        if name in limits:
            raise LinearityError(f"{path}: {name} is printed twice")
        limits[name] = value
    missing = [name for name in ("inl_limit_lsb", "dnl_limit_lsb") if name not in limits]
    if missing:
        raise LinearityError(f"{path}: the static bench printed no {' or '.join(missing)}")
    return limits["inl_limit_lsb"], limits["dnl_limit_lsb"]


def endpoint(output):
    """Endpoint INL at every code and DNL of every step, in LSB, where one LSB is the mean step.

    The unit current pulls OUTP down, so the differential output must fall
    from the first code to the last.
    """
    output = np.asarray(output, dtype=float)
    if output.ndim != 1 or len(output) < 3:
        raise LinearityError("a transfer curve needs at least three codes")
    lsb = (output[-1] - output[0]) / (len(output) - 1)
    if not lsb < 0:
        raise LinearityError(f"the differential output rises or stays flat from the first code to the last "
                             f"({output[0]:.6g} V to {output[-1]:.6g} V), where every unit should pull it down")
    codes = np.arange(len(output))
    inl = (output - output[0]) / lsb - codes
    dnl = np.diff(output) / lsb - 1
    return inl, dnl, lsb


def figures(curve, inl_limit, dnl_limit):
    """Peak INL and DNL, whether each is within its bound, and the full-scale current of LOADP."""
    inl, dnl, lsb = endpoint(curve["vdiff"])
    iloadp = curve["iloadp"]
    full_scale = (iloadp[-1] - iloadp[0]) * 1e6
    if not full_scale > 0:
        raise LinearityError(f"the current of LOADP falls from the first code to the last ({full_scale:.4g} uA)")
    worst_code = int(np.argmax(np.abs(inl)))
    worst_step = int(np.argmax(np.abs(dnl)))
    inl_peak = float(abs(inl[worst_code]))
    dnl_peak = float(abs(dnl[worst_step]))
    return {
        "inl_lsb": inl_peak,
        "dnl_lsb": dnl_peak,
        "inl_ok": int(inl_peak <= inl_limit),
        "dnl_ok": int(dnl_peak <= dnl_limit),
        "ifs_ua": float(full_scale),
        "lsb_mv": float(-lsb * 1e3),
        "inl_code": worst_code,
        "dnl_step": worst_step,
    }


def report(values):
    lines = []
    for name, value in values.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return "\n".join(lines)
