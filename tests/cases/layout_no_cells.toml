[library]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"
