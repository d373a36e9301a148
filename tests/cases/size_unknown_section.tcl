# sizing inputs with a section vi_cell_q that the reader does not know, which it must refuse
target {gm 50e-6 vdd 1.8 ic_range {2e-6 20e-6} ic_p_ratio 1.5 vdc_n 0.16 corner tt_025C_1v80}
bias_point {common_mode 1.2 output 1.6}
paths {n_common_mode 1.3 p_common_mode 0.5 tolerance 0.02 points {0.1 0.5 0.9 1.3 1.7}}
scale {}
offset {}
vi_cell_n {}
vi_cell_p {}
loop {}
fixed {}
plan {}
budget {}
vi_cell_q {}
