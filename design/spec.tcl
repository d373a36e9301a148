# sizing inputs of the converter, read by lib/size.tcl (bin/scuvi size)
# currents in A, voltages in V, lengths and widths in um
target {
    gm 50e-6
    vdd 1.8
    ic_n 4e-6
    ic_p_ratio 1.5
    ic_top 20e-6
    corner tt_025C_1v80
}

# bias point at which the N triple and its mirror are sized
bias_point {
    common_mode 1.2
    output 1.6
}

# N cell: the tool sizes the triple and M12 from the tables, and takes the mirror as given
# the triple takes the least gate area within 3 % of the target gm, over the tables' lengths
# M12 is a low-threshold diode in series with M4, its length and fingers chosen so that M4's
# VSD, its VSG less that of M12, comes nearest the VSD that the tail loop leaves M5 at the sizing corner
# M4 and M5 share one size, and M10 copies follower_bias_ratio of it for the follower's bias
vi_cell_n {
    triple {model nfet_01v8_lvt}
    mirror {model pfet_01v8 l 1 fingers 8}
    shift {model pfet_01v8_lvt}
    follower_bias_ratio 0.25
}

# devices kept from the first sizing
fixed {
    vi_cell_n {
        M6  {model nfet_01v8 w 1 l 1 fingers 2}
        M7  {model nfet_01v8 w 1 l 0.5 fingers 8}
        M8  {model nfet_01v8 w 1 l 1 fingers 1}
        M9  {model nfet_01v8 w 1 l 1 fingers 1}
        M11 {model nfet_01v8 w 2 l 2 fingers 5}
    }
}

# The P cell is not drawn yet. The headroom table sizes its input triple as the N triple is
# sized, for the target gm at IC_P, and takes this tail, which is a first estimate.
provisional {
    vi_cell_p {
        triple {model pfet_01v8_lvt}
        tail {model pfet_01v8 w 2 l 0.5 fingers 12}
    }
}
