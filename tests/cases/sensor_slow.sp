* sensor at the slow corner, kit models, for the session against batch agreement
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {pdk}/libs.tech/combined/continuous/parameters_fet_ss.spice
.include {pdk}/libs.tech/combined/continuous/parameters_res_high.spice
.include {pdk}/libs.tech/combined/continuous/parameters_cap_high.spice
.include {pdk}/libs.tech/combined/continuous/models_global.spice
.include {pdk}/libs.tech/combined/continuous/models_fet.spice
.include {pdk}/libs.tech/combined/continuous/models_bjt.spice
.include {pdk}/libs.tech/combined/continuous/models_diodes.spice
.include {pdk}/libs.tech/combined/continuous/models_resistors.spice
.include {pdk}/libs.tech/combined/continuous/models_capacitors.spice
.include {pdk}/libs.tech/combined/corners/ss.spice
.include {pdk}/libs.tech/combined/corners/ss/specialized_cells.spice
.include {pdk}/libs.tech/combined/rescap/res_high__cap_high.spice
.include {pdk}/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.option seed=1
.temp 0
.include {sensor}

VDD vdd 0 1.62
VLTS vlts 0 1.4
RLT vlts vlt 100
VINS vins 0 1.243
RIN vins vin 5k
VEN en 0 1.62
VENB enb 0 0
XS vdd 0 vlt vin en enb vtemp sensor
CL vtemp 0 2p
