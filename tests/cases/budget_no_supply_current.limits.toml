kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[spec]]
name = "gm_ratio"
figure = "gm_cm.gm_ratio"
max = 1.20
about = "largest over smallest gm, vcm swept from 0.1 to 1.7 V at the nominal code"

[[spec]]
name = "area"
figure = "vi_converter.area_um2"
max = 25000
unit = "um2"
about = "converter layout area"
