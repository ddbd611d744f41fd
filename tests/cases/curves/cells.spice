* The cells of bench demo
* ldo_core, extracted by the project
* ldo_core
.subckt ldo_core VIN GND VFB VSNS GATE ISNS PB KICK ENB EN DET
X0 GND ISNS GATE GND sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X1 net_24_7_144_19 net_23_1_117_76 GND rppd l=26u w=0.5u b=0
X2 xbgea.x xbgea.x VFB GND sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
.ends ldo_core
