v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/place_buffer.py. Adaptive-impedance buffer. MI takes the EA's signal against VIN and sinks it from GATE through MN1 and MN2,
while the diode MD returns it, so MP runs as a 500:1 mirror of MD and GATE sees about 1/gm.
MN4 adds half the sense current (load tracking), and MN6 against RLIM sets the current limit.} -400 -520 0 0 0.35 0.35 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=GND}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=EAOUT}
C {opin.sym} -400 -340 0 0 {name=p4 lab=GATE}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=ISNS}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=NB}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MEN l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=SWITCHED}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VIN}
T {enable switch, 4u/1u, opens the input branch while ENB is high} 60 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=RD w=0.5e-6 l=20e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -180 0 1 {name=l5 lab=SWITCHED}
C {lab_pin.sym} 0 -120 0 1 {name=l6 lab=DEGEN}
T {degeneration, rppd 0.5u x 20u, about 10 kOhm (40 mV at 20 mA)} 60 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MI l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=DEGEN}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=EAOUT}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=MIRROR}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=VIN}
T {input, 2u/1u, source at VIN: EAOUT tracks VIN at constant load.
VIN - EAOUT is 0.19 V at no load (ff_hot), 1.15 V at 20 mA (ss_cold)} 60 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MN1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l11 lab=MIRROR}
C {lab_pin.sym} -20 150 0 0 {name=l12 lab=MIRROR}
C {lab_pin.sym} 20 180 0 1 {name=l13 lab=GND}
C {lab_pin.sym} 20 150 0 1 {name=l14 lab=GND}
T {input mirror diode, one 1u/2u unit} 60 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MEA l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=MIRROR}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=ENB}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=GND}
C {lab_pin.sym} 20 300 0 1 {name=l18 lab=GND}
T {shutdown pull-down} 60 280 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=MD l=1u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l19 lab=VIN}
C {lab_pin.sym} 480 -300 0 0 {name=l20 lab=GATE}
C {lab_pin.sym} 520 -270 0 1 {name=l21 lab=GATE}
C {lab_pin.sym} 520 -300 0 1 {name=l22 lab=VIN}
T {gate diode, 2.4u/1u = MP / 500: GATE sees 1/gm of MD at every load,
and MP mirrors 500 times its current} 560 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -150 0 0 {name=MF l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l23 lab=VIN}
C {lab_pin.sym} 480 -150 0 0 {name=l24 lab=EAOUT}
C {lab_pin.sym} 520 -120 0 1 {name=l25 lab=GATE}
C {lab_pin.sym} 520 -150 0 1 {name=l26 lab=GND}
T {follower, 4u/1u, conducts only with GATE well below EAOUT:
heavy load and load release} 560 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=ML l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l27 lab=VIN}
C {lab_pin.sym} 480 0 0 0 {name=l28 lab=LIMIT}
C {lab_pin.sym} 520 30 0 1 {name=l29 lab=GATE}
C {lab_pin.sym} 520 0 0 1 {name=l30 lab=VIN}
T {current-limit pull-up, 2 x 5u/1u} 560 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 150 0 0 {name=MN2 l=2u w=10u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l31 lab=GATE}
C {lab_pin.sym} 480 150 0 0 {name=l32 lab=MIRROR}
C {lab_pin.sym} 520 180 0 1 {name=l33 lab=GND}
C {lab_pin.sym} 520 150 0 1 {name=l34 lab=GND}
T {input mirror output, 10 units: 1:10 onto GATE} 560 130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -300 0 0 {name=MN3 l=2u w=10u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l35 lab=ISNS}
C {lab_pin.sym} 980 -300 0 0 {name=l36 lab=ISNS}
C {lab_pin.sym} 1020 -270 0 1 {name=l37 lab=GND}
C {lab_pin.sym} 1020 -300 0 1 {name=l38 lab=GND}
T {sense diode, 10 units of 1u/2u} 1060 -320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -150 0 0 {name=MN4 l=2u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 1 {name=l39 lab=GATE}
C {lab_pin.sym} 980 -150 0 0 {name=l40 lab=ISNS}
C {lab_pin.sym} 1020 -120 0 1 {name=l41 lab=GND}
C {lab_pin.sym} 1020 -150 0 1 {name=l42 lab=GND}
T {load-tracking sink, 5 units: half the sense current,
sense loop gain 0.12 to 0.21} 1060 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MN6 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l43 lab=LIMIT}
C {lab_pin.sym} 980 0 0 0 {name=l44 lab=ISNS}
C {lab_pin.sym} 1020 30 0 1 {name=l45 lab=GND}
C {lab_pin.sym} 1020 0 0 1 {name=l46 lab=GND}
T {limit copy, 1 unit: a tenth of the sense current} 1060 -20 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=MES l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l47 lab=ISNS}
C {lab_pin.sym} 980 150 0 0 {name=l48 lab=ENB}
C {lab_pin.sym} 1020 180 0 1 {name=l49 lab=GND}
C {lab_pin.sym} 1020 150 0 1 {name=l50 lab=GND}
T {shutdown pull-down} 1060 130 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1500 -150 0 0 {name=RLIM w=1e-6 l=150e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -180 0 1 {name=l51 lab=VIN}
C {lab_pin.sym} 1500 -120 0 1 {name=l52 lab=LIMIT}
T {limit pull-up, rhigh 1u x 150u, about 220 kOhm: ML starts to conduct near 3 uA
of limit copy (30 uA of ISNS). A resistor, so the limit never rests on the core's bias} 1560 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 150 0 0 {name=MNB l=8u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 120 0 1 {name=l53 lab=EAOUT}
C {lab_pin.sym} 1480 150 0 0 {name=l54 lab=NB}
C {lab_pin.sym} 1520 180 0 1 {name=l55 lab=GND}
C {lab_pin.sym} 1520 150 0 1 {name=l56 lab=GND}
T {EAOUT pull-down, 0.3u/8u, about 10 nA: brings EAOUT low
while the kick lifts NB, so the buffer turns MP on} 1560 130 0 0 0.25 0.25 {}
