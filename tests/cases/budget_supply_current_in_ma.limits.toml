kind = "analog"
kit = "sky130"

[[spec]]
name = "supply_current"
figure = "gm_cm.idd_ua"
max = 0.05
unit = "mA"
about = "largest supply current over the vcm sweep at zero input, at the nominal code"
