# sizing inputs cut off inside the target section, which the reader must refuse
target {
    gm 50e-6
    vdd 1.8
