"""Static linearity of the transfer curve"""

import numpy as np
import pytest

from guidearray import linearity
from guidearray.sizing import linearity as array_linearity
from command_line import run

LSB = 0.02
START = 0.6


def curve_of(steps):
    """A differential output that falls by each step in LSB from START."""
    return START - LSB * np.concatenate([[0.0], np.cumsum(steps)])


def write_curve(folder, output, iloadp=None, header="v-sweep vdiff iloadp iloadn", codes=None, name="static.dat"):
    codes = np.arange(len(output)) if codes is None else codes
    iloadp = np.arange(len(output)) * 10e-6 if iloadp is None else iloadp
    lines = [header] + [f"{code:.6e} {value:.12e} {current:.12e} {630e-6 - current:.12e}"
                        for code, value, current in zip(codes, output, iloadp)]
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def write_log(folder, inl=0.5, dnl=0.5, extra=""):
    path = folder / "run.log"
    path.write_text(f"Circuit: static\ninl_limit_lsb = {inl}\ndnl_limit_lsb = {dnl}\n{extra}")
    return path


def test_ideal_curve_has_no_error():
    inl, dnl, lsb = linearity.endpoint(curve_of(np.ones(63)))
    assert lsb == pytest.approx(-LSB)
    assert np.max(np.abs(inl)) < 1e-12 and np.max(np.abs(dnl)) < 1e-12


def test_known_step_error_by_hand():
    # step 10 is 0.3 LSB long and step 40 0.3 LSB short, so the mean step is one LSB
    steps = np.ones(63)
    steps[10] += 0.3
    steps[40] -= 0.3
    inl, dnl, _ = linearity.endpoint(curve_of(steps))
    print(np.round(inl, 4))
    assert dnl[10] == pytest.approx(0.3) and dnl[40] == pytest.approx(-0.3)
    assert inl[10] == pytest.approx(0.0) and inl[11] == pytest.approx(0.3) and inl[40] == pytest.approx(0.3)
    assert inl[41] == pytest.approx(0.0)


def test_endpoint_fit_takes_out_gain():
    # every step 2 % long is a gain error, which the endpoint fit removes
    inl, dnl, _ = linearity.endpoint(curve_of(np.full(63, 1.02)))
    assert np.max(np.abs(inl)) < 1e-12 and np.max(np.abs(dnl)) < 1e-12


def test_agrees_with_the_array_linearity():
    rng = np.random.default_rng(3)
    steps = 1 + 0.05 * rng.standard_normal(63)
    inl, dnl, _ = linearity.endpoint(curve_of(steps))
    inl_array, dnl_array = array_linearity(steps)
    assert np.allclose(inl, inl_array[0], atol=1e-9)
    assert np.allclose(dnl, dnl_array[0], atol=1e-9)


def bowed(peak):
    """A curve whose INL is a parabola with the given peak at mid-code."""
    codes = np.arange(64)
    bow = 4 * peak * codes * (63 - codes) / 63 ** 2
    return START - LSB * (codes + bow)


@pytest.mark.parametrize("peak, ok", [(0.499, 1), (0.501, 0)])
def test_inl_just_inside_and_just_outside(peak, ok):
    figures = linearity.figures({"vdiff": bowed(peak), "iloadp": np.arange(64) * 1e-5}, 0.5, 0.5)
    print(figures)
    assert figures["inl_ok"] == ok
    assert figures["inl_lsb"] == pytest.approx(peak, abs=2e-3)


@pytest.mark.parametrize("error, ok", [(0.499, 1), (0.501, 0)])
def test_dnl_just_inside_and_just_outside(error, ok):
    steps = np.ones(63)
    steps[20] += error
    steps[21] -= error
    figures = linearity.figures({"vdiff": curve_of(steps), "iloadp": np.arange(64) * 1e-5}, 0.5, 0.5)
    print(figures)
    assert figures["dnl_ok"] == ok
    assert figures["dnl_lsb"] == pytest.approx(error)


@pytest.mark.parametrize("place", ["first", "last"])
def test_worst_code_first_and_last(place):
    # one step 0.4 LSB long and every other step a little short, so the worst is at one end
    index = 0 if place == "first" else 62
    steps = np.full(63, 1 - 0.4 / 62)
    steps[index] = 1.4
    figures = linearity.figures({"vdiff": curve_of(steps), "iloadp": np.arange(64) * 1e-5}, 0.5, 0.5)
    print(figures)
    assert figures["dnl_step"] == index
    assert figures["dnl_lsb"] == pytest.approx(0.4)
    assert figures["inl_code"] == (1 if place == "first" else 62)
    assert figures["inl_lsb"] == pytest.approx(0.4)


@pytest.mark.parametrize("order", ["inl before dnl", "dnl before inl"])
def test_unequal_bounds_in_both_orders(order):
    # 0.3 LSB of INL and of DNL: the bound of 0.25 fails only its own figure
    steps = np.ones(63)
    steps[30] += 0.3
    steps[31] -= 0.3
    inl_limit, dnl_limit = (0.25, 0.5) if order == "inl before dnl" else (0.5, 0.25)
    figures = linearity.figures({"vdiff": curve_of(steps), "iloadp": np.arange(64) * 1e-5}, inl_limit, dnl_limit)
    assert (figures["inl_ok"], figures["dnl_ok"]) == ((0, 1) if order == "inl before dnl" else (1, 0))


def test_full_scale_by_hand():
    iloadp = 2e-10 + np.arange(64) * 9.6e-6
    figures = linearity.figures({"vdiff": curve_of(np.ones(63)), "iloadp": iloadp}, 0.5, 0.5)
    assert figures["ifs_ua"] == pytest.approx(63 * 9.6)
    assert figures["lsb_mv"] == pytest.approx(LSB * 1e3)


def test_rising_output_is_refused():
    # OUTP and OUTN exchanged: the differential output rises
    with pytest.raises(linearity.LinearityError, match="rises or stays flat"):
        linearity.endpoint(-curve_of(np.ones(63)))


def test_falling_load_current_is_refused():
    with pytest.raises(linearity.LinearityError, match="current of LOADP falls"):
        linearity.figures({"vdiff": curve_of(np.ones(63)), "iloadp": -np.arange(64) * 1e-5}, 0.5, 0.5)


def test_curve_file_round_trip(tmp_path):
    steps = np.ones(63)
    steps[5] += 0.2
    steps[6] -= 0.2
    curve = linearity.read_curve(write_curve(tmp_path, curve_of(steps)))
    figures = linearity.figures(curve, *linearity.read_limits(write_log(tmp_path)))
    assert figures["dnl_lsb"] == pytest.approx(0.2, abs=1e-9)
    assert figures["ifs_ua"] == pytest.approx(630)


def test_missing_curve_and_log_fail(tmp_path):
    with pytest.raises(linearity.LinearityError, match="no transfer curve"):
        linearity.read_curve(tmp_path / "static.dat")
    with pytest.raises(linearity.LinearityError, match="no static bench log"):
        linearity.read_limits(tmp_path / "run.log")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:40], "holds 39 codes"),
    (lambda lines: [lines[0]] + lines[1:20] + ["1.9e+01 0.3 nan 1e-4"] + lines[21:], "not finite"),
    (lambda lines: [lines[0]] + lines[1:20] + ["1.9e+01 0.3 1e-4"] + lines[21:], "expected 4 numbers"),
    (lambda lines: [lines[0]] + lines[1:20] + ["1.9e+01 0.3x 1e-4 1e-4"] + lines[21:], "cannot read"),
    (lambda lines: ["v-sweep vdiff iloadn iloadp"] + lines[1:], "expected the columns"),
    (lambda lines: [], "empty"),
])
def test_garbled_curve_fails(tmp_path, change, message):
    path = write_curve(tmp_path, curve_of(np.ones(63)))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(linearity.LinearityError, match=message):
        linearity.read_curve(path)


def test_sweep_that_skips_a_code_fails(tmp_path):
    codes = np.arange(64) * 1.0
    codes[30] = 30.5
    path = write_curve(tmp_path, curve_of(np.ones(63)), codes=codes)
    with pytest.raises(linearity.LinearityError, match="does not run through the codes"):
        linearity.read_curve(path)


@pytest.mark.parametrize("extra, message", [
    ("", None),
    ("inl_limit_lsb = 0.4\n", "printed twice"),
])
def test_limits_from_the_log(tmp_path, extra, message):
    path = write_log(tmp_path, extra=extra)
    if message is None:
        assert linearity.read_limits(path) == (0.5, 0.5)
    else:
        with pytest.raises(linearity.LinearityError, match=message):
            linearity.read_limits(path)


@pytest.mark.parametrize("text, message", [("nan", "not a positive"), ("-0.5", "not a positive"),
                                           ("0.5.1", "cannot read"), (None, "printed no dnl_limit_lsb")])
def test_garbled_or_missing_limit_fails(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text("inl_limit_lsb = 0.5\n" + (f"dnl_limit_lsb = {text}\n" if text else ""))
    with pytest.raises(linearity.LinearityError, match=message):
        linearity.read_limits(path)


def test_command_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write_curve(tmp_path, bowed(0.2))
    write_log(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run(["linearity"]) == 0
    output = capsys.readouterr().out
    print(output)
    figures = dict(line.split(" = ") for line in output.splitlines())
    assert float(figures["inl_lsb"]) == pytest.approx(0.2, abs=2e-3)
    assert figures["inl_ok"] == "1" and figures["dnl_ok"] == "1"


def test_command_without_inputs_fails_in_one_line(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run(["linearity"]) != 0
    error = capsys.readouterr().err
    assert "SIGNOFF_DIR" in error and len(error.strip().splitlines()) == 1


def test_command_with_a_garbled_curve_fails(tmp_path, capsys):
    path = write_curve(tmp_path, curve_of(np.ones(63)))
    path.write_text(path.read_text().replace("v-sweep vdiff", "v-sweep vdif"))
    assert run(["linearity", str(path), "--log", str(write_log(tmp_path))]) != 0
    assert "expected the columns" in capsys.readouterr().err
