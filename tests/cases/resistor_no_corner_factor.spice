* the kit's tt section of the continuous library without its corner_factor
.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param process_mc_factor=1
.param mismatch_factor=1

.include parameters_fet_tt.spice
.include parameters_res_nom.spice
.include parameters_cap_nom.spice
.endl tt
