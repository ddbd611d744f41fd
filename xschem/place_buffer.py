#!/usr/bin/env python3
"""Type out xschem/ldo_buffer.sch with every lab_pin on its symbol pin: python3 xschem/place_buffer.py xschem/ldo_buffer.sch"""
import sys

dev = []


def mos(kind, name, x, y, w, l, ng, d, g, s, b, note):
    sym = f"sg13g2_pr/sg13_hv_{kind}.sym"
    top, bot = (d, s) if kind == "nmos" else (s, d)
    dev.append((sym, name, x, y, f"l={l} w={w} ng={ng} m=1 model=sg13_hv_{kind} spiceprefix=X",
                [(x+20, y-30, top, "0 1"), (x-20, y, g, "0 0"), (x+20, y+30, bot, "0 1"), (x+20, y, b, "0 1")], note))


def two(sym, name, x, y, attrs, p, m, note):
    dev.append((sym, name, x, y, attrs, [(x, y-30, p, "0 1"), (x, y+30, m, "0 1")], note))


# input stage
mos("pmos", "MEN", 0, -300, "4u", "1u", 1, "SWITCHED", "ENB", "VIN", "VIN", "enable switch, 4u/1u, opens the input branch while ENB is high")
two("sg13g2_pr/rppd.sym", "RD", 0, -150, "w=0.5e-6 l=20e-6 model=rppd body=GND spiceprefix=X b=0 m=1", "SWITCHED", "DEGEN",
    "degeneration, rppd 0.5u x 20u, about 10 kOhm (40 mV at 20 mA)")
mos("pmos", "MI", 0, 0, "2u", "1u", 1, "MIRROR", "EAOUT", "DEGEN", "VIN",
    "input, 2u/1u, source at VIN: EAOUT tracks VIN at constant load.\nVIN - EAOUT is 0.19 V at no load (ff_hot), 1.15 V at 20 mA (ss_cold)")
mos("nmos", "MN1", 0, 150, "1u", "2u", 1, "MIRROR", "MIRROR", "GND", "GND", "input mirror diode, one 1u/2u unit")
mos("nmos", "MEA", 0, 300, "1u", "1u", 1, "MIRROR", "ENB", "GND", "GND", "shutdown pull-down")

# gate node
mos("pmos", "MD", 500, -300, "2.4u", "1u", 1, "GATE", "GATE", "VIN", "VIN",
    "gate diode, 2.4u/1u = MP / 500: GATE sees 1/gm of MD at every load,\nand MP mirrors 500 times its current")
mos("nmos", "MF", 500, -150, "4u", "1u", 1, "VIN", "EAOUT", "GATE", "GND",
    "follower, 4u/1u, conducts only with GATE well below EAOUT:\nheavy load and load release")
mos("pmos", "ML", 500, 0, "10u", "1u", 2, "GATE", "LIMIT", "VIN", "VIN", "current-limit pull-up, 2 x 5u/1u")
mos("nmos", "MN2", 500, 150, "10u", "2u", 10, "GATE", "MIRROR", "GND", "GND", "input mirror output, 10 units: 1:10 onto GATE")

# sense path
mos("nmos", "MN3", 1000, -300, "10u", "2u", 10, "ISNS", "ISNS", "GND", "GND", "sense diode, 10 units of 1u/2u")
mos("nmos", "MN4", 1000, -150, "5u", "2u", 5, "GATE", "ISNS", "GND", "GND",
    "load-tracking sink, 5 units: half the sense current,\nsense loop gain 0.12 to 0.21")
mos("nmos", "MN6", 1000, 0, "1u", "2u", 1, "LIMIT", "ISNS", "GND", "GND", "limit copy, 1 unit: a tenth of the sense current")
mos("nmos", "MES", 1000, 150, "1u", "1u", 1, "ISNS", "ENB", "GND", "GND", "shutdown pull-down")

# limit reference and static sinks
two("sg13g2_pr/rhigh.sym", "RLIM", 1500, -150, "w=1e-6 l=150e-6 model=rhigh body=GND spiceprefix=X b=0 m=1", "VIN", "LIMIT",
    "limit pull-up, rhigh 1u x 150u, about 220 kOhm: ML starts to conduct near 3 uA\nof limit copy (30 uA of ISNS). A resistor, so the limit never rests on the core's bias")
mos("nmos", "MNB", 1500, 150, "0.3u", "8u", 1, "EAOUT", "NB", "GND", "GND",
    "EAOUT pull-down, 0.3u/8u, about 10 nA: brings EAOUT low\nwhile the kick lifts NB, so the buffer turns MP on")

out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
       "T {Typed out by xschem/place_buffer.py. Adaptive-impedance buffer. MI takes the EA's signal against VIN and sinks it from GATE through MN1 and MN2,"
       "\nwhile the diode MD returns it, so MP runs as a 500:1 mirror of MD and GATE sees about 1/gm."
       "\nMN4 adds half the sense current (load tracking), and MN6 against RLIM sets the current limit.} -400 -520 0 0 0.35 0.35 {}"]
ports = [("iopin", "VIN"), ("iopin", "GND"), ("ipin", "EAOUT"), ("opin", "GATE"), ("ipin", "ISNS"), ("ipin", "NB"), ("ipin", "ENB")]
for i, (k, n) in enumerate(ports):
    out.append(f"C {{{k}.sym}} -400 {-400 + 20 * i} 0 0 {{name=p{i+1} lab={n}}}")
label = 1
for sym, name, x, y, attrs, pins, note in dev:
    out.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name} {attrs}}}")
    for px, py, net, rot in pins:
        out.append(f"C {{lab_pin.sym}} {px} {py} {rot} {{name=l{label} lab={net}}}")
        label += 1
    out.append(f"T {{{note}}} {x + 60} {y - 20} 0 0 0.25 0.25 {{}}")
open(sys.argv[1], "w").write("\n".join(out) + "\n")
