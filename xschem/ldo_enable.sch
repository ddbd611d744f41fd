v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Enable input. MIN against a weak PMOS load from VIN gives a trip point near 1 V for 1.8 V logic, which rises with VIN,
and the load that ENA removes gives the hysteresis. ENB and ENA switch together, and ENH releases MU in ldo_pass
only once the core has settled, so a short enable cannot pull GATE down.} -300 -300 0 0 0.35 0.35 {}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -140 0 0 {name=p2 lab=GND}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=EN}
C {opin.sym} -300 -100 0 0 {name=p4 lab=ENB}
C {opin.sym} -300 -80 0 0 {name=p5 lab=ENA}
C {opin.sym} -300 -60 0 0 {name=p6 lab=ENH}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MLD1 l=400u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=GND}
C {lab_pin.sym} 20 -120 0 1 {name=l3 lab=X}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VIN}
T {standing load, 0.5u/400u: 59 nA at 2.5 V and 114 nA at 3.3 V (tt), sets the falling threshold} 60 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -30 0 0 {name=MLD2 l=600u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} -20 -30 0 0 {name=l6 lab=GND}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=XL}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=VIN}
T {hysteresis load, 0.5u/600u, about two thirds of MLD1: added while ENA is low, so it raises the rising threshold} 60 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 90 0 0 {name=MSW l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 60 0 1 {name=l9 lab=XL}
C {lab_pin.sym} -20 90 0 0 {name=l10 lab=ENA}
C {lab_pin.sym} 20 120 0 1 {name=l11 lab=X}
C {lab_pin.sym} 20 90 0 1 {name=l12 lab=VIN}
T {hysteresis switch} 60 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 210 0 0 {name=MIN l=34u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l13 lab=X}
C {lab_pin.sym} -20 210 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 20 240 0 1 {name=l15 lab=GND}
C {lab_pin.sym} 20 210 0 1 {name=l16 lab=GND}
T {EN input, 1u/34u: near its zero-temperature-coefficient point at these currents, so it trips at 0.77 to 1.09 V
rising and 0.69 to 1.00 V falling over the corners at 2.5 and 3.3 V} 60 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -150 0 0 {name=MAP l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l17 lab=VIN}
C {lab_pin.sym} 580 -150 0 0 {name=l18 lab=X}
C {lab_pin.sym} 620 -120 0 1 {name=l19 lab=N1}
C {lab_pin.sym} 620 -150 0 1 {name=l20 lab=VIN}
T {starved inverter, 0.5u/20u both: X passes its threshold slowly on a slow EN, so the through-current
is kept below 0.2 uA} 660 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -30 0 0 {name=MAN l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -60 0 1 {name=l21 lab=N1}
C {lab_pin.sym} 580 -30 0 0 {name=l22 lab=X}
C {lab_pin.sym} 620 0 0 1 {name=l23 lab=GND}
C {lab_pin.sym} 620 -30 0 1 {name=l24 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 90 0 0 {name=MBP l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 60 0 1 {name=l25 lab=VIN}
C {lab_pin.sym} 580 90 0 0 {name=l26 lab=N1}
C {lab_pin.sym} 620 120 0 1 {name=l27 lab=ENB}
C {lab_pin.sym} 620 90 0 1 {name=l28 lab=VIN}
T {slow hv inverters, 1u/4u over 0.5u/4u: the Schmitt snaps in tens of nanoseconds, and edges that
fast on ENB and ENA stopped transients at a disable (timestep too small on a Q1 unit), so they switch
the core over about 0.2 us, as a 1 us EN edge did before} 660 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 210 0 0 {name=MBN l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 180 0 1 {name=l29 lab=ENB}
C {lab_pin.sym} 580 210 0 0 {name=l30 lab=N1}
C {lab_pin.sym} 620 240 0 1 {name=l31 lab=GND}
C {lab_pin.sym} 620 210 0 1 {name=l32 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 330 0 0 {name=MCP l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 300 0 1 {name=l33 lab=VIN}
C {lab_pin.sym} 580 330 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 620 360 0 1 {name=l35 lab=ENA}
C {lab_pin.sym} 620 330 0 1 {name=l36 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 450 0 0 {name=MCN l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l37 lab=ENA}
C {lab_pin.sym} 580 450 0 0 {name=l38 lab=ENB}
C {lab_pin.sym} 620 480 0 1 {name=l39 lab=GND}
C {lab_pin.sym} 620 450 0 1 {name=l40 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 900 210 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 900 180 0 1 {name=l41 lab=ENB}
C {lab_pin.sym} 900 240 0 1 {name=l42 lab=GND}
T {wire-load estimate, ENB to every block} 930 210 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 900 450 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 420 0 1 {name=l43 lab=ENA}
C {lab_pin.sym} 900 480 0 1 {name=l44 lab=GND}
T {wire-load estimate, ENA to the core} 930 450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -150 0 0 {name=MDP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l45 lab=VIN}
C {lab_pin.sym} 1180 -150 0 0 {name=l46 lab=ENA}
C {lab_pin.sym} 1220 -120 0 1 {name=l47 lab=D}
C {lab_pin.sym} 1220 -150 0 1 {name=l48 lab=VIN}
T {hold timer: MDN, 0.5u/400u, discharges MDC, a 10u/20u MOS capacitor, for 4 to 8 us after ENA rises,
and MDP recharges it at once when ENA falls. D sits at 0 V in regulation, where gmin stepping also puts it.} 1260 -170 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -30 0 0 {name=MDN l=400u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -60 0 1 {name=l49 lab=D}
C {lab_pin.sym} 1180 -30 0 0 {name=l50 lab=ENA}
C {lab_pin.sym} 1220 0 0 1 {name=l51 lab=GND}
C {lab_pin.sym} 1220 -30 0 1 {name=l52 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 90 0 0 {name=MDC l=20u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 60 0 1 {name=l53 lab=GND}
C {lab_pin.sym} 1180 90 0 0 {name=l54 lab=D}
C {lab_pin.sym} 1220 120 0 1 {name=l55 lab=GND}
C {lab_pin.sym} 1220 90 0 1 {name=l56 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 210 0 0 {name=MEP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 180 0 1 {name=l57 lab=VIN}
C {lab_pin.sym} 1180 210 0 0 {name=l58 lab=D}
C {lab_pin.sym} 1220 240 0 1 {name=l59 lab=ENH}
C {lab_pin.sym} 1220 210 0 1 {name=l60 lab=VIN}
T {ENH, the delayed ENA, to MU} 1260 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 330 0 0 {name=MEN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 300 0 1 {name=l61 lab=ENH}
C {lab_pin.sym} 1180 330 0 0 {name=l62 lab=D}
C {lab_pin.sym} 1220 360 0 1 {name=l63 lab=GND}
C {lab_pin.sym} 1220 330 0 1 {name=l64 lab=GND}
C {sg13g2_pr/cap_cpara.sym} 1500 330 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 300 0 1 {name=l65 lab=ENH}
C {lab_pin.sym} 1500 360 0 1 {name=l66 lab=GND}
T {wire-load estimate, ENH to ldo_pass} 1530 330 0 0 0.25 0.25 {}
