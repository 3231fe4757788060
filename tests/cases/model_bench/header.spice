* run at tt, 1.4 V, 27 C
.temp 27
.param vdd=1.4
.param vrail=2.6
