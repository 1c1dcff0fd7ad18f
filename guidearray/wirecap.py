"""Wiring capacitance of the unit nets"""

import re
from pathlib import Path

from .layout.cs_array import MET2_TRACK, MET4_TRACK, TRUNK


class WirecapError(Exception):
    pass


# SPICE scale factors, longest first so that meg and mil are not read as m
SCALES = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
          ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?(f)?", re.IGNORECASE)

# Per-area, per-edge and sidewall values of each metal, from the kit's Magic technology file for
# sky130A, section extract, style ngspice, nominal variants (),(orig),(si) under "Parasitic
# capacitance values": defaultareacap in aF/um2, defaultperimeter in aF/um, and defaultsidewall
# as a value in aF with an offset in um, so that two facing edges of length l at a spacing s
# couple by value * l / (s + offset).
METALS = {
    "met1": {"area": 25.78, "perimeter": 40.57, "sidewall": 44.0, "offset": 0.25},
    "met2": {"area": 17.5, "perimeter": 37.76, "sidewall": 50.0, "offset": 0.3},
    "met3": {"area": 12.37, "perimeter": 40.99, "sidewall": 74.0, "offset": 0.40},
    "met4": {"area": 8.42, "perimeter": 36.68, "sidewall": 94.0, "offset": 0.57},
}

# Magic looks for a sidewall neighbour up to this far away (the same section's sidehalo, in um).
SIDE_HALO = 8.0


def value_of(text):
    """Read a SPICE number with an optional scale factor and unit F, in farads."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    scale = dict(SCALES)[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# extracted netlist

def read_capacitors(path):
    """Return the ports of the netlist's subcircuit and its capacitors as (node, node, farads)."""
    path = Path(path)
    if not path.is_file():
        raise WirecapError(f"{path}: no such netlist")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WirecapError(f"{path}: cannot read the netlist ({error})") from None

    ports, capacitors, subcircuits = [], [], 0
    previous = ""
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue

        # a continued capacitor line would change its value or its nodes
        if words[0].startswith("+"):
            if previous == "capacitor":
                raise WirecapError(f"{path}:{number}: a capacitor line is continued, which is not read")
            if previous == "subckt":
                ports += [word for word in " ".join(words)[1:].split()]
            continue
        previous = ""
        if words[0].lower() == ".subckt":
            subcircuits += 1
            if subcircuits > 1:
                raise WirecapError(f"{path}:{number}: a second subcircuit, so the netlist is not flat")
            ports = words[2:]
            previous = "subckt"
        elif words[0][0] in "cC":
            previous = "capacitor"
            if len(words) != 4:
                raise WirecapError(f"{path}:{number}: capacitor line of {len(words)} fields, not "
                                   f"'name node node value': {line.strip()}")
            farads = value_of(words[3])
            if farads is None:
                raise WirecapError(f"{path}:{number}: capacitor value '{words[3]}' does not parse")
            capacitors.append((words[1], words[2], farads))
    if not capacitors:
        raise WirecapError(f"{path}: no capacitor in the netlist")
    return ports, capacitors


def net_pattern(prefix):
    """Whole net names PREFIX<n> and their pieces PREFIX<n>__*, so that U1 never takes U12."""
    return re.compile(rf"({re.escape(prefix)}(?:0|[1-9]\d*))(?:__.*)?")


def unit_caps(path, prefix="U"):
    """Sum the capacitors with exactly one end on each net PREFIX<n>, in farads."""
    if not prefix or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", prefix):
        raise WirecapError(f"--nets must be a net name prefix of letters, digits and _, not '{prefix}'")
    ports, capacitors = read_capacitors(path)
    pattern = net_pattern(prefix)

    def net(node):
        match = pattern.fullmatch(node)
        return match.group(1) if match else None

    caps = {}
    for first, second, farads in capacitors:
        one, other = net(first), net(second)
        if one == other:
            continue
        for name in (one, other):
            if name:
                caps[name] = caps.get(name, 0.0) + farads

    # expect every port of the prefix, and every index up to the highest seen
    expected = {name for name in map(net, ports) if name}
    if not caps and not expected:
        raise WirecapError(f"{path}: no net {prefix}<n> or {prefix}<n>__<piece>")
    highest = max(int(name[len(prefix):]) for name in set(caps) | expected)
    expected |= {f"{prefix}{index}" for index in range(highest + 1)}
    empty = sorted((name for name in expected if not caps.get(name)), key=lambda name: int(name[len(prefix):]))
    if empty:
        listed = ", ".join(empty[:5]) + (f" and {len(empty) - 5} more" if len(empty) > 5 else "")
        raise WirecapError(f"{path}: no capacitance on {listed}")
    return dict(sorted(caps.items(), key=lambda item: int(item[0][len(prefix):])))


def extremes(caps):
    """Nets of the largest and the smallest value, the first in net order on a tie."""
    names = list(caps)
    return max(names, key=lambda name: caps[name]), min(names, key=lambda name: caps[name])


# hand estimate from the drawn array

def facing(span, others, halo):
    """Length coupled to the nearest other span on one side, as (length, spacing) pieces.

    span is (low, high); others are (distance, low, high) of the shapes on that side within the
    halo. The nearest shape takes its overlap and hides whatever lies behind it there.
    """
    free = [span]
    pieces = []
    for distance, low, high in sorted(others):
        if distance > halo:
            break
        left = []
        for start, end in free:
            top, bottom = min(end, high), max(start, low)
            if top > bottom:
                pieces.append((top - bottom, distance))
                if bottom > start:
                    left.append((start, bottom))
                if end > top:
                    left.append((top, end))
            else:
                left.append((start, end))
        free = left
    return pieces


def to_substrate(metal, length, width):
    """Area and edge capacitance of one rectangle to the substrate, in aF (sizes in um)."""
    values = METALS[metal]
    return values["area"] * length * width + values["perimeter"] * 2 * (length + width)


def coupling(metal, pieces):
    values = METALS[metal]
    return sum(values["sidewall"] * length / (spacing + values["offset"]) for length, spacing in pieces)


def hand_caps(array, prefix="U"):
    """Estimate every unit net's wiring capacitance in farads from a drawn CsArray.

    Each net is its met1 jogs, its met2 or met4 tracks and its met3 trunk, each a rectangle with
    its area and edge capacitance to the substrate, plus the sidewall coupling of the tracks and
    trunks to the nearest track or trunk of another unit on each side.
    """
    if not getattr(array, "tracks", None) or not getattr(array, "trunks", None):
        raise WirecapError("the array has no tracks or trunks: draw it before the hand estimate")
    nm = 1e-3
    width = {"met2": MET2_TRACK, "met4": MET4_TRACK}

    # the rectangles of every track as drawn, in nm
    spans = [(track, track.wire.bottom, track.wire.top) for track in array.tracks]

    caps = {f"{prefix}{unit}": 0.0 for unit in array.trunks}

    # jogs from the drains to the tracks
    for track in array.tracks:
        caps[f"{prefix}{track.unit}"] += to_substrate("met1", track.jog.width() * nm, track.jog.height() * nm)

    # tracks, with their neighbours on the same metal
    for track, low, top in spans:
        metal = track.layer
        total = to_substrate(metal, (top - low) * nm, width[metal] * nm)
        for side in (-1, 1):
            others = [((side * (other.x - track.x) - width[metal]) * nm, other_low * nm, other_top * nm)
                      for other, other_low, other_top in spans
                      if other.layer == metal and other.unit != track.unit and side * (other.x - track.x) > 0]
            total += coupling(metal, facing((low * nm, top * nm), others, SIDE_HALO))
        caps[f"{prefix}{track.unit}"] += total

    # trunks, with the trunks above and below
    for unit, box in array.trunks.items():
        total = to_substrate("met3", box.width() * nm, box.height() * nm)
        for side in (-1, 1):
            others = [((side * (other.center().y - box.center().y) - TRUNK) * nm, other.left * nm, other.right * nm)
                      for other_unit, other in array.trunks.items()
                      if other_unit != unit and side * (other.center().y - box.center().y) > 0]
            total += coupling("met3", facing((box.left * nm, box.right * nm), others, SIDE_HALO))
        caps[f"{prefix}{unit}"] += total
    return {name: value * 1e-18 for name, value in caps.items()}


# report

def report(caps, hand=None, source=""):
    """Table of the nets in fF and the figures as 'name = value' lines."""
    lines = [f"# wiring capacitance of the unit nets{' of ' + source if source else ''}"]
    if hand is None:
        lines.append(f"{'net':<8}{'fF':>10}")
        lines += [f"{name:<8}{value * 1e15:>10.3f}" for name, value in caps.items()]
    else:
        lines.append(f"{'net':<8}{'fF':>10}{'hand fF':>10}{'ratio':>8}")
        lines += [f"{name:<8}{value * 1e15:>10.3f}{hand[name] * 1e15:>10.3f}{value / hand[name]:>8.3f}"
                  for name, value in caps.items()]
    largest, smallest = extremes(caps)
    lines.append(f"unit_cap_max_ff = {caps[largest] * 1e15:.4f}")
    lines.append(f"unit_cap_min_ff = {caps[smallest] * 1e15:.4f}")
    lines.append(f"# unit_cap_max_ff is on {largest}, unit_cap_min_ff on {smallest}")
    if hand is not None:
        ratios = {name: caps[name] / hand[name] for name in caps}
        high, low = extremes(ratios)
        lines.append(f"unit_cap_max_hand_ff = {hand[largest] * 1e15:.4f}")
        lines.append(f"unit_cap_min_hand_ff = {hand[smallest] * 1e15:.4f}")
        lines.append(f"unit_cap_ratio_high = {ratios[high]:.4f}")
        lines.append(f"unit_cap_ratio_low = {ratios[low]:.4f}")
        lines.append(f"# hand estimates of {largest} and {smallest}; extracted over hand is highest on {high}, "
                     f"lowest on {low}")
    return "\n".join(lines)


def compare(caps, hand, path, placement):
    """Check that the netlist and the drawn array hold the same unit nets."""
    if set(caps) != set(hand):
        only = sorted(set(caps) ^ set(hand))
        raise WirecapError(f"{path} and {placement} hold different unit nets ({', '.join(only[:5])} in one only)")
