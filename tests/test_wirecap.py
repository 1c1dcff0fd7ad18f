"""Wiring capacitance of the unit nets"""

import os
import re
from pathlib import Path

import pytest

from guidearray import wirecap
from guidearray.cli import main
from small_array import extracted, small_placement

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SHORT_SIZING = ROOT / "tests" / "fixtures" / "sizing_short.json"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
TECH = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# Magic and the hand estimate agree within 10 % on the small array (extracted over hand from 0.90
# to 1.03 per net). The band of 0.75 to 1.33 keeps a margin for the simplifications of the estimate,
# and a factor of 2 in either figure moves the ratio to 1.8 or more, or to 0.52 or less. A factor of 2
# in the area term alone, about a tenth of the estimate, stays inside it.
RATIO_BAND = (0.75, 4 / 3)


def run(capsys, argv):
    status = main(argv)
    out, err = capsys.readouterr()
    return status, out, err


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def fails_in_one_line(capsys, argv, wording):
    status, out, err = run(capsys, argv)
    print(f"{' '.join(map(str, argv[1:]))}: exit {status}, {err.strip()}")
    assert status == 1
    assert len(err.strip().splitlines()) == 1
    assert err.startswith("guidearray wirecap: ")
    assert wording in err
    assert "unit_cap" not in out


# values

@pytest.mark.parametrize("text, farads", [
    ("1f", 1e-15), ("2.5p", 2.5e-12), ("3000a", 3e-15), ("4.49273e-16", 4.49273e-16), ("0.5fF", 0.5e-15),
    ("1.5F", 1.5e-15), ("2n", 2e-9), ("1meg", 1e6), ("-0.25f", -0.25e-15), (".5u", 0.5e-6), ("7", 7.0)])
def test_spice_values_are_read_with_their_scale(text, farads):
    print(f"{text} reads as {wirecap.value_of(text)} F")
    assert wirecap.value_of(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["1.5x", "abc", "1e", "", "nan", "1..2", "1f2", "f"])
def test_garbled_values_are_refused(text):
    print(f"'{text}' does not parse")
    assert wirecap.value_of(text) is None


# sums

def test_ground_and_coupling_add_to_the_known_totals(capsys):
    caps = wirecap.unit_caps(CASES / "wirecap_sum.spice")
    print({name: value * 1e15 for name, value in caps.items()})
    assert list(caps) == ["U0", "U1"]
    assert caps["U0"] == pytest.approx(4e-15, rel=1e-9)
    assert caps["U1"] == pytest.approx(6.5e-15, rel=1e-9)

    status, out, _ = run(capsys, ["wirecap", str(CASES / "wirecap_sum.spice")])
    assert status == 0
    assert figures(out) == pytest.approx({"unit_cap_max_ff": 6.5, "unit_cap_min_ff": 4.0})
    assert "# unit_cap_max_ff is on U1, unit_cap_min_ff on U0" in out


@pytest.mark.parametrize("case, largest, smallest", [
    ("wirecap_largest_first.spice", "U0", "U2"), ("wirecap_largest_last.spice", "U2", "U0")])
def test_largest_and_smallest_in_either_order(capsys, case, largest, smallest):
    status, out, _ = run(capsys, ["wirecap", str(CASES / case)])
    print(f"{case}: {figures(out)}")
    assert status == 0
    assert figures(out) == pytest.approx({"unit_cap_max_ff": 9.0, "unit_cap_min_ff": 2.0})
    assert f"# unit_cap_max_ff is on {largest}, unit_cap_min_ff on {smallest}" in out


def test_u1_never_takes_u12():
    caps = wirecap.unit_caps(CASES / "wirecap_u1_u12.spice")
    print(f"U1 {caps['U1'] * 1e15:.3f} fF, U12 {caps['U12'] * 1e15:.3f} fF, nets {list(caps)}")
    assert list(caps) == [f"U{index}" for index in range(13)]
    assert caps["U1"] == pytest.approx(2.25e-15, rel=1e-9)
    assert caps["U12"] == pytest.approx(11.25e-15, rel=1e-9)


def test_a_capacitor_within_one_net_is_not_counted():
    caps = wirecap.unit_caps(CASES / "wirecap_same_net.spice")
    print({name: value * 1e15 for name, value in caps.items()})
    assert caps["U0"] == pytest.approx(1e-15, rel=1e-9)
    assert caps["U1"] == pytest.approx(3e-15, rel=1e-9)


def test_another_prefix_takes_other_nets(capsys):
    status, _, err = run(capsys, ["wirecap", str(CASES / "wirecap_sum.spice"), "--nets", "IREF"])
    print(f"--nets IREF: exit {status}, {err.strip()}")
    assert status == 1 and "no net IREF<n>" in err


# bad inputs

@pytest.mark.parametrize("case, wording", [
    ("wirecap_missing.spice", "no such netlist"),
    ("wirecap_garbled.spice", "wirecap_garbled.spice:3: capacitor value '1.5x' does not parse"),
    ("wirecap_no_capacitor.spice", "no capacitor in the netlist"),
    ("wirecap_no_net.spice", "no net U<n> or U<n>__<piece>"),
    ("wirecap_empty_net.spice", "no capacitance on U1"),
    ("wirecap_extra_field.spice", "capacitor line of 5 fields")])
def test_bad_netlists_fail_in_one_line(capsys, case, wording):
    fails_in_one_line(capsys, ["wirecap", str(CASES / case)], wording)


def test_a_net_missing_from_the_middle_fails(tmp_path, capsys):
    netlist = tmp_path / "gap.spice"
    netlist.write_text("* U1 is missing\nC1 U0 0 1f\nC2 U2 0 1f\n")
    fails_in_one_line(capsys, ["wirecap", str(netlist)], "no capacitance on U1")


# hand estimate

def test_the_nearest_neighbour_hides_the_ones_behind_it():
    # a neighbour at 1 um covering the middle, one at 2 um covering everything
    pieces = wirecap.facing((0.0, 10.0), [(2.0, 0.0, 10.0), (1.0, 4.0, 6.0)], 8.0)
    print(pieces)
    assert sorted(pieces) == [(2.0, 1.0), (4.0, 2.0), (4.0, 2.0)]
    assert wirecap.facing((0.0, 10.0), [(9.0, 0.0, 10.0)], 8.0) == []


def test_the_kits_values_are_the_ones_used():
    # read the nominal block of the extract section
    text = TECH.read_text()
    start = text.index("# Nominal capacitances")
    block = text[start:text.index("variants", start)]
    print(f"{TECH}: {len(block)} characters of nominal capacitances")
    for metal, values in wirecap.METALS.items():
        number = metal[-1]
        area = re.search(rf"^\s*defaultareacap\s+allm{number}\s+metal{number}\s+(\S+)", block, re.MULTILINE)
        perimeter = re.search(rf"^\s*defaultperimeter\s+allm{number}\s+metal{number}\s+(\S+)", block, re.MULTILINE)
        sidewall = re.search(rf"^\s*defaultsidewall\s+allm{number}\s+metal{number}\s+(\S+)\s+(\S+)", block,
                             re.MULTILINE)
        kit = {"area": float(area.group(1)), "perimeter": float(perimeter.group(1)),
               "sidewall": float(sidewall.group(1)), "offset": float(sidewall.group(2))}
        print(f"{metal}: {kit}")
        assert kit == values
    halo = re.search(r"^\s*sidehalo\s+(\S+)", text, re.MULTILINE)
    assert float(halo.group(1)) == wirecap.SIDE_HALO


def test_the_ratio_extremes_in_either_order():
    caps = {"U0": 10e-15, "U1": 10e-15}
    for hand, high, low in (({"U0": 5e-15, "U1": 20e-15}, "U0", "U1"), ({"U0": 20e-15, "U1": 5e-15}, "U1", "U0")):
        text = wirecap.report(caps, hand)
        print(figures(text))
        assert figures(text)["unit_cap_ratio_high"] == pytest.approx(2.0)
        assert figures(text)["unit_cap_ratio_low"] == pytest.approx(0.5)
        assert f"extracted over hand is highest on {high}, lowest on {low}" in text


def test_a_netlist_of_other_nets_than_the_placement_fails(tmp_path, capsys):
    placement = small_placement(tmp_path)
    fails_in_one_line(capsys, ["wirecap", str(CASES / "wirecap_sum.spice"), "--placement", str(placement),
                               "--sizing", str(SHORT_SIZING)], "hold different unit nets")


def test_extracted_and_hand_figures_agree_on_a_small_array(tmp_path, capsys):
    placement = small_placement(tmp_path)
    _, netlist = extracted(tmp_path, placement)

    # compare the two figures of the command
    status, out, err = run(capsys, ["wirecap", str(netlist), "--placement", str(placement),
                                    "--sizing", str(SHORT_SIZING)])
    print(out)
    assert status == 0, err
    found = figures(out)
    for figure, hand in (("unit_cap_max_ff", "unit_cap_max_hand_ff"), ("unit_cap_min_ff", "unit_cap_min_hand_ff")):
        ratio = found[figure] / found[hand]
        print(f"{figure} {found[figure]:.3f} fF, hand {found[hand]:.3f} fF, ratio {ratio:.3f}")
        assert RATIO_BAND[0] <= ratio <= RATIO_BAND[1]
