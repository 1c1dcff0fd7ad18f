[library]
cells = ["sw_cell", "nocell"]
layout = "build/gds/{cell}.gds"
