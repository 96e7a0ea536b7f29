* A made-up model library with the section layout of the kit's combined library
.lib tt
.param mc_mm_switch=0
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include rescap/res_typical__cap_typical.spice
.endl tt

.lib ss_mm
.param mc_mm_switch=1
.include continuous/parameters_fet_ss.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include rescap/res_typical__cap_typical.spice
.endl ss_mm

.lib ff_mm
.param mc_mm_switch=1
.include continuous/parameters_fet_ff.spice
.endl ff_mm
