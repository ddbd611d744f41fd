* Error amplifier and buffer, the drawn core
.subckt ldo_core VIN GND VFB VSNS GATE ISNS PB KICK ENB EN DET
xbgea VIN GND VFB VSNS EAOUT PB NB KICK ENB EN DET ldo_bgea
xbuffer VIN GND EAOUT GATE ISNS NB ENB ldo_buffer
.ends ldo_core
