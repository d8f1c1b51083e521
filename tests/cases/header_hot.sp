* corner slow_1p14V_125C
.temp 125
.param vdd=1.14
