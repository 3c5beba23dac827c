* Stand-in diode corner library without a mismatch twin
.LIB dio_tt
.param stand_in_dio = 1
.ENDL dio_tt

.LIB dio_tt_stat
.param stand_in_dio = 3
.ENDL dio_tt_stat
