* tt
.param mismatch_factor=1
.include /pdk/combined/continuous/parameters_fet_tt.spice
.include /pdk/combined/continuous/parameters_res_nom.spice
.include /pdk/combined/continuous/parameters_cap_nom.spice
.include /pdk/combined/continuous/models_fet.spice
.include /pdk/combined/corners/tt.spice
.include /pdk/combined/corners/tt/specialized_cells.spice
.include /pdk/combined/rescap/res_typical__cap_typical.spice
.include /pdk/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=7 reltol=1e-4
.temp 27
.param vdd=1.8
