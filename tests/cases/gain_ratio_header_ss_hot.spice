* ss_hot
.param mismatch_factor=1
.include /pdk/combined/continuous/parameters_fet_ss.spice
.include /pdk/combined/continuous/parameters_res_high.spice
.include /pdk/combined/continuous/parameters_cap_high.spice
.include /pdk/combined/continuous/models_fet.spice
.include /pdk/combined/corners/ss.spice
.include /pdk/combined/corners/ss/specialized_cells.spice
.include /pdk/combined/rescap/res_high__cap_high.spice
.include /pdk/combined/rescap/res_high__cap_high__lin.spice
.option seed=7 reltol=1e-4
.temp 125
.param vdd=1.62
