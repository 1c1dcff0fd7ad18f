"""Small drawn arrays, extracted by Magic"""

import json
import os
import shutil
import subprocess
from pathlib import Path

from guidearray import patterns
from guidearray.layout.build import new_layout
from guidearray.layout.cs_array import CsArray
from guidearray.layout.segment import pitch as segment_pitch

MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def small_placement(folder, units=7):
    """Write a hex placement of the sized segment with the given units, returning its path."""
    placement = patterns.place("hex", units, 1, cell_nm=segment_pitch(750, 1500))
    path = Path(folder) / "hex.json"
    path.write_text(json.dumps(placement))
    return path


def extracted(folder, placement, flat=False):
    """Draw the array of a placement and extract it with Magic, returning the array and its netlist."""
    layout = new_layout()
    array = CsArray(placement, 0.75, 1.5)
    array.draw(layout)
    layout.write(str(Path(folder) / f"{array.name}.gds"))

    # extract in the folder, flattened first when asked, as signoff does
    steps = [f"gds read {array.name}.gds", f"load {array.name}"]
    if flat:
        steps += ["select top cell", "flatten flat", "load flat"]
    steps += ["extract all", "ext2spice cthresh 0", "ext2spice", "quit -noprompt"]
    script = Path(folder) / "extract.tcl"
    script.write_text("\n".join(steps) + "\n")
    assert shutil.which("magic"), "magic is not on PATH"
    assert MAGICRC.is_file(), f"{MAGICRC}: no such file"
    print(f"extracting {array.name} of {len(array.tracks)} tracks with Magic{', flat' if flat else ''}")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)], cwd=folder,
                          capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    netlist = Path(folder) / f"{'flat' if flat else array.name}.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    return array, netlist
