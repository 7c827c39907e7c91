* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include parameters_fet_tt.spice
.include parameters_res_nom.spice
.include parameters_cap_nom.spice
.include models_global.spice
.include models_fet.spice
.include models_bjt.spice
.include models_diodes.spice
.include models_resistors.spice
.include models_capacitors.spice
.include tt.spice
.include specialized_cells.spice
.include res_typical__cap_typical.spice
.include res_typical__cap_typical__lin.spice
.option seed=1 
.temp 27
