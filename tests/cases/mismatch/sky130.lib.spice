* Model library of the mismatch tests, two process sections cut down to their parameters and model files

.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl tt

* ff doubles mismatch_factor, which is 1 in every section of the kit
.lib ff
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param mismatch_factor=2
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl ff
