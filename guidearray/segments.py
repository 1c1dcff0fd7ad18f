"""Segments of an extracted array"""

import re
from pathlib import Path

DEVICE = re.compile(r"^[XM]\S*$", re.IGNORECASE)
UNIT = re.compile(r"^U(\d+)$", re.IGNORECASE)


class SegmentError(Exception):
    pass


def net_of(node):
    """The net of a node in upper case; with resistance extracted, the pieces of net N are named N__something.

    SPICE names are case-blind, and Magic writes a net that is not a port in lower case.
    """
    return node.split("__", 1)[0].upper()


def logical_lines(text):
    """Join continuation lines and drop comments, keeping the first line number of each."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def devices(text, path):
    """Yield (line, name, drain, gate, source, model) of every MOSFET, as a device or a subcircuit call."""
    for number, line in logical_lines(text):
        words = line.split()
        if not DEVICE.match(words[0]):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if not nodes or "fet" not in nodes[-1].lower():
            continue
        if len(nodes) != 5:
            raise SegmentError(f"{path}:{number}: cannot read four terminals and a model from '{line[:80]}'")
        yield number, words[0], nodes[0], nodes[1], nodes[2], nodes[4]


def find(path, units, segments, bias="IREF", ground="VSS", others=False):
    """Find the segments of every unit and of the reference in an extracted array or core.

    A segment has its gate on the bias net, one diffusion on a unit's net and
    the other on ground, in either order, because the extractor lists source
    and drain in no fixed order. The reference segments have both gate and
    one diffusion on the bias net. Returns {unit: [device names]} with the
    reference under "reference", and fails unless each holds exactly the
    given number of segments.

    In the array alone any other device with its gate on the bias net is an
    error. In the core the bias block's copy segments and decoupling devices
    also have their gates there; with others=True they are passed over and
    listed under "other".
    """
    path = Path(path)
    if not path.is_file():
        raise SegmentError(f"{path}: no such extracted netlist")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise SegmentError(f"{path}: not a text netlist") from None
    bias, ground = bias.upper(), ground.upper()

    found = {unit: [] for unit in range(units)}
    found["reference"] = []
    passed = []
    for number, name, drain, gate, source, _ in devices(text, path):
        if net_of(gate) != bias:
            continue
        ends = {net_of(drain), net_of(source)}
        other = (ends - {ground}).pop() if len(ends) == 2 and ground in ends else None
        if other == bias:
            found["reference"].append(name)
            continue
        match = UNIT.match(other) if other else None
        if match and int(match.group(1)) < units:
            found[int(match.group(1))].append(name)
            continue
        if others:
            passed.append(name)
            continue
        if other is None:
            raise SegmentError(f"{path}:{number}: device {name} has its gate on {bias} and its diffusions on "
                               f"{net_of(drain)} and {net_of(source)}, where a segment has one of them on {ground}")
        raise SegmentError(f"{path}:{number}: device {name} has its gate on {bias} and a diffusion on {other}, "
                           f"which is neither a unit net U0 to U{units - 1} nor {bias}")

    # every unit and the reference must hold exactly the pattern's segments
    wrong = [(key, len(names)) for key, names in found.items() if len(names) != segments]
    if wrong:
        listed = ", ".join(f"{'unit ' + str(key) if key != 'reference' else 'the reference'} has {count}"
                           for key, count in wrong[:4])
        more = f" and {len(wrong) - 4} more" if len(wrong) > 4 else ""
        raise SegmentError(f"{path}: expected {segments} segments in every unit and the reference, but {listed}{more}")
    if others:
        found["other"] = passed
    return found
