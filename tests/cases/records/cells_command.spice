* The cells of a command bench: the extracted ldo_core first, then the schematic cells that ngspice ignores
* ldo_core, extracted by the project
* ldo_core
.subckt ldo_core VIN GND VFB VSNS GATE ISNS PB KICK ENB EN DET
X0 GND ISNS GATE GND sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X1 net_24_7_144_19 net_23_1_117_76 GND rppd l=26u w=0.5u b=0
X2 xbgea.x xbgea.x VFB GND sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X3 net_3_9_144_19 net_7_1_117_76 GND rppd l=26u w=0.5u b=0
X4 GATE xbuffer.mirror GND GND sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X5 xbgea.nc GND xbgea.sw VIN sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=70u pre_layout=0
X6 net_85_5_51_67 net_87_1_2_24 GND rhigh l=49u w=0.5u b=0
X7 net_70_2_51_67 net_71_8_2_24 GND rhigh l=49u w=0.5u b=0
X8 PB PB VIN VIN sg13_hv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X9 net_13_5_144_19 net_19_9_117_76 GND rppd l=26u w=0.5u b=0
X10 net_56_18_61_26 net_58_08_61_26 GND rhigh l=49u w=0.5u b=0
X11 eaout GND cap_cmim l=5u w=5u
X41 VIN eaout GATE GND sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=1u pre_layout=0
X17 GATE ISNS GND GND sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X27 GND ISNS GATE GND sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X102 GATE ISNS GND GND sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=2u pre_layout=0
X125 GATE ISNS GND GND sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
Cw0 DET ENB 2.772e-17
Cw1 DET GATE 3.166e-17
Cw2 DET GND 1.50708e-15
.ends ldo_core

* ldo_pass
.subckt ldo_pass VIN VOUT GATE ISNS ENH GND PB ENB DET
XMP VOUT GATE VIN VIN sg13_hv_pmos w=1200u l=1u ng=200 m=1
XMS ISNS GATE VIN VIN sg13_hv_pmos w=0.6u l=1u ng=1 m=1
XMU GATE ENH VIN VIN sg13_hv_pmos w=4u l=1u ng=1 m=1
XCW1 GATE VIN cparasitic C=100f
XCW2 ISNS VIN cparasitic C=5f
XMB BIAS PB VIN VIN sg13_hv_pmos w=1u l=2u ng=1 m=1
XMBN BIAS BIAS GND GND sg13_hv_nmos w=4u l=2u ng=1 m=1
XMREF DET BIAS GND GND sg13_hv_nmos w=2u l=2u ng=1 m=1
XMDOFF DET ENB GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMIP N1 DET VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMIN N1 DET GND GND sg13_hv_nmos w=0.5u l=4u ng=1 m=1
XMON SG N1 VIN VIN sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMOFF SG N1 GND GND sg13_hv_nmos w=0.5u l=2u ng=1 m=1
XMSINK VOUT SG GND GND sg13_hv_nmos w=4u l=2u ng=1 m=1
XCW3 DET GND cparasitic C=10f
.ends ldo_pass
* ldo_core
.subckt ldo_bgea VIN GND VFB VSNS EAOUT PB NB KICK ENB EN DET
XQ1_1 X VFB E1 GND npn13G2 nx=1 selft=0
XQ1_2 X VFB E1 GND npn13G2 nx=1 selft=0
XQ1_3 X VFB E1 GND npn13G2 nx=1 selft=0
XQ1_4 X VFB E1 GND npn13G2 nx=1 selft=0
XQ1_5 X VFB E1 GND npn13G2 nx=1 selft=0
XQ1_6 X VFB E1 GND npn13G2 nx=1 selft=0
.ends ldo_bgea
.subckt ldo_buffer VIN GND EAOUT GATE ISNS NB ENB
XMEN SWITCHED ENB VIN VIN sg13_hv_pmos w=4u l=1u ng=1 m=1
XRD SWITCHED DEGEN GND rppd w=0.5e-6 l=20e-6 m=1 b=0
XMI MIRROR EAOUT DEGEN VIN sg13_hv_pmos w=2u l=1u ng=1 m=1
XMN1 MIRROR MIRROR GND GND sg13_hv_nmos w=1u l=2u ng=1 m=1
XMEA MIRROR ENB GND GND sg13_hv_nmos w=1u l=1u ng=1 m=1
XMD GATE GATE VIN VIN sg13_hv_pmos w=2.4u l=1u ng=1 m=1
XMF VIN EAOUT GATE GND sg13_hv_nmos w=4u l=1u ng=1 m=1
XML GATE LIMIT VIN VIN sg13_hv_pmos w=10u l=1u ng=2 m=1
XMN2 GATE MIRROR GND GND sg13_hv_nmos w=10u l=2u ng=10 m=1
XMN3 ISNS ISNS GND GND sg13_hv_nmos w=10u l=2u ng=10 m=1
XMN4 GATE ISNS GND GND sg13_hv_nmos w=5u l=2u ng=5 m=1
XMN6 LIMIT ISNS GND GND sg13_hv_nmos w=1u l=2u ng=1 m=1
XMES ISNS ENB GND GND sg13_hv_nmos w=1u l=1u ng=1 m=1
XRLIM VIN LIMIT GND rhigh w=1e-6 l=150e-6 m=1 b=0
XMNB EAOUT NB GND GND sg13_hv_nmos w=0.3u l=8u ng=1 m=1
.ends ldo_buffer
.subckt ldo_core VIN GND VFB VSNS GATE ISNS PB KICK ENB EN DET
xbgea VIN GND VFB VSNS EAOUT PB NB KICK ENB EN DET ldo_bgea
xbuffer VIN GND EAOUT GATE ISNS NB ENB ldo_buffer
.ends ldo_core

* ldo_pass
.subckt ldo_pass VIN VOUT GATE ISNS ENH GND PB ENB DET
XMP VOUT GATE VIN VIN sg13_hv_pmos w=1200u l=1u ng=200 m=1
XMS ISNS GATE VIN VIN sg13_hv_pmos w=0.6u l=1u ng=1 m=1
XMU GATE ENH VIN VIN sg13_hv_pmos w=4u l=1u ng=1 m=1
XCW1 GATE VIN cparasitic C=100f
XCW2 ISNS VIN cparasitic C=5f
XMB BIAS PB VIN VIN sg13_hv_pmos w=1u l=2u ng=1 m=1
XMBN BIAS BIAS GND GND sg13_hv_nmos w=4u l=2u ng=1 m=1
XMREF DET BIAS GND GND sg13_hv_nmos w=2u l=2u ng=1 m=1
XMDOFF DET ENB GND GND sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMIP N1 DET VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMIN N1 DET GND GND sg13_hv_nmos w=0.5u l=4u ng=1 m=1
XMON SG N1 VIN VIN sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMOFF SG N1 GND GND sg13_hv_nmos w=0.5u l=2u ng=1 m=1
XMSINK VOUT SG GND GND sg13_hv_nmos w=4u l=2u ng=1 m=1
XCW3 DET GND cparasitic C=10f
.ends ldo_pass
