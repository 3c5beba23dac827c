* Stand-in MOS corner library with a mismatch twin
.LIB mos_tt
.param stand_in_mos = 1
.ENDL mos_tt

.LIB mos_tt_mismatch
.param stand_in_mos = 2
.ENDL mos_tt_mismatch

.LIB mos_ss
.param stand_in_mos = 4
.ENDL mos_ss
