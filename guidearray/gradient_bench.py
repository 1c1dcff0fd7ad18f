"""Gradient re-simulation of the extracted core"""

import os
import subprocess
from pathlib import Path

from . import gradient, linearity, spice
from .patterns import PlacementError, load as load_placement
from .segments import SegmentError, find, logical_lines, net_of

# signoff's own runs read these settings from its .spiceinit, which a command does not see
SPICEINIT = spice.SPICEINIT + "set skywaterpdk\n"
CURVE = "static.dat"


class BenchError(Exception):
    pass


def unit_shifts(placement, coefficients):
    """Mean threshold shift (V) of the reference and of every unit under the gradient."""
    reference, units = gradient.segment_shifts(placement, coefficients)
    return sum(reference) / len(reference), {unit: sum(values) / len(values) for unit, values in units.items()}


def gate_node(key):
    return "gradient_gate_ref" if key == "reference" else f"gradient_gate_u{key}"


def shifted_netlist(path, units, segments, shifts, bias="IREF"):
    """Return the extracted netlist with the gates of each unit's segments behind a source of the unit's shift.

    The source drops the gate of every segment of a unit, and of the
    reference, by that unit's mean shift below the bias net. No other device
    is touched: the cascode also has a diffusion on the unit net, but its
    gate is not on the bias net.
    """
    found = find(path, units, segments, bias=bias, others=True)
    owner = {name: key for key, names in found.items() if key != "other" for name in names}
    reference_shift, unit_shift = shifts
    missing = [unit for unit in range(units) if unit not in unit_shift]
    if missing:
        raise BenchError(f"the placement gives no shift for unit {missing[0]}")

    lines, moved, ended = [], 0, False
    for number, line in logical_lines(Path(path).read_text()):
        words = line.split()
        if words[0] in owner:
            if net_of(words[2]) != bias.upper():
                raise BenchError(f"{path}:{number}: the gate of segment {words[0]} is not its third word")
            words[2] = gate_node(owner[words[0]])
            line = " ".join(words)
            moved += 1
        if words[0].lower() == ".ends" and not ended:
            # the sources sit inside the subcircuit, where the bias net is
            lines.append(f"VGRAD_REF {bias} {gate_node('reference')} DC {reference_shift:.9g}")
            lines += [f"VGRAD_U{unit} {bias} {gate_node(unit)} DC {unit_shift[unit]:.9g}" for unit in range(units)]
            ended = True
        lines.append(line)
    if not ended:
        raise BenchError(f"{path}: no .ends closes the subcircuit")
    return "\n".join(lines) + "\n", moved, len(found["other"])


def deck(bench, header, netlist):
    """The static bench with the header and the shifted netlist included after its title line."""
    title, _, body = Path(bench).read_text().partition("\n")
    return f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"


def simulate(folder, text):
    """Run the deck in the folder with one thread, and return its log."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "gradient.sp").write_text(text)
    curve = folder / CURVE
    if curve.exists():
        curve.unlink()
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    with open(folder / "gradient.log", "w") as log:
        status = subprocess.run([spice.ngspice(), "-b", "gradient.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment).returncode
    text = (folder / "gradient.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if line.lower().startswith("error")]
    if status != 0 or errors:
        raise BenchError(f"ngspice failed on {folder / 'gradient.sp'}: "
                         f"{errors[0] if errors else f'exit status {status}'}")
    return text


def run(netlist, placement_path, coefficients_path, folder, header, bench="benches/static.sp"):
    """Sweep the codes of the core with the gradient at its segment gates and return the figures."""
    for path, what in ((netlist, "extracted netlist"), (header, "simulation header"), (bench, "static bench")):
        if not Path(path).is_file():
            raise BenchError(f"{path}: no such {what}")
    try:
        placement = load_placement(placement_path)
    except PlacementError as error:
        raise BenchError(str(error)) from None
    coefficients = gradient.load_coefficients(coefficients_path)
    shifts = unit_shifts(placement, coefficients)

    folder = Path(folder)
    try:
        text, moved, passed = shifted_netlist(netlist, placement["units"], placement["segments_per_unit"], shifts)
    except SegmentError as error:
        raise BenchError(str(error)) from None
    print(f"gradientsim: {moved} segment gates moved, {passed} other devices on the bias net left alone",
          flush=True)
    (folder / "shifted.spice").write_text(text)
    print(f"gradientsim: sweeping 64 codes in {folder}", flush=True)
    simulate(folder, deck(bench, header, folder / "shifted.spice"))

    curve = linearity.read_curve(folder / CURVE)
    inl, dnl, _ = linearity.endpoint(curve["vdiff"])
    reference_shift, unit_shift = shifts
    worst = int(abs(inl).argmax())
    return {
        "inl_lsb": float(abs(inl[worst])),
        "inl_code": worst,
        "dnl_lsb": float(abs(dnl).max()),
        "ifs_ua": float((curve["iloadp"][-1] - curve["iloadp"][0]) * 1e6),
        "segments_moved": moved,
        "reference_shift_mv": reference_shift * 1e3,
        "unit_shift_min_mv": min(unit_shift.values()) * 1e3,
        "unit_shift_max_mv": max(unit_shift.values()) * 1e3,
    }
