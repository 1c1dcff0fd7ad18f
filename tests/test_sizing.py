"""Segment sizing"""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from guidearray import gradient, mismatch, sizing, sizing_report, spice
from guidearray.cli import main
from guidearray.layout.build import segment_size
from guidearray.mismatch import MismatchError
from guidearray.sizing import SizingError
from tests.conftest import fixture_differences

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURES = ROOT / "tests" / "fixtures"
FIT = "tests/fixtures/mismatch_nfet_01v8_runs40_seed7.json"
SHORT_FIXTURE = FIXTURES / "sizing_short.json"
FAILING_NGSPICE = CASES / "fake_ngspice_fails.sh"
IUNIT = sizing.parse_current("10u")
SEGMENT_CURRENT = IUNIT / 3
CHOSEN = (0.75, 1.5)
CHOSEN_INDEX = sizing.candidates().index(CHOSEN)
SHORT_OPTIONS = ["--bits", "6", "--iunit", "10u", "--inl-yield", "0.99", "--vout-max", "1.0", "--pattern", "hex",
                 "--fit", FIT, "--trials", "2000", "--check-units", "20"]
STACK_KEYS = ("outp_V", "load_ohm", "segment_margin_V", "cascode_margin_V", "segment_gm_id", "segment_current_A")


def fit_model():
    return mismatch.load(ROOT / FIT)


# yield of a thermometer array

@pytest.fixture(scope="module")
def draws():
    return sizing.unit_draws(6)


def test_linearity_of_three_units_at_one_lsb():
    # outputs 0, 1.0, 2.2, 3.0 with an LSB of 3.0 / 3 = 1.0
    # INL 0, 0, +0.2, 0 and DNL 0, +0.2, -0.2
    inl, dnl = sizing.linearity([1.0, 1.2, 0.8])
    assert np.max(np.abs(inl - [[0.0, 0.0, 0.2, 0.0]])) <= 1e-12
    assert np.max(np.abs(dnl - [[0.0, 0.2, -0.2]])) <= 1e-12


def test_linearity_of_three_units_off_one_lsb():
    # outputs 0, 1.0, 2.3, 3.3 with an LSB of 3.3 / 3 = 1.1
    # INL 0, 1.0/1.1 - 1, 2.3/1.1 - 2, 0 = 0, -1/11, +1/11, 0
    # DNL 1.0/1.1 - 1, 1.3/1.1 - 1, 1.0/1.1 - 1 = -1/11, +2/11, -1/11
    inl, dnl = sizing.linearity([1.0, 1.3, 1.0])
    assert np.max(np.abs(inl - [[0.0, -1 / 11, 1 / 11, 0.0]])) <= 1e-12
    assert np.max(np.abs(dnl - [[-1 / 11, 2 / 11, -1 / 11]])) <= 1e-12


def test_array_yield_gives_inl_then_dnl():
    # the second array has INL 0.4, 0.8, 0.4 but DNL of only +-0.4
    trial_draws = np.array([[0.0, 0.0, 0.0, 0.0], [4.0, 4.0, -4.0, -4.0]])
    assert sizing.array_yield(0.1, trial_draws) == (0.5, 1.0)


def test_mid_code_inl_spread_matches_hand_calculation(draws):
    # an endpoint fit leaves a variance of sigma^2 k (N - k) / N at code k
    sigma = 0.01
    inl, _ = sizing.linearity(1 + sigma * draws)
    expected = sigma * math.sqrt(32 * 31 / 63)
    measured = float(np.std(inl[:, 32]))
    assert measured == pytest.approx(expected, rel=0.03), f"INL spread at code 32 {measured:.5f}, hand {expected:.5f}"


def test_closed_form_at_six_bits():
    assert sizing.closed_form_sigma(0.99, 6) == pytest.approx(1 / (2 * 2.5758 * 8), rel=1e-3)


def test_sigma_for_yield_either_side_of_a_known_spread(draws):
    reached = sizing.array_yield(0.04, draws)[0]
    assert sizing.sigma_for_yield(reached - 0.002, draws) >= 0.04
    assert sizing.sigma_for_yield(min(reached + 0.002, 0.9999), draws) < 0.04


def test_six_bits_at_99_percent_needs_about_4_percent(draws):
    # A Brownian bridge gives 0.5 / (1.628 sqrt(63)) = 3.87 %. The 63 discrete
    # codes reach a slightly smaller maximum, so the array allows a little more.
    sigma = sizing.sigma_for_yield(0.99, draws)
    assert 0.038 <= sigma <= 0.044, f"unit spread {sigma * 100:.2f} %"


# operating point on a swept current

def exponential(gate):
    return 1e-9 * np.exp(np.asarray(gate) / 0.05)


def test_operating_point_of_exponential_current():
    gate = np.linspace(0, 1, 201)
    vgs, gm_id = sizing.operating_point(gate, exponential(gate), 1e-6)
    assert vgs == pytest.approx(0.05 * math.log(1e3), abs=1e-6)
    assert gm_id == pytest.approx(20, rel=0.01)


def test_operating_point_of_square_law_current():
    # I = k (V - 0.4)^2 gives gm/ID = 2 / (V - 0.4), so 10 /V at 0.6 V
    gate = np.linspace(0.45, 1.0, 111)
    vgs, gm_id = sizing.operating_point(gate, 1e-4 * (gate - 0.4) ** 2, 1e-4 * 0.2 ** 2)
    assert vgs == pytest.approx(0.6, abs=1e-4)
    assert gm_id == pytest.approx(10, rel=0.01)


@pytest.mark.parametrize("current", [
    np.full(11, 1e-6),
    1e-6 * np.linspace(2, 1, 11),
    np.concatenate([[0.0], 1e-6 * np.linspace(1, 2, 10)]),
    np.concatenate([[-1e-9], 1e-6 * np.linspace(1, 2, 10)]),
], ids=["flat", "falling", "zero", "negative"])
def test_operating_point_of_current_not_rising_fails(current):
    with pytest.raises(SizingError, match="not positive and rising"):
        sizing.operating_point(np.linspace(0, 1, 11), current, 1.5e-6)


@pytest.mark.parametrize("target, inside", [
    (exponential(0.0) * 0.999, False),
    (exponential(0.0), False),
    (exponential(0.0) * 1.001, True),
    (exponential(1.0) * 0.999, True),
    (exponential(1.0), False),
    (exponential(1.0) * 1.001, False),
], ids=["below", "at_start", "above_start", "below_end", "at_end", "above"])
def test_operating_point_target_at_sweep_ends(target, inside):
    gate = np.linspace(0, 1, 201)
    if inside:
        assert sizing.operating_point(gate, exponential(gate), target)[1] == pytest.approx(20, rel=0.01)
    else:
        with pytest.raises(SizingError, match="outside the swept currents"):
            sizing.operating_point(gate, exponential(gate), target)


# mismatch interpolation over the fitted grid

def test_grid_value_exact_at_every_grid_point():
    model = fit_model()
    for row in model["geometries"]:
        for key in ("log_sigma_vt", "log_sigma_beta", "correlation_dvt_dbeta"):
            assert abs(mismatch.grid_value(model, key, row["w_um"], row["l_um"]) - row[key]) <= 1e-12


@pytest.mark.parametrize("first, second", [
    ((1.0, 1.0), (2.0, 1.0)),
    ((2.0, 1.0), (2.0, 2.0)),
], ids=["falling_along_w", "rising_along_l"])
def test_grid_value_between_two_grid_points(first, second):
    # the log midpoint lies half way in the interpolation
    model = fit_model()
    values = [mismatch.grid_value(model, "log_sigma_vt", *point) for point in (first, second)]
    assert values[0] != values[1]
    middle = (math.sqrt(first[0] * second[0]), math.sqrt(first[1] * second[1]))
    value = mismatch.grid_value(model, "log_sigma_vt", *middle)
    assert min(values) < value < max(values)
    assert value == pytest.approx((values[0] + values[1]) / 2, abs=1e-12)


@pytest.mark.parametrize("w, l, inside", [
    (0.42, 0.5, True),
    (0.419, 1.0, False),
    (4.0, 4.0, True),
    (4.01, 1.0, False),
    (1.0, 0.499, False),
    (1.0, 4.01, False),
], ids=["corner_low", "narrow", "corner_high", "wide", "short", "long"])
def test_grid_value_outside_fitted_range_fails(w, l, inside):
    model = fit_model()
    if inside:
        assert math.isfinite(mismatch.grid_value(model, "log_sigma_vt", w, l))
    else:
        with pytest.raises(MismatchError, match="outside the fitted geometries"):
            mismatch.grid_value(model, "log_sigma_vt", w, l)


@pytest.mark.parametrize("first, second", [
    ((0.42, 2.0), (1.0, 0.84)),
    ((1.0, 0.84), (0.42, 2.0)),
    ((1.0, 2.0), (2.0, 1.0)),
    ((2.0, 1.0), (1.0, 2.0)),
], ids=["0.42x2_1x0.84", "1x0.84_0.42x2", "1x2_2x1", "2x1_1x2"])
def test_narrower_segment_of_same_area_spreads_more(first, second):
    model = fit_model()
    spreads = {geometry: mismatch.predict_current_spread(model, *geometry, 7.76) for geometry in (first, second)}
    narrow, wide = sorted((first, second))
    assert spreads[narrow] > spreads[wide], f"{spreads}"


def test_grid_with_missing_geometry_fails():
    model = fit_model()
    model["geometries"] = [row for row in model["geometries"] if (row["w_um"], row["l_um"]) != (2.0, 2.0)]
    with pytest.raises(MismatchError, match="full grid"):
        mismatch.predict_current_spread(model, 1.0, 1.0, 7.76)


# gm/ID table against one operating point

@pytest.fixture(scope="module")
def tt_table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid_tt")
    print("gm/ID table tt")
    return folder, sizing.gmid_table("tt", folder / "run", folder / "cache")


def single_device_deck(gate):
    device = "@m.x1.msky130_fd_pr__nfet_01v8"
    lines = ["* one nfet_01v8 of W 0.75 um, L 1.5 um at tt"]
    lines += spice.model_lines("tt")
    lines += [f"VG gate 0 {gate:.9f}", f"VD drain 0 {sizing.TABLE_DRAIN}",
              "X1 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=1.5",
              f".save {device}[gm] {device}[id]",
              ".control", "set filetype=ascii", "op", "write out.raw", f"echo {spice.DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_table_agrees_with_single_operating_point(tt_table, tmp_path):
    _, table = tt_table
    device = table["devices"][CHOSEN_INDEX]
    assert (device["w_um"], device["l_um"]) == CHOSEN
    gate, gm_id = sizing.operating_point(table["gate_V"], device["id_A"], SEGMENT_CURRENT)

    # run the device alone at the gate voltage read from the table
    vectors = spice.run(tmp_path / "op", single_device_deck(gate), label="single device tt")
    name = "@m.x1.msky130_fd_pr__nfet_01v8"
    gm = vectors[f"{name}[gm]"][0]
    current = (vectors.get(f"{name}[id]") or vectors[f"i({name}[id])"])[0]
    print(f"gate {gate:.4f} V: table gm/ID {gm_id:.3f} /V, single device {gm / current:.3f} /V, {current * 1e6:.4f} uA")
    assert current == pytest.approx(SEGMENT_CURRENT, rel=0.01)
    assert gm / current == pytest.approx(gm_id, rel=0.03)


def test_cached_table_is_read_without_ngspice(tt_table, monkeypatch):
    folder, table = tt_table
    monkeypatch.setenv("NGSPICE", str(FAILING_NGSPICE))
    assert sizing.gmid_table("tt", folder / "run_again", folder / "cache", quiet=True) == table


# short form of the command

@pytest.fixture(scope="module")
def short(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing_short")
    command = [sys.executable, "-m", "guidearray.cli", "size", *SHORT_OPTIONS, "--out", str(folder / "out"),
               "--report", str(folder / "sizing.md"), "--cache", str(folder / "gmid"), "--run-root", str(folder / "run")]
    print("guidearray size, short form")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    result, _, _ = sizing.load(folder / "out" / "dac6.json")
    return {"folder": folder, "result": result, "stdout": done.stdout}


@pytest.fixture(scope="module")
def check200(short, tmp_path_factory):
    """Monte Carlo check of 200 units of the chosen segment at tt and ff, as the full command makes it."""
    folder = tmp_path_factory.mktemp("sizing_check200")
    chosen = short["result"]["chosen"]
    measured = {}
    for corner in sizing.CHECK_CORNERS:
        gate = chosen["corners"][corner]["gate_V"]
        measured[corner] = sizing.unit_spread(corner, *CHOSEN, 3, gate, 200, folder, seed=7) * 100
    return measured


def test_short_form_matches_fixture(short):
    """The fixture was written by the same command, with the folders in a temporary place."""
    fixture = json.loads(SHORT_FIXTURE.read_text())
    result = short["result"]
    assert (result["segment"]["w_um"], result["segment"]["l_um"]) == (fixture["segment"]["w_um"], fixture["segment"]["l_um"])
    found = fixture_differences(fixture["chosen"], result["chosen"], "chosen")
    assert not found, f"{len(found)} differences, first: {found[:5]}"
    for key in ("request", "fit", "sigma_u_target_pct", "predicted_yield", "check"):
        assert not fixture_differences(fixture[key], result[key], key), key


def test_short_form_picks_plan_segment(short):
    assert (short["result"]["segment"]["w_um"], short["result"]["segment"]["l_um"]) == CHOSEN
    assert "segment W = 0.75 um, L = 1.5 um" in short["stdout"]


def test_short_form_writes_segment_netlists(short):
    out = short["folder"] / "out"
    assert segment_size(out / "cs_seg.spice") == CHOSEN
    assert segment_size(out / "cs_dummy.spice") == CHOSEN


def test_no_smaller_candidate_fits(short):
    result = short["result"]
    area = CHOSEN[0] * CHOSEN[1]
    smaller = [row for row in result["candidates"] if row["w_um"] * row["l_um"] < area]
    assert smaller and not any(row["fits"] for row in smaller)


def test_worst_figures_over_corners(short):
    # the worst spread is the largest over the corners and the worst margin the least
    chosen = short["result"]["chosen"]
    corners = chosen["corners"].values()
    spreads = [item["sigma_u_pct"] for item in corners]
    margins = [min(item["segment_margin_V"], item["cascode_margin_V"]) for item in corners]
    assert min(spreads) < max(spreads) and min(margins) < max(margins)
    assert chosen["worst_sigma_u_pct"] == max(spreads)
    assert chosen["worst_margin_V"] == min(margins)


@pytest.mark.parametrize("corner", sizing.CHECK_CORNERS)
def test_short_check_agrees_with_prediction(short, corner):
    check = short["result"]["check"][corner]
    ratio = check["measured_pct"] / check["predicted_pct"]
    print(f"{corner}: {check['units']} units, predicted {check['predicted_pct']:.3f} %, "
          f"simulated {check['measured_pct']:.3f} %, ratio {ratio:.3f}")
    assert check["units"] == 20
    assert abs(ratio - 1) <= 0.20, f"ratio {ratio:.3f}"


@pytest.mark.parametrize("corner", sizing.CHECK_CORNERS)
def test_full_check_agrees_with_prediction(short, check200, corner):
    predicted = short["result"]["chosen"]["corners"][corner]["sigma_u_pct"]
    ratio = check200[corner] / predicted
    print(f"{corner}: 200 units, predicted {predicted:.3f} %, simulated {check200[corner]:.3f} %, ratio {ratio:.3f}")
    assert abs(ratio - 1) <= 0.20, f"ratio {ratio:.3f}"


@pytest.mark.parametrize("corner", list(spice.CORNERS))
def test_margins_at_every_corner(short, corner):
    data = short["result"]["chosen"]["corners"][corner]
    assert data["segment_margin_V"] >= sizing.MARGIN, f"segment margin {data['segment_margin_V']:.3f} V"
    assert data["cascode_margin_V"] >= sizing.MARGIN, f"cascode margin {data['cascode_margin_V']:.3f} V"


@pytest.mark.parametrize("corner", list(spice.CORNERS))
def test_unit_current_at_every_corner(short, corner):
    unit = 3 * short["result"]["chosen"]["corners"][corner]["segment_current_A"]
    assert abs(unit / IUNIT - 1) <= 0.04, f"unit current {unit * 1e6:.3f} uA"


# choice of the segment on the short form's figures

def replay(short, monkeypatch, tmp_path, edits=(), vout_max=1.0, target=None):
    """Size again from the short form's cached tables and stack figures, with some figures changed."""
    stacks = {corner: [{key: row["corners"][corner][key] for key in STACK_KEYS} for row in short["result"]["candidates"]]
              for corner in spice.CORNERS}
    for corner, key, value in edits:
        stacks[corner][CHOSEN_INDEX][key] = value
    monkeypatch.setattr(sizing, "stack_margins", lambda corner, *rest: stacks[corner])
    monkeypatch.setattr(sizing, "CHECK_CORNERS", ())
    if target is not None:
        monkeypatch.setattr(sizing, "sigma_for_yield", lambda *rest: target)

    # any ngspice run here would fail at once
    monkeypatch.setenv("NGSPICE", str(FAILING_NGSPICE))
    return sizing.size(6, IUNIT, 0.99, vout_max, "hex", ROOT / FIT, cache_root=short["folder"] / "gmid",
                       run_root=tmp_path / "run", trials=2000, check_units=20, quiet=True)


def segment_of(result):
    return result["segment"]["w_um"], result["segment"]["l_um"]


def test_replay_gives_same_choice(short, monkeypatch, tmp_path):
    result = replay(short, monkeypatch, tmp_path)
    assert not fixture_differences(short["result"]["chosen"], result["chosen"])


@pytest.mark.parametrize("corner, key, value, kept", [
    ("tt", "segment_margin_V", 0.1, True),
    ("tt", "segment_margin_V", 0.0999, False),
    ("ss", "cascode_margin_V", 0.1, True),
    ("ss", "cascode_margin_V", 0.0999, False),
    ("ss_cold", "segment_current_A", IUNIT * (1 - 0.03999) / 3, True),
    ("ss_cold", "segment_current_A", IUNIT * (1 - 0.04001) / 3, False),
    ("ff", "segment_current_A", IUNIT * (1 + 0.03999) / 3, True),
    ("ff", "segment_current_A", IUNIT * (1 + 0.04001) / 3, False),
], ids=["segment_margin_at", "segment_margin_under", "cascode_margin_at", "cascode_margin_under",
        "current_low_inside", "current_low_past", "current_high_inside", "current_high_past"])
def test_choice_at_each_stack_limit(short, monkeypatch, tmp_path, corner, key, value, kept):
    segment = segment_of(replay(short, monkeypatch, tmp_path, edits=[(corner, key, value)]))
    if kept:
        assert segment == CHOSEN
    else:
        assert segment != CHOSEN and segment[0] * segment[1] >= CHOSEN[0] * CHOSEN[1], segment


@pytest.mark.parametrize("share, kept", [(1 + 1e-9, True), (1 - 1e-3, False)], ids=["at", "under"])
def test_choice_at_spread_limit(short, monkeypatch, tmp_path, share, kept):
    target = short["result"]["chosen"]["worst_sigma_u_pct"] / 100 * share
    segment = segment_of(replay(short, monkeypatch, tmp_path, target=target))
    assert (segment == CHOSEN) == kept, segment


def test_output_swing_limit(short, monkeypatch, tmp_path):
    worst = max(row["swing_V"] for row in short["result"]["candidates"])
    assert segment_of(replay(short, monkeypatch, tmp_path, vout_max=worst + 1e-6)) == CHOSEN
    with pytest.raises(SizingError, match="swing the output"):
        replay(short, monkeypatch, tmp_path, vout_max=worst - 1e-6)


# report

def test_report_names_both_commands(short):
    text = sizing_report.report(short["result"], "10u")
    assert "`guidearray size --bits 6 --iunit 10u --inl-yield 0.99 --vout-max 1.0 --pattern hex" in text
    assert "`guidearray mismatch --device nfet_01v8 --runs 40 --seed 7`" in text


def test_report_names_short_form_options(short):
    text = sizing_report.report(short["result"], "10u")
    assert "--trials 2000" in text and "--check-units 20" in text


def test_headroom_table_has_every_corner(short):
    text = sizing_report.report(short["result"], "10u")
    section = text.split("## Headroom", 1)[1].split("\n## ", 1)[0]
    rows = [line.split("|")[1].strip() for line in section.splitlines() if line.startswith("| `")]
    assert rows == [f"`{name}`" for name in spice.CORNERS]


def test_written_report_is_the_report(short):
    written = (short["folder"] / "sizing.md").read_text()
    assert written == sizing_report.report(short["result"], "10u")


# request limits

@pytest.mark.parametrize("bits, iunit, inl_yield, vout_max, pattern, message", [
    (1, IUNIT, 0.99, 1.0, "hex", None),
    (0, IUNIT, 0.99, 1.0, "hex", "--bits"),
    (10, IUNIT, 0.99, 1.0, "hex", None),
    (11, IUNIT, 0.99, 1.0, "hex", "--bits"),
    (True, IUNIT, 0.99, 1.0, "hex", "--bits"),
    (6, 1e-12, 0.99, 1.0, "hex", None),
    (6, 0.0, 0.99, 1.0, "hex", "--iunit"),
    (6, float("nan"), 0.99, 1.0, "hex", "--iunit"),
    (6, IUNIT, 1e-6, 1.0, "hex", None),
    (6, IUNIT, 0.0, 1.0, "hex", "--inl-yield"),
    (6, IUNIT, 0.999999, 1.0, "hex", None),
    (6, IUNIT, 1.0, 1.0, "hex", "--inl-yield"),
    (6, IUNIT, 0.99, 0.001, "hex", None),
    (6, IUNIT, 0.99, 0.0, "hex", "cannot be held"),
    (6, IUNIT, 0.99, 1.42, "hex", None),
    (6, IUNIT, 0.99, 1.43, "hex", "cannot be held"),
    (6, IUNIT, 0.99, 1.0, "simple", None),
    (6, IUNIT, 0.99, 1.0, "centroid", None),
    (6, IUNIT, 0.99, 1.0, "circ2", None),
    (6, IUNIT, 0.99, 1.0, "nopattern", "unknown pattern"),
], ids=["bits_1", "bits_0", "bits_10", "bits_11", "bits_bool", "iunit_1p", "iunit_0", "iunit_nan",
        "yield_tiny", "yield_0", "yield_near_1", "yield_1", "vout_1m", "vout_0", "vout_1.42", "vout_1.43",
        "simple", "centroid", "circ2", "nopattern"])
def test_check_request_limits(bits, iunit, inl_yield, vout_max, pattern, message):
    if message is None:
        sizing.check_request(bits, iunit, inl_yield, vout_max, pattern)
    else:
        with pytest.raises(SizingError, match=message):
            sizing.check_request(bits, iunit, inl_yield, vout_max, pattern)


@pytest.mark.parametrize("text, amperes", [("10u", 10e-6), ("10uA", 10e-6), ("2.5n", 2.5e-9), ("1e-5", 1e-5)])
def test_parse_current(text, amperes):
    assert sizing.parse_current(text) == pytest.approx(amperes, rel=1e-12)


class Reached(Exception):
    pass


@pytest.mark.parametrize("trials, check_units, message", [
    (100, 2, None),
    (99, 2, "--trials"),
    (100, 1, "--check-units"),
], ids=["at_limits", "trials_99", "check_units_1"])
def test_trials_and_check_units_limits(monkeypatch, tmp_path, trials, check_units, message):
    # the yield draws come right after both checks
    def stop(*rest, **options):
        raise Reached

    monkeypatch.setattr(sizing, "unit_draws", stop)
    expected = Reached if message is None else SizingError
    with pytest.raises(expected, match=message):
        sizing.size(6, IUNIT, 0.99, 1.0, "hex", ROOT / FIT, run_root=tmp_path / "run", cache_root=tmp_path / "gmid",
                    trials=trials, check_units=check_units, quiet=True)


# bad input on the command line, each one line on stderr

@pytest.fixture
def lvt_fit(tmp_path):
    model = json.loads((ROOT / FIT).read_text())
    model["device"] = "nfet_01v8_lvt"
    path = tmp_path / "nfet_01v8_lvt.json"
    path.write_text(json.dumps(model))
    return path


@pytest.mark.parametrize("arguments, message", [
    (["--bits", "0"], "--bits"),
    (["--iunit", "-10u"], "--iunit must be a positive current"),
    (["--iunit=-10u"], "--iunit must be a positive current"),
    (["--iunit", "ten"], "is not a current"),
    (["--inl-yield", "0"], "--inl-yield"),
    (["--inl-yield", "1"], "--inl-yield"),
    (["--inl-yield", "1.2"], "--inl-yield"),
    (["--vout-max", "1.5"], "cannot be held"),
    (["--vout-max", "0"], "cannot be held"),
    (["--pattern", "nopattern"], "unknown pattern"),
    (["--fit", "tests/fixtures/nosuch.json"], "no mismatch fit"),
    (["--fit", "tests/cases/sizing_fit_garbled.json"], "sizing_fit_garbled.json: A_VT_mV_um is missing"),
    (["--fit", "lvt"], "is a fit of nfet_01v8_lvt"),
    (["--trials", "10"], "--trials"),
    (["--check-units", "1"], "--check-units"),
], ids=["bits_0", "iunit_negative", "iunit_negative_joined", "iunit_ten", "yield_0", "yield_1", "yield_1.2",
        "vout_1.5", "vout_0", "nopattern", "fit_missing", "fit_garbled", "fit_lvt", "trials_10", "check_units_1"])
def test_bad_input_exits_with_one_line(tmp_path, capsys, monkeypatch, lvt_fit, arguments, message):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("NGSPICE", str(FAILING_NGSPICE))

    # replace one option of the short form
    options = dict(zip(SHORT_OPTIONS[::2], SHORT_OPTIONS[1::2]))
    options.pop(arguments[0].split("=")[0])
    arguments = [str(lvt_fit) if item == "lvt" else item for item in arguments]
    argv = ["size"] + [item for pair in options.items() for item in pair] + arguments
    argv += ["--out", str(tmp_path / "out"), "--report", str(tmp_path / "sizing.md"),
             "--cache", str(tmp_path / "gmid"), "--run-root", str(tmp_path / "run")]
    try:
        code = main(argv)
    except SystemExit as stop:
        code = stop.code
    error = capsys.readouterr().err.strip()
    assert code != 0
    assert len(error.splitlines()) == 1, error
    assert message in error, error
    assert not (tmp_path / "out").exists() and not (tmp_path / "sizing.md").exists()


# inputs checked before the first simulation

@pytest.mark.parametrize("case, message", [
    ("fit_avt_text.json", 'A_VT_mV_um is the text "5.47", not a number'),
    ("fit_seed_text.json", 'seed is the text "seven", not an integer'),
])
def test_fit_is_checked_before_any_simulation(tmp_path, monkeypatch, case, message):
    monkeypatch.setenv("NGSPICE", str(FAILING_NGSPICE))
    with pytest.raises(MismatchError, match=message):
        sizing.size(6, IUNIT, 0.99, 1.0, "hex", CASES / case, run_root=tmp_path / "run",
                    cache_root=tmp_path / "gmid", quiet=True)
    assert not (tmp_path / "run").exists()


def test_missing_switch_cell_is_found_before_any_simulation(tmp_path, monkeypatch):
    monkeypatch.setenv("NGSPICE", str(FAILING_NGSPICE))
    with pytest.raises(SizingError, match="sw_cell.spice"):
        sizing.size(6, IUNIT, 0.99, 1.0, "hex", CASES / "fit_whole.json", cells=tmp_path / "nocells",
                    run_root=tmp_path / "run", cache_root=tmp_path / "gmid", quiet=True)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("case, message", [
    ("sizing_segment_list.json", "segment is a list of 2 values, not a JSON object"),
    ("sizing_width_text.json", 'segment.w_um is the text "0.75", not a number'),
    ("sizing_garbled.json", "not a sizing, its JSON breaks off unfinished"),
])
def test_sizing_field_of_the_wrong_kind_fails(case, message):
    with pytest.raises(SizingError) as caught:
        sizing.load(CASES / case)
    assert str(caught.value).startswith(f"{CASES / case}: {message}")


@pytest.mark.parametrize("case, message", [
    ("sizing_cell_text.json", 'segment.cell_nm[0] is the text "2500", not an integer'),
    ("sizing_cell_fraction.json", "segment.cell_nm[0] is 2500.7, not an integer"),
    ("sizing_no_cell.json", "segment.cell_nm is missing"),
    ("sizing_cell_not_number.json", 'segment.cell_nm[0] is the text "wide", not an integer'),
])
def test_segment_cell_checks(case, message):
    with pytest.raises(SizingError) as caught:
        sizing.segment_cell(CASES / case)
    assert str(caught.value) == f"{CASES / case}: {message}"


def test_default_fit_is_that_of_the_default_mismatch_command():
    assert sizing.DEFAULT_FIT == "build/mismatch/nfet_01v8_runs40_seed7.json"


# levels of the unit bench

def bench_result(levels):
    return {"vcas_V": 1.3, "chosen": {"corners": {name: {"outp_V": value} for name, value in levels}}}


@pytest.mark.parametrize("levels", [
    [("tt", 1.169), ("ss", 0.8587), ("ff_high_res", 0.8584)],
    [("ff_high_res", 0.8584), ("ss", 0.8587), ("tt", 1.169)],
], ids=["lowest_last", "lowest_first"])
def test_unit_bench_takes_the_lowest_outp(levels):
    text = sizing_report.unit_bench(bench_result(levels))
    assert ".param vcas_v=1.3\n" in text
    assert ".param outp_fs_v=0.858\n" in text


def test_unit_bench_rounds_to_the_mv():
    text = sizing_report.unit_bench(bench_result([("ss", 0.8595001), ("tt", 1.2)]))
    assert ".param outp_fs_v=0.860\n" in text


def test_short_form_keeps_the_chosen_segment_curve(short):
    """The gradient analysis reads the chosen segment's swept current, at every corner, from the sizing."""
    result = short["result"]
    curves = result["segment_curves"]
    assert set(curves) == set(spice.CORNERS)
    table = json.loads((short["folder"] / "gmid" / "tt.json").read_text())
    index = [(row["w_um"], row["l_um"]) for row in table["devices"]].index(CHOSEN)
    assert curves["tt"]["gate_V"] == table["gate_V"]
    assert curves["tt"]["id_A"] == table["devices"][index]["id_A"]
    assert curves["tt"]["drain_V"] == sizing.TABLE_DRAIN

    # the gm/ID of the curve at the segment current is the sizing's own
    model = gradient.curve_from_sizing(short["folder"] / "out" / "dac6.json", "tt").describe(3)
    print(f"curve at tt: gm/ID {model['gm_id']:.3f} 1/V, sizing {result['chosen']['corners']['tt']['gm_id']:.3f} 1/V")
    assert model["gm_id"] == pytest.approx(result["chosen"]["corners"]["tt"]["gm_id"], rel=0.01)
