* The cells of bench load_sweep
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
