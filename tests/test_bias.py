"""Cascode bias"""

import re
import tomllib
from collections import defaultdict
from pathlib import Path

import klayout.db as kdb
import pytest

import bias_bench
from guidearray import spice
from guidearray.layout.bias import PORTS, SIZES, draw_bias
from guidearray.layout.build import build, segment_size
from guidearray.layout.dac6_core import GAP
from guidearray.layout.loads import draw_load_pair
from guidearray.layout.draw import layer
from guidearray.layout.rules import LAYERS

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "dac6_bias.spice"

# The block stands beside the load pair under the hex array, whose width sets the core's (86.04 um in
# Core dac6_core), and the core's band grows with its height, which core_area bounds.
ARRAY_WIDTH = 86040

ALLOWED = {name for name in LAYERS if not name.startswith(("via3", "met4"))}
DEVICE_LINE = re.compile(r"^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__([np]fet_01v8)\s+w=(\S+)\s+l=(\S+)\s*$")


# The fixtures yield so that their layout outlives the cells drawn in it.
@pytest.fixture(scope="module")
def block():
    layout = kdb.Layout()
    layout.dbu = 0.001
    yield draw_bias(layout)


@pytest.fixture(scope="module")
def top():
    layout = build("dac6_bias", 0.75, 1.5)
    yield layout.top_cell()


def merged(cell, name):
    return kdb.Region(cell.begin_shapes_rec(layer(cell, name))).merged()


def gate_widths(cell):
    """Sum the drawn gate widths in um by (device, L in um)."""
    pdiff = merged(cell, "diff") & merged(cell, "psdm")
    sums = defaultdict(float)
    for gate in (merged(cell, "poly") & merged(cell, "diff")).each():
        box = gate.bbox()
        kind = "pfet_01v8" if not (kdb.Region(box) & pdiff).is_empty() else "nfet_01v8"
        sums[(kind, box.width() / 1000)] += box.height() / 1000
    return {key: round(value, 3) for key, value in sums.items()}


def netlist_widths(path=NETLIST):
    sums = defaultdict(float)
    for line in Path(path).read_text().splitlines():
        match = DEVICE_LINE.match(line)
        if match:
            kind, w, l = match.groups()
            sums[(kind, float(l))] += float(w)
    return {key: round(value, 3) for key, value in sums.items()}


# size and pins

def test_block_fits_beside_the_loads(block):
    layout = kdb.Layout()
    layout.dbu = 0.001
    loads = draw_load_pair(layout)
    print(f"dac6_bias: {block.width / 1000} um by {block.height / 1000} um beside loads {loads.width / 1000} um wide")
    assert loads.width + GAP + block.width <= ARRAY_WIDTH
    assert block.cell.bbox() == kdb.Box(0, 0, block.width, block.height)


def test_pins_lie_inside_the_block_and_iref_vcas_on_top(block):
    outline = kdb.Box(0, 0, block.width, block.height)
    for port, (metal, box) in block.pins.items():
        print(f"{port}: {metal} {box}")
        assert metal in ("met2", "met3") and outline.contains(box.p1) and outline.contains(box.p2)
        shapes = merged(block.cell, metal)
        assert (kdb.Region(box) - shapes).is_empty()
    for port in ("IREF", "VCAS"):
        assert block.pins[port][1].top == block.height


def test_ports_follow_netlist_and_signoff():
    with open(ROOT / "signoff" / "dac6.toml", "rb") as config:
        entry = next(cell for cell in tomllib.load(config)["cell"] if cell["name"] == "dac6_bias")
    line = next(line for line in NETLIST.read_text().splitlines() if line.lower().startswith(".subckt"))
    assert tuple(line.split()[2:]) == PORTS == tuple(entry["ports"].split())


def test_every_port_is_labelled_on_its_metal(block, top):
    labels = {}
    for metal in ("met1", "met2", "met3"):
        for shape in top.shapes(layer(top, metal + ".label")).each():
            labels[shape.text.string] = (metal, kdb.Point(shape.text.x, shape.text.y))
    assert set(labels) == set(PORTS)
    for port, (metal, box) in block.pins.items():
        assert labels[port][0] == metal and box.contains(labels[port][1])


def test_no_shape_above_met3(top):
    layout = top.layout()
    drawn = {(layout.get_info(index).layer, layout.get_info(index).datatype) for index in layout.layer_indexes()
             if not top.bbox_per_layer(index).empty()}
    allowed = {LAYERS[name] for name in ALLOWED}
    print(f"layers drawn: {sorted(drawn)}")
    assert drawn and drawn <= allowed


# devices

def test_drawn_gates_follow_netlist(block):
    drawn, written = gate_widths(block.cell), netlist_widths()
    print(f"drawn {drawn}, netlist {written}")
    assert drawn == written
    assert written[("pfet_01v8", 1.0)] == 12 and written[("nfet_01v8", 1.5)] == 2.25


def test_copy_is_the_segment():
    w, l, fingers = SIZES["copy"]
    assert (w, l) == segment_size(ROOT / "cells" / "cs_seg.spice") and fingers == 3


def test_netlist_has_no_multiplier():
    assert not re.search(r"\bm\s*=", NETLIST.read_text(), re.IGNORECASE)


# bench at tt

@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias") / "tt"
    return bias_bench.run(NETLIST, "tt", folder, with_decaps=True)


def test_vcas_at_tt_against_hand_estimate(tt_run):
    hand = bias_bench.vcas_hand()
    print(f"VCAS {tt_run['vcas']:.4f} V, hand estimate {hand:.4f} V, IREF {tt_run['iref']:.4f} V")
    assert bias_bench.problems(tt_run["vcas"], hand) == []


# decoupling in F at tt as sized with the kick bench, which holds the kick within 0.05 LSB at ff with these
DECOUPLING = {"IREF": (4.0e-12, 4.4e-12), "VCAS": (8.4e-12, 9.2e-12)}


@pytest.mark.parametrize("net", ["IREF", "VCAS"])
def test_decoupling_as_sized_and_gate_area_times_cox(tt_run, net):
    devices = bias_bench.decaps()[net]
    simulated, hand = tt_run[f"decap_{net.lower()}"], bias_bench.decap_hand(devices)
    area = sum(w * l for _, w, l in devices) * 1e12
    print(f"{net}: {len(devices)} fingers, {area:.1f} um2, {simulated * 1e12:.3f} pF, Cox times area {hand * 1e12:.3f} pF")
    low, high = DECOUPLING[net]
    assert low <= simulated <= high
    assert bias_bench.DECAP_RATIO[0] <= simulated / hand <= bias_bench.DECAP_RATIO[1]


@pytest.mark.parametrize("fault, old, new", [
    ("mirror diode on the VCAS side", ("XP1 PB PB VDD", "XP2 VCAS PB VDD"), ("XP1 PB VCAS VDD", "XP2 VCAS VCAS VDD")),
    ("diode twice as wide", ("XD VCAS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4",),
     ("XD VCAS VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4",)),
])
def test_faulty_bias_misses_hand_estimate(tmp_path, fault, old, new):
    text = NETLIST.read_text()
    for before, after in zip(old, new):
        assert before in text
        text = text.replace(before, after)
    netlist = tmp_path / "dac6_bias.spice"
    netlist.write_text(text)
    vcas = bias_bench.run(netlist, "tt", tmp_path / "tt")["vcas"]
    found = bias_bench.problems(vcas, bias_bench.vcas_hand())
    print(f"{fault}: {found}")
    assert any("hand estimate" in problem for problem in found)


# limits of the check

@pytest.mark.parametrize("vcas, hand, wrong", [
    (1.0995, 1.12, "outside"), (1.1005, 1.12, None), (1.2995, 1.28, None), (1.3005, 1.28, "outside"),
    (1.2, 1.1395, "hand estimate"), (1.2, 1.1405, None), (1.2, 1.2605, "hand estimate"), (1.2, 1.2595, None),
])
def test_check_limits(vcas, hand, wrong):
    found = bias_bench.problems(vcas, hand)
    print(f"VCAS {vcas} V, hand {hand} V: {found}")
    if wrong is None:
        assert found == []
    else:
        assert len(found) == 1 and wrong in found[0]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such netlist"):
        bias_bench.run(tmp_path / "none.spice", "tt", tmp_path / "tt")


def test_netlist_without_the_subcircuit_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(NETLIST.read_text().replace(".subckt dac6_bias IREF VCAS VDD VSS", ".subckt dac6_bias IREF VCAS"))
    with pytest.raises(spice.SpiceError, match="no .subckt dac6_bias"):
        bias_bench.run(netlist, "tt", tmp_path / "tt")


def test_bench_command_reports_one_line_on_bad_netlist(tmp_path, capsys):
    assert bias_bench.main([str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err.strip()
    assert "no such netlist" in error and len(error.splitlines()) == 1
