* ff_hot
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include KIT/continuous/parameters_fet_ff.spice
.include KIT/continuous/parameters_res_low.spice
.include KIT/continuous/parameters_cap_low.spice
.include KIT/continuous/models_global.spice
.include KIT/continuous/models_capacitors.spice
.include KIT/corners/ff.spice
.include KIT/rescap/res_low__cap_low.spice
.include KIT/rescap/res_low__cap_low__lin.spice
.option seed=1
.temp 85
.param vdd=1.98
