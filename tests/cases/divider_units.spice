* ldo_divider units for the step-table generator tests: 3 upper, 4 lower, segments 1 2 4 8 16
.subckt ldo_divider VSNS VFB GND TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XRUP1 VSNS u1 GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRUP2 u1 u2 GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRUP3 u2 VFB GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRBASE1 VFB b1 GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRBASE2 b1 b2 GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRBASE3 b2 b3 GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRBASE4 b3 s4 GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG4_1 s4 s4a GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG4_2 s4a s4b GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG4_3 s4b s4c GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG4_4 s4c s4d GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG4_5 s4d s4e GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG4_6 s4e s4f GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG4_7 s4f s4g GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG4_8 s4g s4h GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG4_9 s4h s4i GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG4_10 s4i s4j GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG4_11 s4j s4k GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG4_12 s4k s4l GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG4_13 s4l s4m GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG4_14 s4m s4n GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG4_15 s4n s4o GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG4_16 s4o s3 GND rhigh w=1e-6 l=6e-6 m=1 b=0
XM4 s4 TRIM4 s3 GND sg13_hv_nmos w=10u l=0.45u ng=2 m=1
XRSEG3_1 s3 s3a GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG3_2 s3a s3b GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG3_3 s3b s3c GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG3_4 s3c s3d GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG3_5 s3d s3e GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG3_6 s3e s3f GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG3_7 s3f s3g GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG3_8 s3g s2 GND rhigh w=1e-6 l=6e-6 m=1 b=0
XM3 s3 TRIM3 s2 GND sg13_hv_nmos w=10u l=0.45u ng=2 m=1
XRSEG2_1 s2 s2a GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG2_2 s2a s2b GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG2_3 s2b s2c GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG2_4 s2c s1 GND rhigh w=1e-6 l=6e-6 m=1 b=0
XM2 s2 TRIM2 s1 GND sg13_hv_nmos w=10u l=0.45u ng=2 m=1
XRSEG1_1 s1 s1a GND rhigh w=1e-6 l=6e-6 m=1 b=0
XRSEG1_2 s1a s0 GND rhigh w=1e-6 l=6e-6 m=1 b=0
XM1 s1 TRIM1 s0 GND sg13_hv_nmos w=10u l=0.45u ng=2 m=1
XRSEG0_1 s0 GND GND rhigh w=1e-6 l=6e-6 m=1 b=0
XM0 s0 TRIM0 GND GND sg13_hv_nmos w=10u l=0.45u ng=2 m=1
.ends
