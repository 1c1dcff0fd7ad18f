"""Segment sizing for an INL yield"""

import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from statistics import NormalDist

import numpy as np

from . import fields, mismatch, spice
from .arrays import SEGMENTS
from .layout.segment import pitch as segment_pitch

DEVICE = "nfet_01v8"
WIDTHS = (0.42, 0.5, 0.6, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0)
LENGTHS = (0.5, 0.6, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0)
MARGIN = 0.1
# the unit row allows 5 %; 1 % of it is kept for the wiring and the layout
CURRENT_ERROR_PCT = 4.0
VCAS = 1.3
TABLE_DRAIN = 0.5
TABLE_GATES = (0.2, 1.4, 0.005)
YIELD_TRIALS = 20000
YIELD_SEED = 11
CHECK_UNITS = 200
CHECK_CORNERS = ("tt", "ff")
DEFAULT_FIT = "build/mismatch/nfet_01v8_runs40_seed7.json"

# load of one output, three parallel 2.85 um strips of res_high_po
LOAD_STRIPS = 3
LOAD_WIDTH = 2.85
LOAD_LENGTH = 25.3


class SizingError(Exception):
    pass


def check_request(bits, iunit, inl_yield, vout_max, pattern):
    if not isinstance(bits, int) or isinstance(bits, bool) or not 1 <= bits <= 10:
        raise SizingError(f"--bits must be an integer from 1 to 10, not {bits!r}")
    if not (isinstance(iunit, float) and math.isfinite(iunit) and iunit > 0):
        raise SizingError(f"--iunit must be a positive current, not {iunit!r}")
    if not (isinstance(inl_yield, float) and 0 < inl_yield < 1):
        raise SizingError(f"--inl-yield must lie between 0 and 1, not {inl_yield!r}")
    if pattern not in SEGMENTS:
        raise SizingError(f"unknown pattern '{pattern}': patterns are {', '.join(SEGMENTS)}")
    lowest = min(spice.CORNERS[name].vdd for name in spice.CORNERS)
    if not (isinstance(vout_max, float) and 0 < vout_max <= lowest - 2 * MARGIN):
        raise SizingError(
            f"--vout-max {vout_max!r} V cannot be held: the {lowest} V supply leaves at most "
            f"{lowest - 2 * MARGIN:.2f} V once the segment and the cascode keep {MARGIN * 1e3:.0f} mV each")


def parse_current(text):
    """Read a current such as 10u, 10uA or 1e-5 in amperes."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    value = str(text).strip()
    if value.lower().endswith("a"):
        value = value[:-1]
    factor = 1.0
    if value and value[-1].lower() in scale:
        factor = scale[value[-1].lower()]
        value = value[:-1]
    try:
        number = float(value) * factor
    except ValueError:
        raise SizingError(f"--iunit '{text}' is not a current") from None
    return number


# INL yield of a thermometer array

def unit_draws(bits, trials=YIELD_TRIALS, seed=YIELD_SEED):
    return np.random.default_rng(seed).standard_normal((trials, 2 ** bits - 1))


def linearity(currents):
    """Endpoint INL and DNL in LSB of thermometer arrays, one array per row."""
    currents = np.atleast_2d(np.asarray(currents, dtype=float))
    steps = currents.shape[1]
    outputs = np.concatenate([np.zeros((currents.shape[0], 1)), np.cumsum(currents, axis=1)], axis=1)
    lsb = outputs[:, -1:] / steps
    inl = outputs / lsb - np.arange(steps + 1)
    dnl = currents / lsb - 1
    return inl, dnl


def array_yield(sigma, draws, limit=0.5):
    """Share of arrays whose every |INL| and every |DNL| stays within the limit."""
    inl, dnl = linearity(1 + sigma * draws)
    return float(np.mean(np.max(np.abs(inl), axis=1) <= limit)), float(np.mean(np.max(np.abs(dnl), axis=1) <= limit))


def sigma_for_yield(target, draws, limit=0.5):
    """Largest unit spread whose INL yield reaches the target, by bisection on the same draws."""
    low, high = 0.0, 0.5
    if array_yield(high, draws, limit)[0] >= target:
        return high
    for _ in range(40):
        middle = (low + high) / 2
        if array_yield(middle, draws, limit)[0] >= target:
            low = middle
        else:
            high = middle
    return low


def closed_form_sigma(target, bits, limit=0.5):
    """The usual closed-form bound, sigma <= 1 / (2 C sqrt(2^bits)) at 0.5 LSB, which takes no endpoint fit."""
    c = NormalDist().inv_cdf(0.5 + target / 2)
    return 2 * limit / (2 * c * math.sqrt(2 ** bits))


# gm/ID tables

def candidates():
    return [(w, l) for w in WIDTHS for l in LENGTHS]


def table_deck(corner, geometries):
    start, stop, step = TABLE_GATES
    lines = [f"* gm/ID table of {DEVICE} at {corner}"]
    lines += spice.model_lines(corner)
    lines += [f"VG gate 0 {start}", f"VD drain 0 {TABLE_DRAIN}"]
    for index, (w, l) in enumerate(geometries):
        lines.append(f"X{index} drain gate s{index} 0 sky130_fd_pr__{DEVICE} w={w} l={l}")
        lines.append(f"V{index} s{index} 0 0")
    lines += [".control", "set filetype=ascii", f"dc VG {start} {stop} {step}", "write out.raw",
              f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gmid_table(corner, run_root, cache_root, quiet=False, geometries=None):
    """Drain current against gate voltage of every candidate (or of the given geometries) at one corner, cached."""
    geometries = geometries or candidates()
    deck = table_deck(corner, geometries)
    cache = Path(cache_root) / (f"{corner}.json" if geometries == candidates() else f"{corner}_{len(geometries)}.json")
    if cache.is_file():
        try:
            cached = json.loads(cache.read_text())
            if cached.get("deck") == deck:
                return cached
        except ValueError:
            pass
    vectors = spice.run(Path(run_root) / f"gmid_{corner}", deck, label=f"gm/ID table {corner}", quiet=quiet)
    gate = vectors.get("v(v-sweep)") or vectors.get("v(gate)")
    if gate is None:
        raise SizingError(f"gm/ID table {corner}: ngspice wrote no gate sweep")
    table = {"corner": corner, "deck": deck, "gate_V": gate, "drain_V": TABLE_DRAIN, "devices": []}
    for index, (w, l) in enumerate(geometries):
        key = f"i(v{index})"
        if key not in vectors:
            raise SizingError(f"gm/ID table {corner}: no current {key}")
        table["devices"].append({"w_um": w, "l_um": l, "id_A": vectors[key]})
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps(table))
    return table


def operating_point(gate, current, target):
    """Gate voltage and gm/ID (1/V) at which a swept device carries the target current."""
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        raise SizingError("a swept drain current is not positive and rising")
    if not current[0] < target < current[-1]:
        raise SizingError(f"{target:.3g} A lies outside the swept currents {current[0]:.3g} to {current[-1]:.3g} A")
    logs = np.log(current)
    vgs = float(np.interp(math.log(target), logs, gate))
    slope = np.gradient(logs, gate)
    return vgs, float(np.interp(vgs, gate, slope))


# stack of one unit at full scale

def stack_deck(corner, geometries, segments, iunit, bits, cells):
    """Type out one stack per candidate, with the other units as a current sink on OUTP."""
    corner_data = spice.CORNERS[corner]
    rest = (2 ** bits - 2) * iunit
    lines = [f"* full-scale stack of one unit at {corner}"]
    lines += spice.model_lines(corner)
    lines += [f'.include "{Path(cells).resolve() / "sw_cell.spice"}"']
    lines += [f"VDD vdd 0 {corner_data.vdd}", f"VCAS vcas 0 {VCAS}"]
    saves = []
    for index, (w, l) in enumerate(geometries):
        device = f"sky130_fd_pr__{DEVICE} w={w} l={l}"
        lines.append(f"IREF{index} vdd iref{index} {iunit}")
        for segment in range(segments):
            lines.append(f"XR{index}_{segment} iref{index} iref{index} 0 0 {device}")
            lines.append(f"XU{index}_{segment} unit{index} iref{index} 0 0 {device}")
        lines.append(f"XSW{index} unit{index} vdd vcas outp{index} outn{index} vdd 0 sw_cell")
        for strip in range(LOAD_STRIPS):
            for side in ("outp", "outn"):
                lines.append(f"XL{index}_{side}_{strip} vdd {side}{index} 0 sky130_fd_pr__res_high_po_2p85 l={LOAD_LENGTH}")
        lines.append(f"IREST{index} outp{index} 0 {rest}")
        segment_device = f"@m.xu{index}_0.msky130_fd_pr__{DEVICE}"
        cascode = f"@m.xsw{index}.xmc.msky130_fd_pr__{DEVICE}"
        saves += [f"v(outp{index})", f"{segment_device}[vds]", f"{segment_device}[vdsat]", f"{segment_device}[gm]",
                  f"{segment_device}[id]", f"{cascode}[vds]", f"{cascode}[vdsat]"]
    for start in range(0, len(saves), 8):
        lines.append(".save " + " ".join(saves[start:start + 8]))
    lines += [".control", "set filetype=ascii", "op", "write out.raw", f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stack_margins(corner, geometries, segments, iunit, bits, cells, run_root, quiet=False):
    vectors = spice.run(Path(run_root) / f"stack_{corner}",
                        stack_deck(corner, geometries, segments, iunit, bits, cells),
                        label=f"stack {corner}", quiet=quiet)
    vdd = spice.CORNERS[corner].vdd
    rest = (2 ** bits - 2) * iunit

    def value(name):
        for key in (name, f"v({name})", f"i({name})"):
            if key in vectors:
                return vectors[key][0]
        raise SizingError(f"stack {corner}: ngspice wrote no {name}")

    result = []
    for index, _ in enumerate(geometries):
        segment_device = f"@m.xu{index}_0.msky130_fd_pr__{DEVICE}"
        cascode = f"@m.xsw{index}.xmc.msky130_fd_pr__{DEVICE}"
        outp = value(f"outp{index}")
        drain_current = value(f"{segment_device}[id]")
        result.append({
            "outp_V": outp,
            "load_ohm": (vdd - outp) / (rest + segments * drain_current),
            "segment_margin_V": value(f"{segment_device}[vds]") - value(f"{segment_device}[vdsat]"),
            "cascode_margin_V": value(f"{cascode}[vds]") - value(f"{cascode}[vdsat]"),
            "segment_gm_id": value(f"{segment_device}[gm]") / drain_current,
            "segment_current_A": drain_current,
        })
    return result


# Monte Carlo of units of S parallel segments

def unit_check_deck(corner, w, l, segments, gate, units):
    lines = [f"* spread of {units} units of {segments} parallel segments at {corner}"]
    lines += spice.model_lines(corner, mismatch=True)
    lines += [f"VG gate 0 {gate}", f"VD drain 0 {TABLE_DRAIN}"]
    for unit in range(units):
        for segment in range(segments):
            lines.append(f"X{unit}_{segment} drain gate s{unit} 0 sky130_fd_pr__{DEVICE} w={w} l={l}")
        lines.append(f"V{unit} s{unit} 0 0")
    lines += [".control", "set filetype=ascii", "op", "write out.raw", f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_spread(corner, w, l, segments, gate, units, run_root, seed, quiet=False):
    vectors = spice.run(Path(run_root) / f"unit_spread_{corner}", unit_check_deck(corner, w, l, segments, gate, units),
                        seed=seed, label=f"unit spread {corner}", quiet=quiet)
    try:
        currents = np.array([vectors[f"i(v{unit})"][0] for unit in range(units)])
    except KeyError as missing:
        raise SizingError(f"unit spread {corner}: ngspice wrote no {missing}") from None
    return float(np.std(currents, ddof=1) / np.mean(currents))


# choice of the segment

def predicted_unit_spread(fit, w, l, gm_id, segments):
    return mismatch.predict_current_spread(fit, w, l, gm_id) / math.sqrt(segments)


def size(bits, iunit, inl_yield, vout_max, pattern, fit_path=DEFAULT_FIT, cells="cells", run_root="build/run",
         cache_root="build/gmid", check_units=CHECK_UNITS, trials=YIELD_TRIALS, quiet=False):
    check_request(bits, iunit, inl_yield, vout_max, pattern)
    fit = mismatch.load(fit_path)
    switch_cell = Path(cells) / "sw_cell.spice"
    if not switch_cell.is_file():
        raise SizingError(f"{switch_cell}: no switch cell for the full-scale stack")
    if fit["device"] != DEVICE:
        raise SizingError(f"{fit_path} is a fit of {fit['device']}, the segment is {DEVICE}")
    segments = SEGMENTS[pattern]
    segment_current = iunit / segments

    # reject a fit that cannot be interpolated before any ngspice job
    try:
        mismatch.grid_value(fit, "log_sigma_vt", WIDTHS[0], LENGTHS[0])
    except mismatch.MismatchError as error:
        raise SizingError(f"{fit_path}: {error}") from None
    say = (lambda message: None) if quiet else (lambda message: print(message, flush=True))

    # unit spread for the yield
    if not (isinstance(trials, int) and trials >= 100):
        raise SizingError(f"--trials must be at least 100, not {trials!r}")
    if not (isinstance(check_units, int) and check_units >= 2):
        raise SizingError(f"--check-units must be at least 2, not {check_units!r}")
    draws = unit_draws(bits, trials)
    sigma_target = sigma_for_yield(inl_yield, draws)
    say(f"size: unit spread {sigma_target * 100:.2f} % gives an INL yield of {inl_yield} at {bits} bits")

    # tables and stacks at every corner and crossing
    corners = list(spice.CORNERS)
    geometries = candidates()
    say(f"size: {len(geometries)} candidate segments at {len(corners)} corners and crossings")
    with ThreadPoolExecutor(max_workers=2) as pool:
        tables = dict(zip(corners, pool.map(lambda corner: gmid_table(corner, run_root, cache_root, quiet), corners)))
        stacks = dict(zip(corners, pool.map(
            lambda corner: stack_margins(corner, geometries, segments, iunit, bits, cells, run_root, quiet), corners)))

    # every candidate at every corner
    rows = []
    for index, (w, l) in enumerate(geometries):
        row = {"w_um": w, "l_um": l, "corners": {}}
        for corner in corners:
            device = tables[corner]["devices"][index]
            gate, gm_id = operating_point(tables[corner]["gate_V"], device["id_A"], segment_current)
            stack = stacks[corner][index]
            row["corners"][corner] = {
                "gate_V": gate,
                "gm_id": gm_id,
                "sigma_u_pct": predicted_unit_spread(fit, w, l, gm_id, segments) * 100,
                **stack,
            }
        data = row["corners"].values()
        row["worst_sigma_u_pct"] = max(item["sigma_u_pct"] for item in data)
        row["worst_margin_V"] = min(min(item["segment_margin_V"], item["cascode_margin_V"]) for item in data)
        row["worst_current_error_pct"] = max(
            abs(segments * item["segment_current_A"] / iunit - 1) * 100 for item in data)
        row["swing_V"] = max(spice.CORNERS[name].vdd - item["outp_V"] for name, item in row["corners"].items())
        row["fits"] = (row["worst_sigma_u_pct"] <= sigma_target * 100 and row["worst_margin_V"] >= MARGIN
                       and row["worst_current_error_pct"] <= CURRENT_ERROR_PCT)
        rows.append(row)

    worst_swing = max(row["swing_V"] for row in rows)
    if worst_swing > vout_max:
        raise SizingError(f"the loads swing the output {worst_swing:.3f} V below the supply, above --vout-max {vout_max} V")
    fitting = [row for row in rows if row["fits"]]
    if not fitting:
        raise SizingError(f"no candidate segment reaches a unit spread of {sigma_target * 100:.2f} % "
                          f"with {MARGIN * 1e3:.0f} mV of margin and a unit current within "
                          f"{CURRENT_ERROR_PCT:g} % at every corner")
    chosen = min(fitting, key=lambda row: (row["w_um"] * row["l_um"], row["l_um"]))
    w, l = chosen["w_um"], chosen["l_um"]

    # keep the chosen segment's swept current for the gradient analysis
    index = rows.index(chosen)
    curves = {corner: {"drain_V": TABLE_DRAIN, "gate_V": tables[corner]["gate_V"],
                       "id_A": tables[corner]["devices"][index]["id_A"]} for corner in corners}
    say(f"size: segment W = {w} um, L = {l} um, worst predicted unit spread {chosen['worst_sigma_u_pct']:.2f} %")

    # Monte Carlo check of the chosen unit
    checks = {}
    for corner in CHECK_CORNERS:
        gate = chosen["corners"][corner]["gate_V"]
        measured = unit_spread(corner, w, l, segments, gate, check_units, run_root, seed=fit["seed"], quiet=quiet)
        checks[corner] = {"predicted_pct": chosen["corners"][corner]["sigma_u_pct"], "measured_pct": measured * 100,
                          "units": check_units, "temp_C": spice.CORNERS[corner].temp}
    yields = array_yield(chosen["worst_sigma_u_pct"] / 100, draws)
    width_nm, height_nm = segment_pitch(round(w * 1000), round(l * 1000))
    return {
        "request": {"bits": bits, "iunit_A": iunit, "inl_yield": inl_yield, "vout_max_V": vout_max, "pattern": pattern},
        "fit": {"path": str(fit_path), "device": fit["device"], "runs": fit["runs"], "seed": fit["seed"],
                "A_VT_mV_um": fit["A_VT_mV_um"], "A_beta_pct_um": fit["A_beta_pct_um"]},
        "segments_per_unit": segments,
        "segment_current_A": segment_current,
        "sigma_u_target_pct": sigma_target * 100,
        "sigma_u_closed_form_pct": closed_form_sigma(inl_yield, bits) * 100,
        "yield_trials": trials,
        "segment": {"w_um": w, "l_um": l, "cell_nm": [width_nm, height_nm]},
        "run_root": str(run_root),
        "vcas_V": VCAS,
        "current_error_limit_pct": CURRENT_ERROR_PCT,
        "load": {"strips": LOAD_STRIPS, "w_um": LOAD_WIDTH, "l_um": LOAD_LENGTH},
        "chosen": chosen,
        "predicted_yield": {"inl": yields[0], "dnl": yields[1]},
        "check": checks,
        "segment_curves": curves,
        "candidates": rows,
    }


def load(path):
    """Read a sizing and return it with the segment's W and L in um."""
    result = fields.read(path, SizingError, "sizing", missing="no sizing, run 'guidearray size' first")
    segment = result["segment"]
    return result.value, segment["w_um"].positive(), segment["l_um"].positive()


def segment_cell(path):
    """Width and height in nm of the drawn segment cell of a sizing."""
    result = fields.read(path, SizingError, "sizing", missing="no sizing, run 'guidearray size' first")
    width, height = (value.integer(low=1) for value in result["segment"]["cell_nm"].items(length=2))
    return width, height
