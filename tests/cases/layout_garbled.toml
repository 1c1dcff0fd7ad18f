[library]
cells = ["sw_cell", "unit_slice"
layout = "build/gds/{cell}.gds"
