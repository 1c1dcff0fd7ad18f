"""Mismatch fit of a device from the kit's Monte Carlo models"""

import math
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from . import fields, spice

# devices the fit can drive, all n-type and measured with the source on ground
DEVICES = ("nfet_01v8", "nfet_01v8_lvt")
WIDTHS = (0.42, 1.0, 2.0, 4.0)
LENGTHS = (0.5, 1.0, 2.0, 4.0)
VDRAIN = 1.0
VGATES = (0.8, 1.0)
# ngspice skips a seed outside this range and draws a new one each run
SEEDS = (1, 2147483647)


class MismatchError(Exception):
    pass


def kit_has(device):
    """Return True when the kit defines the device as a subcircuit."""
    pattern = re.compile(rf"^\.subckt\s+sky130_fd_pr__{re.escape(device)}\s", re.MULTILINE)
    for path in spice.device_root().glob(f"sky130_fd_pr__{device}__tt*.spice"):
        if pattern.search(path.read_text(errors="replace")):
            return True
    return False


def check_seed(seed):
    if isinstance(seed, bool) or not isinstance(seed, int) or not SEEDS[0] <= seed <= SEEDS[1]:
        raise MismatchError(f"--seed must be an integer from {SEEDS[0]} to {SEEDS[1]}, not {seed!r}")


def check_request(device, runs, seed, geometries):
    check_seed(seed)
    spice.model_root()
    if not isinstance(runs, int) or isinstance(runs, bool) or runs < 2:
        raise MismatchError(f"--runs must be an integer of at least 2, not {runs!r}")
    if not kit_has(device):
        raise MismatchError(f"the sky130A kit has no device '{device}'")
    if device not in DEVICES:
        raise MismatchError(f"device '{device}' is in the kit but the fit supports only {', '.join(DEVICES)}")
    for w, l in geometries:
        if not (w >= 0.42 and l >= 0.15):
            raise MismatchError(f"geometry W = {w} um, L = {l} um is below the kit's minimum")


def instance(geometry, pair, side):
    return f"{geometry}_{pair}_{side}"


def deck(device, geometries, runs, corner="tt"):
    """Type out one netlist holding every pair of every geometry."""
    lines = [f"* mismatch sample of {device}, {runs} pairs of {len(geometries)} geometries"]
    lines += spice.model_lines(corner, mismatch=True)
    lines += [f"VG gate 0 {VGATES[0]}", f"VD drain 0 {VDRAIN}"]
    for index, (w, l) in enumerate(geometries):
        for pair in range(runs):
            for side in "ab":
                name = instance(index, pair, side)
                lines.append(f"X{name} drain gate s{name} 0 sky130_fd_pr__{device} w={w} l={l}")
                lines.append(f"V{name} s{name} 0 0")
    lines += [
        ".control",
        "set filetype=ascii",
        f"dc VG {VGATES[0]} {VGATES[1]} {VGATES[1] - VGATES[0]}",
        "write out.raw",
        f"echo {spice.DONE}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def extract(currents, gates=VGATES):
    """Return VT (V) and beta (A/V^2) from two drain currents in saturation by the square law."""
    low, high = currents
    if not (low > 0 and high > low):
        raise MismatchError(f"drain currents {low:.4g} A and {high:.4g} A do not rise with the gate")
    slope = (math.sqrt(high) - math.sqrt(low)) / (gates[1] - gates[0])
    return gates[0] - math.sqrt(low) / slope, 2 * slope * slope


def pair_statistics(vt_a, vt_b, beta_a, beta_b):
    """Return the spread of the pair differences and the correlation of the two sides."""
    vt_a, vt_b, beta_a, beta_b = (np.asarray(values, dtype=float) for values in (vt_a, vt_b, beta_a, beta_b))
    if not (len(vt_a) == len(vt_b) == len(beta_a) == len(beta_b) >= 2):
        raise MismatchError("a geometry needs at least two pairs of equal length")
    dvt = vt_a - vt_b
    dbeta = (beta_a - beta_b) / ((beta_a + beta_b) / 2)
    return {
        "sigma_dvt_mV": float(np.sqrt(np.mean(dvt ** 2)) * 1e3),
        "sigma_dbeta_pct": float(np.sqrt(np.mean(dbeta ** 2)) * 100),
        "correlation_vt_ab": float(np.corrcoef(vt_a, vt_b)[0, 1]),
        "correlation_dvt_dbeta": float(np.corrcoef(dvt, dbeta)[0, 1]),
        "mean_vt_V": float(np.mean(np.concatenate([vt_a, vt_b]))),
    }


def fit_law(widths, lengths, sigmas):
    """Fit sigma = A / sqrt(W L) * W^-a * L^-b to single-device spreads.

    Returns A, a and b with their standard errors and the relative residual
    of every geometry. A is the coefficient of a 1 um by 1 um device.
    """
    widths, lengths, sigmas = (np.asarray(values, dtype=float) for values in (widths, lengths, sigmas))
    if len(sigmas) < 4:
        raise MismatchError("the fit needs at least four geometries")
    if np.any(sigmas <= 0):
        raise MismatchError("a spread of zero cannot be fitted")
    if len(set(widths)) < 2 or len(set(lengths)) < 2:
        raise MismatchError("the fit needs at least two widths and two lengths")
    target = np.log(sigmas) + 0.5 * np.log(widths * lengths)
    matrix = np.column_stack([np.ones_like(widths), -np.log(widths), -np.log(lengths)])
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ solution
    dof = max(len(target) - 3, 1)
    covariance = np.linalg.inv(matrix.T @ matrix) * float(residual @ residual) / dof
    errors = np.sqrt(np.diag(covariance))
    return {
        "A": float(math.exp(solution[0])),
        "A_error": float(math.exp(solution[0]) * errors[0]),
        "width_exponent": float(solution[1]),
        "width_exponent_error": float(errors[1]),
        "length_exponent": float(solution[2]),
        "length_exponent_error": float(errors[2]),
        "residuals_pct": [float((math.exp(value) - 1) * 100) for value in residual],
    }


def plain_coefficient(widths, lengths, sigmas, runs):
    """Pool A = sigma * sqrt(W L) over the geometries, with its sampling error."""
    widths, lengths, sigmas = (np.asarray(values, dtype=float) for values in (widths, lengths, sigmas))
    squares = sigmas ** 2 * widths * lengths
    mean = float(np.mean(squares))
    # a variance from n pairs of zero mean spreads by sqrt(2/n) of itself
    error_of_mean = math.sqrt(float(np.sum(2 * squares ** 2 / runs))) / len(squares)
    value = math.sqrt(mean)
    return value, error_of_mean / (2 * value) if value > 0 else math.sqrt(error_of_mean)


def law(fit, w, l):
    return fit["A"] / math.sqrt(w * l) * w ** -fit["width_exponent"] * l ** -fit["length_exponent"]


def grid_value(model, key, w, l):
    """Interpolate a per-geometry figure bilinearly in log W and log L over the fitted grid."""
    rows = model["geometries"]
    widths = sorted({row["w_um"] for row in rows})
    lengths = sorted({row["l_um"] for row in rows})
    values = {(row["w_um"], row["l_um"]): row[key] for row in rows}
    if len(values) != len(widths) * len(lengths) or len(widths) < 2 or len(lengths) < 2:
        raise MismatchError("the fitted geometries do not form a full grid of widths and lengths")
    if not (widths[0] <= w <= widths[-1] and lengths[0] <= l <= lengths[-1]):
        raise MismatchError(f"W = {w} um, L = {l} um lies outside the fitted geometries "
                            f"({widths[0]} to {widths[-1]} um by {lengths[0]} to {lengths[-1]} um)")

    def bracket(axis, value):
        upper = min(max(1, np.searchsorted(axis, value)), len(axis) - 1)
        lower = upper - 1
        share = (math.log(value) - math.log(axis[lower])) / (math.log(axis[upper]) - math.log(axis[lower]))
        return lower, upper, share

    w0, w1, a = bracket(widths, w)
    l0, l1, b = bracket(lengths, l)
    corners = [values[(widths[i], lengths[j])] for i, j in ((w0, l0), (w1, l0), (w0, l1), (w1, l1))]
    return (1 - a) * (1 - b) * corners[0] + a * (1 - b) * corners[1] + (1 - a) * b * corners[2] + a * b * corners[3]


def predict_current_spread(model, w, l, gm_id):
    """Relative current spread of one device of W by L at a given gm/ID (1/V).

    The spreads of VT and beta and their correlation are taken from the
    measured geometries, interpolated in log W and log L, because the kit's
    width and length factors do not follow one power law closely enough.
    """
    sigma_vt = math.exp(grid_value(model, "log_sigma_vt", w, l))
    sigma_beta = math.exp(grid_value(model, "log_sigma_beta", w, l))
    rho = grid_value(model, "correlation_dvt_dbeta", w, l)
    variance = (gm_id * sigma_vt) ** 2 + sigma_beta ** 2 - 2 * rho * gm_id * sigma_vt * sigma_beta
    return math.sqrt(max(variance, 0.0))


def ngspice_version():
    try:
        text = subprocess.run([spice.ngspice(), "-v"], capture_output=True, text=True, check=False).stdout
    except OSError:
        return "unknown"
    match = re.search(r"ngspice-\S+", text)
    return match.group(0) if match else "unknown"


def measure(device="nfet_01v8", runs=40, seed=7, geometries=None, run_root="build/run", quiet=False):
    geometries = list(geometries or [(w, l) for w in WIDTHS for l in LENGTHS])
    check_request(device, runs, seed, geometries)
    if not quiet:
        print(f"mismatch {device}: {runs} pairs of {len(geometries)} geometries, seed {seed}, one ngspice run", flush=True)
    start = time.monotonic()
    vectors = spice.run(Path(run_root) / f"mismatch_{device}", deck(device, geometries, runs), seed=seed,
                        label=f"mismatch {device}", quiet=quiet)
    elapsed = time.monotonic() - start

    # threshold and current factor of every device
    rows = []
    for index, (w, l) in enumerate(geometries):
        samples = {"vt_a": [], "vt_b": [], "beta_a": [], "beta_b": []}
        for pair in range(runs):
            for side in "ab":
                key = f"i(v{instance(index, pair, side)})"
                if key not in vectors:
                    raise MismatchError(f"ngspice wrote no current {key}")
                vt, beta = extract(vectors[key])
                samples[f"vt_{side}"].append(vt)
                samples[f"beta_{side}"].append(beta)
        row = {"w_um": w, "l_um": l}
        row.update(pair_statistics(**samples))
        row["log_sigma_vt"] = math.log(row["sigma_dvt_mV"] * 1e-3 / math.sqrt(2))
        row["log_sigma_beta"] = math.log(row["sigma_dbeta_pct"] / 100 / math.sqrt(2))
        row["samples"] = samples
        rows.append(row)

    # fits over the geometries, of single devices
    widths = [row["w_um"] for row in rows]
    lengths = [row["l_um"] for row in rows]
    vt_single = [row["sigma_dvt_mV"] / math.sqrt(2) for row in rows]
    beta_single = [row["sigma_dbeta_pct"] / math.sqrt(2) for row in rows]
    vt_fit = fit_law(widths, lengths, vt_single)
    beta_fit = fit_law(widths, lengths, beta_single)
    a_vt, a_vt_error = plain_coefficient(widths, lengths, vt_single, runs)
    a_beta, a_beta_error = plain_coefficient(widths, lengths, beta_single, runs)
    dvt = np.concatenate([np.subtract(row["samples"]["vt_a"], row["samples"]["vt_b"]) / row["sigma_dvt_mV"] for row in rows])
    dbeta = np.concatenate([
        (np.subtract(row["samples"]["beta_a"], row["samples"]["beta_b"]) / ((np.add(row["samples"]["beta_a"], row["samples"]["beta_b"])) / 2))
        / row["sigma_dbeta_pct"] for row in rows])
    return {
        "device": device,
        "runs": runs,
        "seed": seed,
        "corner": "tt",
        "models": "tt_mm (corners/tt.spice with mc_mm_switch = 1)",
        "ngspice": ngspice_version(),
        "drain_V": VDRAIN,
        "gates_V": list(VGATES),
        "ngspice_seconds": round(elapsed, 1),
        "A_VT_mV_um": vt_fit["A"],
        "A_beta_pct_um": beta_fit["A"],
        "A_VT_plain_mV_um": a_vt,
        "A_VT_plain_error": a_vt_error,
        "A_beta_plain_pct_um": a_beta,
        "A_beta_plain_error": a_beta_error,
        "correlation_dvt_dbeta": float(np.corrcoef(dvt, dbeta)[0, 1]),
        "vt_fit": vt_fit,
        "beta_fit": beta_fit,
        "geometries": rows,
    }


def default_name(device, runs, seed):
    """File name of a fit, which keeps the fits of each run count and seed apart."""
    return f"{device}_runs{runs}_seed{seed}.json"


def load(path):
    """Read a fit and check every field that the sizing uses."""
    fit = fields.read(path, MismatchError, "mismatch fit", missing="no mismatch fit, run 'guidearray mismatch' first")
    fit["device"].text()
    fit["runs"].integer(low=2)
    fit["seed"].integer(*SEEDS)
    for name in ("vt_fit", "beta_fit"):
        for key in ("A", "width_exponent", "length_exponent"):
            fit[name][key].number()
    fit["correlation_dvt_dbeta"].number(-1, 1)
    fit["A_VT_mV_um"].positive()
    fit["A_beta_pct_um"].number()
    for row in fit["geometries"].items(least=4):
        row["w_um"].positive()
        row["l_um"].positive()
        row["log_sigma_vt"].number()
        row["log_sigma_beta"].number()
        row["correlation_dvt_dbeta"].number(-1, 1)
    return fit.value


def table(result):
    lines = [
        f"{'W (um)':>7} {'L (um)':>7} {'sigma dVT (mV)':>15} {'fit (mV)':>9} {'sigma dbeta (%)':>16} {'VT (V)':>7} {'corr a-b':>9}",
    ]
    for row, residual in zip(result["geometries"], result["vt_fit"]["residuals_pct"]):
        fitted = law(result["vt_fit"], row["w_um"], row["l_um"]) * math.sqrt(2)
        lines.append(
            f"{row['w_um']:7.2f} {row['l_um']:7.2f} {row['sigma_dvt_mV']:15.3f} {fitted:9.3f} "
            f"{row['sigma_dbeta_pct']:16.3f} {row['mean_vt_V']:7.3f} {row['correlation_vt_ab']:+9.2f}"
        )
    vt, beta = result["vt_fit"], result["beta_fit"]
    lines.append(
        f"A_VT = {vt['A']:.3f} +- {vt['A_error']:.3f} mV um at 1 um by 1 um, "
        f"times W^{-vt['width_exponent']:.3f} L^{-vt['length_exponent']:.3f} (single device)"
    )
    lines.append(
        f"A_beta = {beta['A']:.3f} +- {beta['A_error']:.3f} % um, "
        f"times W^{-beta['width_exponent']:.3f} L^{-beta['length_exponent']:.3f}; "
        f"plain law {result['A_beta_plain_pct_um']:.3f} +- {result['A_beta_plain_error']:.3f} % um"
    )
    lines.append(f"correlation of dVT and dbeta/beta: {result['correlation_dvt_dbeta']:+.2f}")
    return "\n".join(lines)
