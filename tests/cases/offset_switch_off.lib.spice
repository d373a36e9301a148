* library whose mismatch section leaves the mismatch switch off, which the offset reader must refuse
.lib tt_mm
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl tt_mm
