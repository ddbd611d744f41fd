v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pass device. MP and its 1:2000 sense copy MS share VIN and GATE, and MS feeds ISNS in the buffer.
MU pulls GATE to VIN while EN is low.} -300 -260 0 0 0.35 0.35 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -140 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=GATE}
C {opin.sym} -300 -100 0 0 {name=p4 lab=ISNS}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=EN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=MP l=1u w=1200u ng=200 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=VOUT}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=VIN}
T {pass device, 200 fingers of 6u/1u: 20 mA at ss_cold with GATE at 0.73 V (triode),
2.8 nA off at ff_hot with VSD 1.5 V} 60 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 30 0 0 {name=MS l=1u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 0 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} -20 30 0 0 {name=l6 lab=GATE}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=ISNS}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=VIN}
T {sense copy, W / 2000 at the same L. The narrow finger runs 10 to 50% above
the ideal ratio (MP / ISNS is 1300 at no load, 1700 at 20 mA, 1800 saturated)} 60 10 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 180 0 0 {name=MU l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} -20 180 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 20 210 0 1 {name=l11 lab=GATE}
C {lab_pin.sym} 20 180 0 1 {name=l12 lab=VIN}
T {shutdown pull-up, 4u/1u, holds GATE at VIN while EN is low} 60 160 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 -120 0 0 {name=CW1 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 600 -150 0 1 {name=l13 lab=GATE}
C {lab_pin.sym} 600 -90 0 1 {name=l14 lab=VIN}
T {wire-load estimate, gate bus across MP} 630 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 30 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 0 0 1 {name=l15 lab=ISNS}
C {lab_pin.sym} 600 60 0 1 {name=l16 lab=VIN}
T {wire-load estimate, ISNS to the buffer} 630 30 0 0 0.25 0.25 {}
