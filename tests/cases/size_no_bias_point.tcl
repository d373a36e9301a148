# sizing inputs without the bias_point section, which the reader must refuse
target {gm 50e-6 vdd 1.8 ic_range {2e-6 20e-6} ic_p_ratio 1.5 vdc_n 0.16 corner tt_025C_1v80}
paths {}
scale {}
offset {}
vi_cell_n {}
vi_cell_p {}
loop {}
fixed {}
plan {}
budget {}
