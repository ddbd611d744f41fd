v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pass device. MP and its 1:2000 sense copy MS share VIN and GATE, and MS feeds ISNS in the buffer.
MU pulls GATE to VIN while ENH, the delayed buffered enable, is low. The overshoot sink pulls VOUT down while the EA has cut MP.} -300 -260 0 0 0.35 0.35 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -140 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=GATE}
C {opin.sym} -300 -100 0 0 {name=p4 lab=ISNS}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=ENH}
C {iopin.sym} -300 -60 0 0 {name=p6 lab=GND}
C {ipin.sym} -300 -40 0 0 {name=p7 lab=PB}
C {ipin.sym} -300 -20 0 0 {name=p8 lab=ENB}
C {ipin.sym} -300 0 0 0 {name=p9 lab=DET}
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
C {lab_pin.sym} -20 180 0 0 {name=l10 lab=ENH}
C {lab_pin.sym} 20 210 0 1 {name=l11 lab=GATE}
C {lab_pin.sym} 20 180 0 1 {name=l12 lab=VIN}
T {shutdown pull-up, 4u/1u, holds GATE at VIN while ENH is low, in shutdown and for the hold after an enable} 60 160 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 -120 0 0 {name=CW1 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 600 -150 0 1 {name=l13 lab=GATE}
C {lab_pin.sym} 600 -90 0 1 {name=l14 lab=VIN}
T {wire-load estimate, gate bus across MP} 630 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 600 30 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 0 0 1 {name=l15 lab=ISNS}
C {lab_pin.sym} 600 60 0 1 {name=l16 lab=VIN}
T {wire-load estimate, ISNS to the buffer} 630 30 0 0 0.25 0.25 {}
T {Overshoot sink. MTOP in ldo_bgea lifts DET only while EAOUT is pinned near VIN, that is while the EA has cut MP.} -300 300 0 0 0.25 0.25 {}
T {DET is the one weak node, and held low it turns the sink off, so gmin stepping passes with the sink off.} -300 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 450 0 0 {name=MB l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} -20 450 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 20 480 0 1 {name=l19 lab=BIAS}
C {lab_pin.sym} 20 450 0 1 {name=l20 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 450 0 0 {name=MBN l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 420 0 1 {name=l21 lab=BIAS}
C {lab_pin.sym} 220 450 0 0 {name=l22 lab=BIAS}
C {lab_pin.sym} 260 480 0 1 {name=l23 lab=GND}
C {lab_pin.sym} 260 450 0 1 {name=l24 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 450 0 0 {name=MREF l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 420 0 1 {name=l25 lab=DET}
C {lab_pin.sym} 460 450 0 0 {name=l26 lab=BIAS}
C {lab_pin.sym} 500 480 0 1 {name=l27 lab=GND}
C {lab_pin.sym} 500 450 0 1 {name=l28 lab=GND}
T {trip reference: PB / 128 into MBN, and half of that (4 nA at tt) against MTOP} 60 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 450 0 0 {name=MDOFF l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 420 0 1 {name=l29 lab=DET}
C {lab_pin.sym} 700 450 0 0 {name=l30 lab=ENB}
C {lab_pin.sym} 740 480 0 1 {name=l31 lab=GND}
C {lab_pin.sym} 740 450 0 1 {name=l32 lab=GND}
T {DET low in shutdown} 760 500 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 650 0 0 {name=MIP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l33 lab=VIN}
C {lab_pin.sym} -20 650 0 0 {name=l34 lab=DET}
C {lab_pin.sym} 20 680 0 1 {name=l35 lab=N1}
C {lab_pin.sym} 20 650 0 1 {name=l36 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MIN l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l37 lab=N1}
C {lab_pin.sym} -20 800 0 0 {name=l38 lab=DET}
C {lab_pin.sym} 20 830 0 1 {name=l39 lab=GND}
C {lab_pin.sym} 20 800 0 1 {name=l40 lab=GND}
T {inverter with a strong PMOS: it switches near 2.1 V, so DET has less far to fall when the EA lets go} 60 710 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 650 0 0 {name=MON l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 620 0 1 {name=l41 lab=VIN}
C {lab_pin.sym} 460 650 0 0 {name=l42 lab=N1}
C {lab_pin.sym} 500 680 0 1 {name=l43 lab=SG}
C {lab_pin.sym} 500 650 0 1 {name=l44 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 800 0 0 {name=MOFF l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 770 0 1 {name=l45 lab=SG}
C {lab_pin.sym} 460 800 0 0 {name=l46 lab=N1}
C {lab_pin.sym} 500 830 0 1 {name=l47 lab=GND}
C {lab_pin.sym} 500 800 0 1 {name=l48 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=MSINK l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 1 {name=l49 lab=VOUT}
C {lab_pin.sym} 700 800 0 0 {name=l50 lab=SG}
C {lab_pin.sym} 740 830 0 1 {name=l51 lab=GND}
C {lab_pin.sym} 740 800 0 1 {name=l52 lab=GND}
T {sink, gate at VIN while on: 0.58 mA at ff_hot to 0.79 mA at ss_cold (3.3 V, VOUT 1.8 V)} 60 880 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 450 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 420 0 1 {name=l53 lab=DET}
C {lab_pin.sym} 1000 480 0 1 {name=l54 lab=GND}
T {wire-load estimate, DET from the core} 1030 450 0 0 0.25 0.25 {}
