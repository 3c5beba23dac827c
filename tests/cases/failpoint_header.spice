* tt temp=27.0
.lib CASES/failpoint_mos.lib mos_tt
.lib CASES/failpoint_dio.lib dio_tt
.option seed=1 reltol=1e-4 method=gear
.temp 27.0
.param vdd=1.2
