* a small combined library in the layout of the kit's, for tests/test_subset.py
* it is read as text and never simulated

.lib tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1

.include continuous/parameters_fet_tt.spice
.include continuous/models_fet.spice
.include corners/tt.spice
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=1
.param mismatch_factor=1

.include continuous/parameters_fet_tt.spice
.include continuous/models_fet.spice
.include corners/tt.spice
.endl tt_mm

