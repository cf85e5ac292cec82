# ----------------------------------------------------------------------------
# area_demo.toml  Configuration of the area tests, one drawn block
# ----------------------------------------------------------------------------

[library]
cells = ["area_pair", "area_leaf"]
schematic = "cells/{cell}.spice"

[[cell]]
name      = "area_wide"
layout    = "build/layout/{cell}.gds"
schematic = "cells/{cell}.spice"

[[cell]]
name      = "area_top"
schematic = "cells/{cell}.spice"
