kind = "analog"

[[corner]]
name = "xx_025C_1v80"
process = "xx"
vdd = 1.8
temp = 27
