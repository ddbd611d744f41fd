* LDO hard macro, the levels above the leaf schematics

* Error amplifier and buffer, the drawn core
.subckt ldo_core VIN GND VFB VSNS GATE ISNS PB KICK ENB EN
xbgea VIN GND VFB VSNS EAOUT PB NB KICK ENB EN ldo_bgea
xbuffer VIN GND EAOUT GATE ISNS NB ENB ldo_buffer
.ends ldo_core

* Regulator with its sense input apart, for the loop-break bench
.subckt ldo_loop VIN VOUT VSNS GND EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xenable VIN GND EN ENB ldo_enable
xstartup VIN GND PB VFB KICK ENB ldo_startup
xcore VIN GND VFB VSNS GATE ISNS PB KICK ENB EN ldo_core
xpass VIN VOUT GATE ISNS EN ldo_pass
xdivider VSNS VFB GND TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ldo_divider
.ends ldo_loop

* The macro
.subckt ldo VIN VOUT GND EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xloop VIN VOUT VOUT GND EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ldo_loop
.ends ldo
