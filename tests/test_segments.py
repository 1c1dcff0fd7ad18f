"""Segments of an extracted array"""

from pathlib import Path

import pytest

from guidearray.segments import SegmentError, find
from small_array import extracted, small_placement

CASES = Path(__file__).resolve().parent / "cases"
TWO_UNITS = CASES / "segments_two_units.spice"


def test_segments_are_found_in_either_diffusion_order():
    found = find(TWO_UNITS, 2, 3)
    assert found[0] == ["X0", "X1", "X2"]
    assert found[1] == ["X3", "X4", "X5"]
    assert found["reference"] == ["X6", "X7", "X8"]


def test_cascode_on_a_unit_net_is_not_a_segment():
    found = find(TWO_UNITS, 2, 3)
    assert all("X10" not in names for names in found.values())


def test_other_subcircuits_and_devices_are_passed_over(tmp_path):
    path = rewritten(tmp_path, "C1 U0 VSS 1f", "C1 U0 VSS 1f\nXR1 U0 OUTP VSS sky130_fd_pr__res_high_po w=0.35 l=2\nXD1 VSS cs_dummy")
    assert find(path, 2, 3)[0] == ["X0", "X1", "X2"]


def rewritten(tmp_path, old, new, source=TWO_UNITS):
    path = tmp_path / "case.spice"
    text = source.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("X2 U0 IREF VSS", "X2 U0 VSS VSS", "unit 0 has 2"),
    ("X9 VSS VSS VSS", "X9 U1 IREF VSS", "unit 1 has 4"),
    ("X7 VSS IREF IREF", "X7 VSS VSS IREF", "the reference has 2"),
    ("X3 U1 IREF VSS", "X3 U7 IREF VSS", "neither a unit net U0 to U1 nor IREF"),
    ("X3 U1 IREF VSS", "X3 U12 IREF VSS", "neither a unit net U0 to U1 nor IREF"),
])
def test_a_unit_with_one_segment_too_few_or_too_many_fails(tmp_path, old, new, message):
    with pytest.raises(SegmentError, match=message):
        find(rewritten(tmp_path, old, new), 2, 3)


def test_missing_and_garbled_netlists_fail(tmp_path):
    with pytest.raises(SegmentError, match="no such extracted netlist"):
        find(tmp_path / "nosuch.spice", 2, 3)
    with pytest.raises(SegmentError, match="cannot read four terminals"):
        find(rewritten(tmp_path, "X3 U1 IREF VSS VSS sky130_fd_pr__nfet_01v8", "X3 U1 IREF sky130_fd_pr__nfet_01v8"),
             2, 3)
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(SegmentError, match="not a text netlist"):
        find(binary, 2, 3)


def test_segments_of_a_small_array_extracted_by_magic(tmp_path):
    _, netlist = extracted(tmp_path, small_placement(tmp_path), flat=True)
    found = find(netlist, 7, 3)
    assert all(len(names) == 3 for names in found.values()) and len(found) == 8


CORE_FORM = CASES / "gradient_two_units.spice"


def test_unit_nets_in_lower_case_are_found():
    found = find(CORE_FORM, 2, 3, others=True)
    assert found[0] == ["X0", "X1", "X2"] and found[1] == ["X3", "X4", "X5"]


def test_other_devices_on_the_bias_net_are_passed_over_in_the_core():
    found = find(CORE_FORM, 2, 3, others=True)
    assert found["other"] == ["X10", "X11"]
    assert found["reference"] == ["X6", "X7", "X8"]


@pytest.mark.parametrize("device, message", [
    ("X10", "diffusions on VSS and VSS"),
    ("X11", "a diffusion on XBIAS_PB"),
])
def test_other_devices_on_the_bias_net_fail_in_the_array(tmp_path, device, message):
    text = CORE_FORM.read_text()
    keep = "X10 VSS IREF VSS VSS" if device == "X10" else "X11 xbias_pb IREF VSS VSS"
    lines = [line for line in text.splitlines() if not (line.startswith("X10 ") or line.startswith("X11 "))
             or line.startswith(keep)]
    path = tmp_path / "case.spice"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SegmentError, match=message):
        find(path, 2, 3)
