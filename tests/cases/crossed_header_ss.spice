* ss_cold
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include KIT/continuous/parameters_fet_ss.spice
.include KIT/continuous/parameters_res_high.spice
.include KIT/continuous/parameters_cap_high.spice
.include KIT/continuous/models_global.spice
.include KIT/continuous/models_capacitors.spice
.include KIT/corners/ss.spice
.include KIT/rescap/res_high__cap_high.spice
.include KIT/rescap/res_high__cap_high__lin.spice
.option seed=1
.temp -40
.param vdd=1.62
