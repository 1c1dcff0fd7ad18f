[library]
cells = ["sw_cell", "unit_slice", "sw_cell"]
