kind = "analog"
kit = "sky130"

[[spec]]
name = "supply_current"
figure = "gm_cm.idd_ua"
unit = "uA"
about = "largest supply current over the vcm sweep at zero input, at the nominal code"
