# sizing inputs without the bias_point section, which the reader must refuse
target {gm 50e-6 vdd 1.8 ic_n 4e-6 ic_p_ratio 1.5 ic_top 20e-6 corner tt_025C_1v80}
vi_cell_n {}
fixed {}
provisional {}
