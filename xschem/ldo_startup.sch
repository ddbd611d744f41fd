v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up kick. MKICK sources the kick through MBLOCK into KICK while RUN is low and ENB is low.
MVFB steals it once VFB passes about 0.8 V, and MSENSE lifts RUN once the Brokaw cell runs.} -400 -420 0 0 0.35 0.35 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=GND}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=PB}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=VFB}
C {opin.sym} -400 -220 0 0 {name=p5 lab=KICK}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MKSW l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=RUN}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=KA}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VIN}
T {kick switch, 1u/0.5u: a small gate keeps RUN from following a VIN ramp} 60 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MKICK l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=KA}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=KSRC}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=VIN}
T {kick source, 0.5u/50u, off while ENB is high: 0.45 uA at 2.5 V, 0.9 uA at 3.3 V} 60 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MBLOCK l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=KSRC}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=KSRC}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=KICK}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=GND}
T {diode into KICK, blocks the NB line's current once KSRC is low} 60 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MVFB l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l13 lab=KSRC}
C {lab_pin.sym} -20 150 0 0 {name=l14 lab=VFB}
C {lab_pin.sym} 20 180 0 1 {name=l15 lab=GND}
C {lab_pin.sym} 20 150 0 1 {name=l16 lab=GND}
T {VFB release, 1u/4u: the kick halves at VFB 0.71 V and is gone by 0.77 V (tt)} 60 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MRSW l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l53 lab=VIN}
C {lab_pin.sym} 580 -300 0 0 {name=l54 lab=RUN}
C {lab_pin.sym} 620 -270 0 1 {name=l55 lab=RA}
C {lab_pin.sym} 620 -300 0 1 {name=l56 lab=VIN}
T {reference switch, 1u/0.5u, opens with MKSW} 660 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -150 0 0 {name=MREF l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l17 lab=RA}
C {lab_pin.sym} 580 -150 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 620 -120 0 1 {name=l19 lab=REF}
C {lab_pin.sym} 620 -150 0 1 {name=l20 lab=VIN}
T {release reference, 0.5u/100u: half of MKICK} 660 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MREFD l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=REF}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=REF}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=GND}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 150 0 0 {name=MREFS l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l25 lab=REFX}
C {lab_pin.sym} 780 150 0 0 {name=l26 lab=REF}
C {lab_pin.sym} 820 180 0 1 {name=l27 lab=GND}
C {lab_pin.sym} 820 150 0 1 {name=l28 lab=GND}
T {3:1 mirror, about 0.1 uA on RUN at tt, 2.5 V:
the Brokaw cell at 40% of its current (PB copy 1:4) lifts RUN, 80% at 3.3 V} 660 20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MGATE l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l29 lab=RUN}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=KSRC}
C {lab_pin.sym} 820 30 0 1 {name=l31 lab=REFX}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=GND}
T {holds RUN down only while the kick reaches KICK} 860 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -150 0 0 {name=MSENSE l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l33 lab=VIN}
C {lab_pin.sym} 1180 -150 0 0 {name=l34 lab=PB}
C {lab_pin.sym} 1220 -120 0 1 {name=l35 lab=RUN}
C {lab_pin.sym} 1220 -150 0 1 {name=l36 lab=VIN}
T {Brokaw sense, 16u/1u in 2 fingers: one quarter of the 64u/1u PB diode, 0.25 uA at nominal} 1260 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MLEAK l=400u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l37 lab=RUN}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=VFB}
C {lab_pin.sym} 1220 30 0 1 {name=l39 lab=GND}
C {lab_pin.sym} 1220 0 0 1 {name=l40 lab=VIN}
T {RUN pull-down, 0.5u/400u: 11 nA in regulation (tt, 2.5 V),
strong once VFB is low, so a dead core with VFB low is kicked again} 1260 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 150 0 0 {name=MRESET l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 1 {name=l41 lab=RUN}
C {lab_pin.sym} 1180 150 0 0 {name=l42 lab=ENB}
C {lab_pin.sym} 1220 180 0 1 {name=l43 lab=GND}
C {lab_pin.sym} 1220 150 0 1 {name=l44 lab=GND}
T {shutdown clears RUN, so every enable starts with the kick armed} 1260 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MOFF l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l49 lab=KSRC}
C {lab_pin.sym} -20 300 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 20 330 0 1 {name=l51 lab=GND}
C {lab_pin.sym} 20 300 0 1 {name=l52 lab=GND}
T {shutdown ties KSRC to ground, so no node floats between off devices
(that stalls the operating point at -40 C)} 60 280 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 300 0 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l45 lab=KICK}
C {lab_pin.sym} 300 30 0 1 {name=l46 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 300 150 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 120 0 1 {name=l47 lab=RUN}
C {lab_pin.sym} 300 180 0 1 {name=l48 lab=GND}
T {wire-load estimates: KICK to the Brokaw block, RUN local} 330 60 0 0 0.25 0.25 {}
