"""Nets of drawn metal for the layout tests"""

import klayout.db as kdb

from guidearray.layout.rules import LAYERS

METALS = ("met1", "met2", "met3", "met4")
CUTS = {"via": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4")}


def connectivity(layout, top):
    """Flatten the cell, extract its nets of metal and cuts, and return the extractor with its layers."""
    top.flatten(True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in METALS + tuple(CUTS)}
    for name in METALS:
        l2n.connect(layers[name])
    for cut, (below, above) in CUTS.items():
        l2n.connect(layers[below], layers[cut])
        l2n.connect(layers[cut], layers[above])
    l2n.extract_netlist()
    return l2n, layers


def net_shapes(l2n, layers, metal, point, on):
    """Shapes on the metal on of the net found on metal at point, which must hold a net."""
    net = l2n.probe_net(layers[metal], point)
    assert net is not None, f"no {metal} net at {point}"
    return l2n.shapes_of_net(net, layers[on], True)
