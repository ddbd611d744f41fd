* run at ss, 2.5 V, -40 C, res wcs, cap wcs, hbt wcs
.temp -40
.param vdd=2.5
.param iload=0.02
.include cells.spice
