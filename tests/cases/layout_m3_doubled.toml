include = "signoff/vi_converter.limits.toml"
name = "layout_m3_doubled"

[library]
cells = ["vi_cell_n"]
layout = "build/tests/m3_doubled/{cell}.gds"
schematic = "build/tests/m3_doubled/{cell}.spice"
