"""Gradient re-simulation of the extracted core"""

import json
from pathlib import Path

import pytest

from guidearray import gradient, gradient_bench, spice
from command_line import run
from test_segments import rewritten as rewritten_case

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = CASES / "gradient_two_units.spice"
PLACEMENT = CASES / "placement_hex_two_units.json"
QUADRATIC = CASES / "gradient_two_units_x2.json"


def rewritten(tmp_path, old, new):
    return rewritten_case(tmp_path, old, new, NETLIST)


def shifts_of(coefficients=QUADRATIC):
    # the two-unit placement is not a whole hex array, so it is read as it stands
    placement = json.loads(PLACEMENT.read_text())
    return gradient_bench.unit_shifts(placement, gradient.load_coefficients(coefficients))


def test_unit_shifts_by_hand():
    # x from the centroid in um: unit 0 at 0, -2.5, 2.5; unit 1 at 2.5, -3.75, 1.25; the reference at -1.25, 1.25, 0
    reference, units = shifts_of()
    print(reference, units)
    assert reference == pytest.approx(1e-3 * (1.5625 + 1.5625) / 3)
    assert units[0] == pytest.approx(1e-3 * (6.25 + 6.25) / 3)
    assert units[1] == pytest.approx(1e-3 * (6.25 + 14.0625 + 1.5625) / 3)


def test_gates_of_the_segments_are_moved_and_nothing_else():
    text, moved, passed = gradient_bench.shifted_netlist(NETLIST, 2, 3, shifts_of())
    print(text)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line and not line.startswith(".")}
    assert moved == 9 and passed == 2
    for name in ("X0", "X1", "X2"):
        assert lines[name][2] == "gradient_gate_u0"
    for name in ("X3", "X4", "X5"):
        assert lines[name][2] == "gradient_gate_u1"
    for name in ("X6", "X7", "X8"):
        assert lines[name][2] == "gradient_gate_ref"

    # the exchanged diffusions stay where they were
    assert lines["X1"][1] == "VSS" and lines["X1"][3] == "u0"

    # the cascode on the unit net, the dummy, the decoupling device and the copy segment are untouched
    assert lines["X12"][1:4] == ["OUT", "VCAS", "u1"]
    assert lines["X9"][2] == "VSS" and lines["X10"][2] == "IREF" and lines["X11"][2] == "IREF"


def test_sources_carry_each_unit_shift_inside_the_subcircuit():
    text, _, _ = gradient_bench.shifted_netlist(NETLIST, 2, 3, shifts_of())
    lines = text.splitlines()
    ends = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    sources = {line.split()[0]: line.split() for line in lines[:ends] if line.startswith("VGRAD")}
    assert set(sources) == {"VGRAD_REF", "VGRAD_U0", "VGRAD_U1"}

    # the gate sits the shift below the bias net
    assert sources["VGRAD_U1"][1:3] == ["IREF", "gradient_gate_u1"]
    assert float(sources["VGRAD_U1"][4]) == pytest.approx(1e-3 * 21.875 / 3, rel=1e-8)
    assert float(sources["VGRAD_U0"][4]) == pytest.approx(1e-3 * 12.5 / 3, rel=1e-8)


def test_a_unit_with_two_segments_fails(tmp_path):
    path = rewritten(tmp_path, "X5 u1 IREF VSS", "X5 u1 VSS VSS")
    with pytest.raises(Exception, match="unit 1 has 2"):
        gradient_bench.shifted_netlist(path, 2, 3, shifts_of())


def test_netlist_without_ends_fails(tmp_path):
    path = rewritten(tmp_path, ".ends", "* no end")
    with pytest.raises(gradient_bench.BenchError, match="no .ends"):
        gradient_bench.shifted_netlist(path, 2, 3, shifts_of())


def test_missing_inputs_fail(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(gradient_bench.BenchError, match="no such extracted netlist"):
        gradient_bench.run(tmp_path / "none.spice", PLACEMENT, QUADRATIC, tmp_path, header)
    with pytest.raises(gradient_bench.BenchError, match="no such simulation header"):
        gradient_bench.run(NETLIST, PLACEMENT, QUADRATIC, tmp_path, tmp_path / "none.spice")
    with pytest.raises(gradient_bench.BenchError, match="no such placement file"):
        gradient_bench.run(NETLIST, tmp_path / "none.json", QUADRATIC, tmp_path, header)


def test_command_without_run_folder_fails_in_one_line(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert run(["gradientsim", str(NETLIST)]) != 0
    error = capsys.readouterr().err
    assert "SIGNOFF_HEADER" in error and len(error.strip().splitlines()) == 1


def test_deck_keeps_the_title_first(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* title\nV1 a 0 1\n.end\n")
    text = gradient_bench.deck(bench, "h.spice", "n.spice")
    assert text.splitlines()[:3] == ["* title", '.include "h.spice"', '.include "n.spice"']


def test_shifted_unit_loses_current_by_its_gm(tmp_path):
    """One unit shifted by 5 mV in ngspice, against the change gm/ID gives by hand."""
    reference, units = 0.0, {0: 0.005, 1: 0.0}
    text, _, _ = gradient_bench.shifted_netlist(NETLIST, 2, 3, (reference, units))
    plain, _, _ = gradient_bench.shifted_netlist(NETLIST, 2, 3, (0.0, {0: 0.0, 1: 0.0}))
    results = {}
    for name, netlist in (("shifted", text), ("plain", plain)):
        deck = "\n".join([
            "* one unit shifted",
            *spice.model_lines("tt"),
            netlist,
            "IREF 0 IREF 30u",
            "VU0 U0 0 0.4",
            "VU1 U1 0 0.4",
            "VCAS VCAS 0 1.3",
            "VOUT OUT 0 1.2",
            "X1 0 IREF U0 U1 VCAS OUT two_units",
            ".control",
            "set filetype=ascii",
            "op",
            "let unit0 = -i(VU0)",
            "let unit1 = -i(VU1)",
            "let gm0 = @m.x1.x0.msky130_fd_pr__nfet_01v8[gm]",
            "let id0 = @m.x1.x0.msky130_fd_pr__nfet_01v8[id]",
            "write out.raw unit0 unit1 gm0 id0",
            f"echo {spice.DONE}",
            ".endc",
            ".end",
        ])
        results[name] = spice.run(tmp_path / name, deck, quiet=True)
    # ngspice writes a vector of current type as i(name)
    plain, shifted = results["plain"], results["shifted"]
    change = shifted["i(unit0)"][0] / plain["i(unit0)"][0] - 1
    expected = -plain["gm0"][0] / plain["id0"][0] * 0.005
    print(f"unit 0 changes {change * 100:.3f} %, gm/ID gives {expected * 100:.3f} %")
    assert change == pytest.approx(expected, rel=0.05)
    assert shifted["i(unit1)"][0] == pytest.approx(plain["i(unit1)"][0], rel=1e-6)
