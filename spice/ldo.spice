* LDO hard macro
.include "ldo_loop.spice"

.subckt ldo VIN VOUT GND EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xloop VIN VOUT VOUT GND EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ldo_loop
.ends ldo
