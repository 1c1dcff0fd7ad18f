"""SKY130 layout rules"""

# Values are in nm on the 5 nm manufacturing grid, named after the kit's
# periphery rules. Where Magic's full rule set asks for more than the
# KLayout deck, the larger value is kept.

KIT = "sky130"
GRID = 5

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "poly.res": (66, 13),
    "rpm": (86, 20),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
}

RULES = {
    # diffusion and tap
    "gate.width_min": 420,       # difftap.2, narrowest nfet_01v8 and pfet_01v8
    "diff.space": 270,           # difftap.3
    "nwell.enclose_pdiff": 180,  # difftap.8
    "nwell.space_ndiff": 340,    # difftap.9
    "nwell.enclose_ntap": 180,   # difftap.10
    "nwell.width": 840,          # nwell.1
    "implant.enclose_diff": 125,  # nsd.5a, psd.5a
    "implant.space": 380,        # nsd.2, psd.2
    # poly
    "poly.width": 150,           # poly.1a
    "poly.diff_extension": 250,  # poly.7
    "poly.endcap": 130,          # poly.8
    # local interconnect contact
    "licon.size": 170,           # licon.1
    "licon.space": 170,          # licon.2
    "licon.diff_enclose_end": 60,  # licon.5c
    "licon.tap_enclose_end": 120,  # licon.7
    "licon.poly_enclose": 50,    # licon.8
    "licon.poly_enclose_end": 80,  # licon.8a
    "licon.space_gate": 55,      # licon.11
    "licon.poly_space_diff": 190,  # licon.14
    "licon.poly_space_pdiff": 235,  # licon.9 with psd.5a, from Magic's rules
    "npc.enclose_licon": 100,    # licon.15
    # li1 and mcon
    "li1.width": 170,            # li.1
    "li1.enclose_end": 80,       # li.5
    "li1.area": 56100,           # li.6, nm2
    "mcon.size": 170,            # ct.1
    "mcon.space": 190,           # ct.2
    "met1.width": 140,           # m1.1
    "met1.space": 140,           # m1.2
    # metals and vias
    "met1.enclose_mcon": 30,     # m1.4
    "met1.enclose_mcon_end": 60,  # m1.5
    "met1.area": 83000,          # m1.6, nm2
    "via.size": 150,             # via.1a
    "via.space": 170,            # via.2
    "met1.enclose_via": 55,      # via.4a
    "met1.enclose_via_end": 85,  # via.5a
    "met2.width": 140,           # m2.1
    "met2.space": 140,           # m2.2
    "met2.enclose_via": 55,      # m2.4
    "met2.enclose_via_end": 85,  # m2.5
    "met2.area": 67600,          # m2.6, nm2
    "via2.size": 200,            # via2.1a
    "via2.space": 200,           # via2.2
    "met2.enclose_via2": 40,     # via2.4
    "met2.enclose_via2_end": 85,  # via2.5
    "met3.width": 300,           # m3.1
    "met3.space": 300,           # m3.2
    "met3.space_wide": 400,      # m3.3cd, to met3 wider than 3 um
    "met3.enclose_via2": 65,     # m3.4
    "met3.area": 240000,         # m3.6, nm2
    "via3.size": 200,            # via3.1
    "via3.space": 200,           # via3.2
    "met3.enclose_via3": 60,     # via3.4
    "met3.enclose_via3_end": 90,  # via3.5
    "met4.width": 300,           # m4.1
    "met4.space": 300,           # m4.2
    "met4.enclose_via3": 65,     # m4.3
    "met4.area": 240000,         # m4.4a, nm2
    # precision poly resistor, res_high_po
    "poly.space": 210,           # poly.2
    "res.space_diff": 480,       # poly.9
    "rpm.width": 1270,           # rpm.1a
    "rpm.enclose_res": 200,      # rpm.3
    "psdm.enclose_res": 110,     # rpm.4
    "npc.enclose_res": 95,       # rpm.5
    "npc.space": 270,            # npc.2
    "res.licon_width": 190,      # licon.1b
    "res.licon_length": 2000,    # licon.1c
    "res.licon_space": 510,      # licon.2c, slots side by side
    "res.length_min": 500,       # lmin of the kit's Magic device generator, which has no DRC rule for it
    # average DC current at Tj = 90 C (DCCURRENTDENSITY AVERAGE of the technology LEF of the kit's
    # high-density standard cells), in uA per um of width or per cut
    "met1.current": 2800,
    "met2.current": 2800,
    "met3.current": 6800,
    "met4.current": 6800,
    "mcon.current": 360,
    "via.current": 290,
    "via2.current": 480,
    "via3.current": 480,
    "current.temp": 90,          # Tj of the figures above, C
    # preferred current of res_high_po, uA per um of width (device details, P+ poly precision resistors)
    "res.current": 100,
    # routing pitches of the technology LEF of the kit's high-density standard cells
    "met2.pitch": 460,
    "met3.pitch": 680,
    "met4.pitch": 920,
}

# The fixed widths of res_high_po in nm (rpm.1b to rpm.1f), each with the licon count of its heads
# (rpm.1g to rpm.1k)
RES_HIGH_PO_SLOTS = {350: 1, 690: 1, 1410: 2, 2850: 4, 5730: 8}


class LayoutError(ValueError):
    """A drawing request that the kit's rules cannot honour."""


def for_kit(kit):
    """Return the rule table of a kit, which must be sky130."""
    if kit != KIT:
        raise LayoutError(f"unknown kit '{kit}': only {KIT} rules are drawn")
    return RULES


def on_grid(value):
    """Round a length in nm down onto the manufacturing grid."""
    return value - value % GRID


def up_to_grid(value, step=GRID):
    """Round a length in nm up to a whole number of steps, a multiple of the grid."""
    return value + -value % step


def to_nm(value, name):
    """Convert a length in um to nm on the manufacturing grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LayoutError(f"{name} must be a number in um, got {value!r}")
    if value != value or value in (float("inf"), float("-inf")):
        raise LayoutError(f"{name} must be a finite number in um, got {value!r}")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % GRID:
        raise LayoutError(f"{name} = {value} um is off the {GRID} nm grid")
    return nm
