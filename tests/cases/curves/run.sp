* run at tt, 2.5 V, 27 C
.temp 27
.param vdd=2.5
.param iload=0.02
.include cells.spice
