"""Kit's mismatch expressions, read from the model text"""

import math
import re
from pathlib import Path

from guidearray import mismatch, spice

TERM = re.compile(r"MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)\*")
PARAMETER = re.compile(r"^\+\s*(\w+)\s*=\s*\{.*MC_MM_SWITCH\*AGAUSS", re.MULTILINE)


def model_text(device="nfet_01v8"):
    return (spice.device_root() / f"sky130_fd_pr__{device}__tt.pm3.spice").read_text()


def mismatch_parameters(text):
    """Return the model parameters that carry a mismatch term."""
    return sorted(set(PARAMETER.findall(text)))


def probe_copy(text, device="nfet_01v8"):
    """Turn each mismatch term into a subcircuit parameter of its own, set to zero by default.

    Each random factor AGAUSS(0,1,1) becomes mm_<parameter>, so an instance
    with mm_vth0 = 1 holds exactly the kit's one-sigma threshold shift.
    """
    out = []
    inside = False
    for line in text.splitlines():
        if line.startswith(f".subckt  sky130_fd_pr__{device} ") or line.startswith(f".subckt sky130_fd_pr__{device} "):
            inside = True
            out.append(f".subckt probe_{device} d g s b")
            continue
        if not inside:
            continue
        if line.startswith(".param") and "mult = 1" in line:
            line += " mm_vth0 = 0 mm_voff = 0 mm_toxe = 0 mm_nfactor = 0"
        line = line.replace(f"sky130_fd_pr__{device}__model", f"probe_{device}__model")
        match = PARAMETER.match(line)
        if match:
            line = TERM.sub(f"mm_{match.group(1)}*", line)
        out.append(line)
        if line.startswith(".ends"):
            inside = False
    return "\n".join(out) + "\n"


def propagated_spread(geometries, folder, device="nfet_01v8"):
    """Return the kit's pair spread of VT (mV) and beta (%) at each geometry.

    Every mismatch term of the model text is set to one sigma in turn on a
    device of its own, VT and beta are extracted as the fit does, and the
    shifts are added in quadrature and scaled by sqrt(2) for a pair.
    """
    text = model_text(device)
    terms = mismatch_parameters(text)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probe.spice").write_text(probe_copy(text, device))
    lines = ["* kit expression probe"]
    lines += spice.model_lines("tt")
    lines += [f'.include "{(folder / "probe.spice").resolve()}"']
    lines += [f"VG gate 0 {mismatch.VGATES[0]}", f"VD drain 0 {mismatch.VDRAIN}"]
    for index, (w, l) in enumerate(geometries):
        for term in ["none"] + terms:
            shift = f" mm_{term}=1" if term != "none" else ""
            lines.append(f"X{index}_{term} drain gate s{index}_{term} 0 probe_{device} w={w} l={l}{shift}")
            lines.append(f"V{index}_{term} s{index}_{term} 0 0")
    gates = mismatch.VGATES
    lines += [".control", "set filetype=ascii", f"dc VG {gates[0]} {gates[1]} {gates[1] - gates[0]}",
              "write out.raw", f"echo {spice.DONE}", ".endc", ".end"]
    vectors = spice.run(folder / "run", "\n".join(lines) + "\n", quiet=True)
    result = []
    for index, _ in enumerate(geometries):
        vt0, beta0 = mismatch.extract(vectors[f"i(v{index}_none)"])
        vt_square = beta_square = 0.0
        for term in terms:
            vt, beta = mismatch.extract(vectors[f"i(v{index}_{term})"])
            vt_square += (vt - vt0) ** 2
            beta_square += ((beta - beta0) / beta0) ** 2
        result.append((math.sqrt(2 * vt_square) * 1e3, math.sqrt(2 * beta_square) * 100))
    return terms, result
