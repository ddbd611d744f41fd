* The cells of bench bgea_ac
* ldo_bgea
.subckt ldo_bgea VIN GND VFB VSNS EAOUT PB NB KICK ENB EN DET
XQ1_1 X VFB E1 GND npn13G2 nx=1 selft=0
XQ1_2 X VFB E1 GND npn13G2 nx=1 selft=0
XQ1_3 X VFB E1 GND npn13G2 nx=1 selft=0
XQ1_4 X VFB E1 GND npn13G2 nx=1 selft=0
XQ1_5 X VFB E1 GND npn13G2 nx=1 selft=0
XQ1_6 X VFB E1 GND npn13G2 nx=1 selft=0
XQ1_7 X VFB E1 GND npn13G2 nx=1 selft=0
.ends ldo_bgea
