[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss_n40C_1v80"
process = "ss"
vdd = 1.8
temp = -40
