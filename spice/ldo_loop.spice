* Regulator with its sense input apart, for the loop-break bench
.include "ldo_core.spice"

.subckt ldo_loop VIN VOUT VSNS GND EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xenable VIN GND EN ENB ENA ENH ldo_enable
xstartup VIN GND PB VFB KICK ENB ldo_startup
xcore VIN GND VFB VSNS GATE ISNS PB KICK ENB ENA DET ldo_core
xpass VIN VOUT GATE ISNS ENH GND PB ENB DET ldo_pass
xdivider VSNS VFB GND TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ldo_divider
.ends ldo_loop
