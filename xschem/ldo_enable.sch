v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=GND}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=EN}
C {opin.sym} -300 -40 0 0 {name=p4 lab=ENB}
C {opin.sym} -300 -20 0 0 {name=p5 lab=ENA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=MP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=GND}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=GND}
T {hv inverter, 1u/0.5u over 0.5u/0.5u: EN is static and ENB drives
only gates, so near-minimum devices are enough} 60 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 200 0 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l9 lab=ENB}
C {lab_pin.sym} 200 30 0 1 {name=l10 lab=GND}
T {wire-load estimate, ENB to every block} 230 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MPA l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} -20 200 0 0 {name=l12 lab=ENB}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=ENA}
C {lab_pin.sym} 20 200 0 1 {name=l14 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MNA l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l15 lab=ENA}
C {lab_pin.sym} -20 320 0 0 {name=l16 lab=ENB}
C {lab_pin.sym} 20 350 0 1 {name=l17 lab=GND}
C {lab_pin.sym} 20 320 0 1 {name=l18 lab=GND}
T {ENA, EN buffered: the core's PMOS off switches and its tail switch
release on the same edge as ENB, so a slow EN edge cannot start the
Brokaw pair while its collectors are still tied to VFB} 60 160 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 200 260 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 230 0 1 {name=l19 lab=ENA}
C {lab_pin.sym} 200 290 0 1 {name=l20 lab=GND}
T {wire-load estimate, ENA to the core} 230 260 0 0 0.25 0.25 {}
