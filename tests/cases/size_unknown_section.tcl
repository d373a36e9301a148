# sizing inputs with a section vi_cell_q that the reader does not know, which it must refuse
target {gm 50e-6 vdd 1.8 ic_n 4e-6 ic_p_ratio 1.5 ic_top 20e-6 corner tt_025C_1v80}
bias_point {common_mode 1.2 output 1.6}
vi_cell_n {}
fixed {}
provisional {}
vi_cell_q {}
