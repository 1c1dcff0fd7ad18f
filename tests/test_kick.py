"""Bias kick from the held-output transient"""

from pathlib import Path

import numpy as np
import pytest

from guidearray import kick
from command_line import run

CASES = Path(__file__).resolve().parent / "cases"
CODES = np.arange(64)
LSB = 20e-6
IREF = 0.91 - 1e-5 * CODES
VCAS = 1.2 - 1e-4 * CODES
IDIFF = -630e-6 + LSB * CODES
KEYS = {"iref_kick_mv": "iref_mv", "vcas_kick_mv": "vcas_mv", "kick_lsb": "current_lsb"}


def write_dc(folder, iref=IREF, vcas=VCAS, idiff=IDIFF, codes=CODES, header="v-sweep iref vcas idiff"):
    lines = [header] + [f" {code:.12e} {a:.15e} {b:.15e} {c:.15e}" for code, a, b, c in zip(codes, iref, vcas, idiff)]
    path = folder / "kick_dc.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


def sample_row(code, iref_mv=0.0, vcas_mv=0.0, current_lsb=0.0):
    """A sample at a code that departs from the operating point by the given amounts."""
    return (f"{code} {IREF[code] + iref_mv * 1e-3:.15e} {VCAS[code] + vcas_mv * 1e-3:.15e} "
            f"{IDIFF[code] + current_lsb * LSB:.15e}")


def write_samples(folder, rows, header="* code iref vcas idiff"):
    path = folder / "kick_samples.dat"
    path.write_text("\n".join([header] + list(rows)) + "\n")
    return path


def figures_of(folder, rows, **dc):
    values = kick.figures(kick.read_dc(write_dc(folder, **dc)), kick.read_samples(write_samples(folder, rows)))
    print(kick.report(values))
    return values


def test_known_departure_by_hand(tmp_path):
    # 1.0 uA over an LSB of 20 uA at code 63, with 2 mV on IREF and -3 mV on VCAS
    rows = [f"63 {IREF[63] + 2e-3:.15e} {VCAS[63] - 3e-3:.15e} {IDIFF[63] + 1.0e-6:.15e}"]
    values = figures_of(tmp_path, rows)
    assert values["lsb_a"] == pytest.approx(20e-6, rel=1e-12)
    assert values["kick_lsb"] == pytest.approx(0.05, abs=1e-12)
    assert values["iref_kick_mv"] == pytest.approx(2.0, abs=1e-9)
    assert values["vcas_kick_mv"] == pytest.approx(3.0, abs=1e-9)
    assert values["departures"][0]["vcas_mv"] == pytest.approx(-3.0, abs=1e-9)
    assert values["worst"] == {name: (1, 63) for name in KEYS}


@pytest.mark.parametrize("figure", list(KEYS))
@pytest.mark.parametrize("size", [0.0499, 0.0501])
def test_just_under_and_just_over(tmp_path, figure, size):
    values = figures_of(tmp_path, [sample_row(0), sample_row(63, **{KEYS[figure]: size}), sample_row(31)])
    assert values[figure] == pytest.approx(size, abs=1e-9)
    assert values["worst"][figure] == (2, 63)


@pytest.mark.parametrize("figure", list(KEYS))
@pytest.mark.parametrize("place", ["first", "last"])
def test_largest_as_first_and_as_last(tmp_path, figure, place):
    sizes = [0.7, 0.2, 0.4] if place == "first" else [0.4, 0.2, 0.7]
    codes = [0, 31, 63]
    values = figures_of(tmp_path, [sample_row(code, **{KEYS[figure]: size}) for code, size in zip(codes, sizes)])
    where = (1, 0) if place == "first" else (3, 63)
    assert values[figure] == pytest.approx(0.7, abs=1e-9)
    assert values["worst"][figure] == where


@pytest.mark.parametrize("figure", list(KEYS))
@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3), (-0.3, 0.5), (0.5, -0.3)])
def test_departure_of_either_sign(tmp_path, figure, first, second):
    values = figures_of(tmp_path, [sample_row(32, **{KEYS[figure]: first}), sample_row(0, **{KEYS[figure]: second})])
    larger = max((first, second), key=abs)
    assert values[figure] == pytest.approx(0.5, abs=1e-9)
    assert values["worst"][figure][0] == (1 if first == larger else 2)
    signed = [departure[KEYS[figure]] for departure in values["departures"]]
    assert signed == pytest.approx([first, second], abs=1e-9)


def test_each_sample_is_compared_at_its_own_code(tmp_path):
    # the samples sit on the operating points of their codes but one, and come in no particular order
    rows = [sample_row(32), sample_row(5, iref_mv=0.25, vcas_mv=-0.75, current_lsb=0.02), sample_row(63),
            sample_row(0), sample_row(31)]
    values = figures_of(tmp_path, rows)
    assert values["iref_kick_mv"] == pytest.approx(0.25, abs=1e-9)
    assert values["vcas_kick_mv"] == pytest.approx(0.75, abs=1e-9)
    assert values["kick_lsb"] == pytest.approx(0.02, abs=1e-9)
    assert {name: where for name, where in values["worst"].items()} == {name: (2, 5) for name in KEYS}
    for departure in values["departures"]:
        if departure["code"] != 5:
            assert abs(departure["current_lsb"]) < 1e-9 and abs(departure["iref_mv"]) < 1e-9


def test_report_gives_every_sample_and_three_figures(tmp_path):
    values = figures_of(tmp_path, [sample_row(0, current_lsb=-0.03), sample_row(63, iref_mv=3.808, vcas_mv=23.656)])
    lines = kick.report(values).splitlines()
    assert len(lines) == 5
    assert all("=" not in line for line in lines[:2])
    assert lines[1].startswith("sample 2, code 63: IREF +3.808 mV (largest), VCAS +23.656 mV (largest)")
    figures = dict(line.split(" = ") for line in lines[2:])
    assert list(figures) == ["iref_kick_mv", "vcas_kick_mv", "kick_lsb"]
    assert float(figures["vcas_kick_mv"]) == pytest.approx(23.656, abs=1e-4)
    assert float(figures["kick_lsb"]) == pytest.approx(0.03, abs=1e-6)


def test_ngspice_number_forms_are_read(tmp_path):
    values = figures_of(tmp_path, [f"0 {IREF[0]:.6g} {VCAS[0]:.6g} -6.30200E-04"])
    assert values["kick_lsb"] == pytest.approx(0.01, abs=1e-6)


def test_missing_files_fail(tmp_path):
    write_samples(tmp_path, [sample_row(0)])
    with pytest.raises(kick.KickError, match="no DC operating points"):
        kick.read_dc(tmp_path / "kick_dc.dat")
    with pytest.raises(kick.KickError, match="no kick samples"):
        kick.read_samples(tmp_path / "absent.dat")


@pytest.mark.parametrize("change, message", [
    (lambda lines: [], "empty"),
    (lambda lines: ["v-sweep iref vcas"] + lines[1:], "expected a sweep and the columns"),
    (lambda lines: ["v-sweep iref idiff vcas"] + lines[1:], "expected a sweep and the columns"),
    (lambda lines: lines[:64], "holds 63 codes"),
    (lambda lines: lines + [lines[-1]], "holds 65 codes"),
    (lambda lines: [lines[0], lines[2], lines[1]] + lines[3:], "does not run through the codes"),
    (lambda lines: lines[:20] + ["19 0.9 1.1x 1e-4"] + lines[21:], ":21: cannot read '1.1x'"),
    (lambda lines: lines[:20] + ["19 0.9 1_1 1e-4"] + lines[21:], ":21: cannot read '1_1'"),
    (lambda lines: lines[:20] + ["19 0.9 nan 1e-4"] + lines[21:], ":21: holds nan"),
    (lambda lines: lines[:20] + ["19 0.9 1.1 1e999"] + lines[21:], ":21: holds 1e999"),
    (lambda lines: lines[:20] + ["19 0.9 1e-4"] + lines[21:], ":21: expected 4 numbers, found 3"),
])
def test_garbled_dc_fails(tmp_path, change, message):
    path = write_dc(tmp_path)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(kick.KickError, match=message) as error:
        kick.read_dc(path)
    print(error.value)
    assert len(str(error.value).splitlines()) == 1


@pytest.mark.parametrize("rows, header, message", [
    ([], "* code iref vcas idiff", "no samples"),
    ([sample_row(0)], "* code vcas iref idiff", "expected the header"),
    ([sample_row(0), "64 0.9 1.2 1e-6"], "* code iref vcas idiff", ":3: the code 64 is outside"),
    (["-1 0.9 1.2 1e-6"], "* code iref vcas idiff", ":2: the code -1 is outside"),
    (["31.5 0.9 1.2 1e-6"], "* code iref vcas idiff", ":2: the code '31.5' is not a whole number"),
    (["3_1 0.9 1.2 1e-6"], "* code iref vcas idiff", ":2: the code '3_1' is not a whole number"),
    (["31 0.9 1.2"], "* code iref vcas idiff", ":2: expected 4 numbers, found 3"),
    (["31 0.9 1.2 1e-6 0"], "* code iref vcas idiff", ":2: expected 4 numbers, found 5"),
    (["31 0.9 1,2 1e-6"], "* code iref vcas idiff", ":2: cannot read '1,2'"),
    (["31 0.9 1.2 NaN"], "* code iref vcas idiff", ":2: holds NaN"),
    (["31 -inf 1.2 1e-6"], "* code iref vcas idiff", ":2: holds -inf"),
])
def test_garbled_samples_fail(tmp_path, rows, header, message):
    path = write_samples(tmp_path, rows, header)
    with pytest.raises(kick.KickError, match=message) as error:
        kick.read_samples(path)
    print(error.value)
    assert len(str(error.value).splitlines()) == 1


def test_empty_samples_file_fails(tmp_path):
    path = tmp_path / "kick_samples.dat"
    path.write_text("\n")
    with pytest.raises(kick.KickError, match="empty"):
        kick.read_samples(path)


def test_no_samples_fails():
    dc = {"iref": IREF, "vcas": VCAS, "idiff": IDIFF}
    with pytest.raises(kick.KickError, match="no samples"):
        kick.figures(dc, [])


@pytest.mark.parametrize("idiff", [np.full(64, 1e-6), -IDIFF, np.where(CODES == 63, np.inf, IDIFF)],
                         ids=["flat", "falling", "infinite"])
def test_lsb_not_positive_fails(idiff):
    dc = {"iref": IREF, "vcas": VCAS, "idiff": idiff}
    with pytest.raises(kick.KickError, match="does not rise") as error:
        kick.figures(dc, [{"code": 0, "iref": IREF[0], "vcas": VCAS[0], "idiff": idiff[0]}])
    print(error.value)


def test_falling_current_in_a_file_fails(tmp_path):
    with pytest.raises(kick.KickError, match="does not rise"):
        figures_of(tmp_path, [sample_row(0)], idiff=-IDIFF)


def test_command_reads_the_fixed_files(capsys):
    code = run(["kick", "--dc", str(CASES / "kick_dc.dat"), "--samples", str(CASES / "kick_samples.dat")])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    lines = output.splitlines()
    assert len(lines) == 8 and all("=" not in line for line in lines[:5])
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines[5:])}
    assert list(figures) == ["iref_kick_mv", "vcas_kick_mv", "kick_lsb"]
    assert figures["iref_kick_mv"] == pytest.approx(4.1, abs=1e-6)
    assert figures["vcas_kick_mv"] == pytest.approx(23.66, abs=1e-6)
    assert figures["kick_lsb"] == pytest.approx(1.0356, abs=1e-6)
    assert "sample 3, code 0: IREF -4.100 mV (largest)" in output


def test_command_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    write_dc(tmp_path)
    write_samples(tmp_path, [sample_row(63, current_lsb=-0.04)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run(["kick"]) == 0
    output = capsys.readouterr().out
    print(output)
    assert "kick_lsb = 0.04" in output


def test_command_without_inputs_fails_in_one_line(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert run(["kick"]) != 0
    error = capsys.readouterr().err
    print(error)
    assert "SIGNOFF_DIR" in error and len(error.strip().splitlines()) == 1


def test_command_with_a_garbled_file_fails(tmp_path, capsys):
    dc = write_dc(tmp_path)
    samples = write_samples(tmp_path, ["31 0.9 1.2x 1e-6"])
    assert run(["kick", "--dc", str(dc), "--samples", str(samples)]) != 0
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""
    assert "cannot read '1.2x'" in captured.err and len(captured.err.strip().splitlines()) == 1
