# LDO hard macro, 1.80 V 20 mA, IHP SG13G2

This macro is a low-quiescent-current linear regulator for an always-on sensor hub. It makes a trimmed
1.80 V rail of up to 20 mA from a 2.5 to 3.3 V input, on an off-chip 1 uF ceramic capacitor, and draws
a few microamps with no load. A Brokaw bandgap cell is at the same time the reference and the error
amplifier. Its output drives an adaptive-impedance buffer, which drives the gate of an sg13_hv PMOS pass
device, and an rhigh string with five trim segments closes the loop onto the output capacitor.

At no load only the string discharges the output, so a sink beside the pass device pulls VOUT back
while the error amplifier holds the pass device off. In shutdown a switch opens the Brokaw tail, so that
the divider keeps the ratio of a charged output and an enable does not start from a low VFB. The EN
input has hysteresis and thresholds near 1 V, so it takes 1.8 V logic at any VIN, and after each enable
MU holds the pass gate at VIN for 4 to 8 us while the core settles, so a short enable cannot charge an
output that is already in regulation.

```
 VIN ──────┬───────────────┬──────────────────────────────┬──────────
           │               │                              │
      ldo_enable      ldo_startup ─ KICK ─┐          ldo_pass
      EN ─► ENB, ENA,  ▲      ▲           ▼          MP, 1:2000 sense
            ENH        PB     VFB    ┌──────────┐ GATE    │
                                     │ ldo_core ├────────►│
               VFB ─────────────────►│ bgea     │◄─ ISNS ─┤
               VSNS ────────────────►│ buffer   │         ├──► VOUT, 1 uF + ESR
                                     └──────────┘         │
               ldo_divider (rhigh, TRIM4..TRIM0) ◄─ VSNS ─┘
                 └──► VFB
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 2.5 to 3.3 V | input |
| VOUT | output | 1.80 V | regulated output, 0 to 20 mA, 1 uF with 10 to 100 mohm ESR off chip |
| GND | supply | 0 V | ground and substrate |
| EN | input | 1.8 V logic or VIN level | high enables, low shuts the regulator down; it must be driven. Thresholds with hysteresis near 1 V, which rise with VIN (see the datasheet's Enable section) |
| TRIM4 to TRIM0 | input | VIN level, static | trim code, TRIM4 is the MSB, code 16 is mid-scale |

SPICE names the trim bus TRIM4 to TRIM0, because ngspice reads brackets in a vector name as an index.

## Results

Every figure below comes from one run of `signoff run signoff/ldo.toml` on the circuit of commit
7ec8e81 (the configuration that `make check` runs; it ended SIGNOFF PASS), with the core (ldo_bgea and
ldo_buffer) simulated from its extracted layout and the other blocks from their schematics with
estimated wire loads. The corners are tt (2.5 V, 27 C), ss_cold (ss, 2.5 V, -40 C, passives and HBT wcs)
and ff_hot (ff, 3.3 V, 85 C, bcs). Every row is met, every planted fault is caught, and the lock check
passed against the locked limits beside the checkout. The datasheet (`doc/datasheet.rst`) gives the same
rows with the figures a user of an LDO looks for.

| Row | Limit | Worst, extracted core | Where |
|---|---|---|---|
| Output after trim, 27 C, 2.5 V, 1 mA | 9 mV or less | 2.36 mV | tt |
| Output after trim, 40 fixed-seed mismatch samples | 9 mV or less | 2.87 mV | tt, sample 22 |
| Output after one trim, over temperature, supply and load | 2.5% or less | 0.97% | ss_cold |
| No-load quiescent current | 8 uA or less (stretch 5 uA) | 3.73 uA | tt |
| Loop phase margin, 10 uA to 20 mA, 10 and 100 mohm ESR | 45 degrees or more | 61.0 degrees | ss_cold, 10 mA |
| Load-step undershoot, 0.1 to 20 mA in 1 us | 100 mV or less | 17.7 mV | ff_hot |
| Load-step overshoot, 20 to 0.1 mA in 1 us | 100 mV or less | 13.7 mV | ff_hot |
| Line regulation at 20 mA, 2.5 to 3.3 V | 8 mV or less | 0.91 mV | ff_hot |
| Start-up, error from 300 us on | 2% or less | 1.22% | tt, no load, 3.3 V |
| Start-up, highest VOUT | 1.95 V or less | 1.838 V | tt, no load, 2.5 V |
| Untrimmed output at mid-code, 1 mA | within 2% | 0.131% | tt |
| Untrimmed output at mid-code, no load and 20 mA | within 4% | 0.61% | ff_hot, 20 mA |
| Model load-step undershoot against the transistors | within 15% | 7.32% | ff_hot, 100 mohm |

The project adds rows of its own, in the same run:

| Row | Limit | Worst, extracted core | Where |
|---|---|---|---|
| npn13G2 VCE during start-up, load step, EN step and VIN dip | 1.2 V or less | 0.82 V | ss_cold, VIN dip |
| EN step at 3.3 V from VOUT of 0 and of 1.8 V, highest VOUT | 1.95 V or less | 1.833 V | ff_hot |
| VIN dip 3.3 to 1.5 V and back, highest VOUT | 1.95 V or less | 1.814 V | tt |
| No-load line step 2.5 to 3.3 V and back, highest VOUT | 1.95 V or less | 1.837 V | ss_cold |
| No-load line step, error 300 us after each edge | 2% or less | 1.19% | tt |
| No-load dip to 1.9 V, highest VOUT | 1.95 V or less | 1.875 V | ss_cold |
| No-load dip to 1.9 V, error 300 us after VIN returns | 2% or less | 0.61% | tt |
| Output short through 20 mohm, largest npn13G2 VCE | 1.2 V or less | 1.062 V | ss_cold, 3.3 V |
| Output short, pass current at its end and its peak from 1 us after the short is applied | 100 mA or less | 62.8 and 69.8 mA | ss_cold, 3.3 V |
| Output short, error 300 us after release and highest VOUT | 2%, 1.95 V | 1.21%, 1.840 V | tt 3.3 V, tt 2.5 V |
| EN toggled twice from a charged output, highest VOUT | 1.95 V or less | 1.821 V | tt, 20 mA |
| EN toggled twice, error 300 us after each enable | 2% or less | 0.08% | ff_hot, no load |
| EN rising and falling thresholds, 2.5 and 3.3 V, no load and 20 mA | 1.17 V or less, 0.63 V or more | 1.088 V, 0.692 V | ss_cold 3.3 V, ff_hot 2.5 V |
| EN hysteresis | 50 mV or more | 72 mV | ss_cold, 2.5 V |
| Supply current at any EN level above the larger of shutdown and enabled, no load | 1 uA or less | 0.09 uA | ff_hot, 2.5 V |
| Shutdown current, EN at 0 V | 100 nA or less | 12.3 nA | ff_hot, 3.3 V |
| VOUT with EN at 1.8 V against EN at VIN | 1 mV or less | 0.0016 mV | ff_hot, 20 mA |
| 20 enables of 20 us every 100 us at 3.3 V, 20 uA: highest VOUT | 1.95 V or less | 1.807 V | ss_cold |
| Same train: VOUT at the last enable edge over the operating point, and error 300 us later | 1.02 or less, 2% | 0.996, 0.002% | ff_hot |
| 20 mA released to an open output: highest VOUT and error 300 us later | 1.95 V, 2% | 1.811 V, 0.28% | ss_cold, ff_hot |
| Current drawn from VOUT held 2% high, no load | 0 or more | 578 uA | ff_hot |
| Start-up at no load, 10 mismatch samples: peak and error | 1.95 V, 2% | 1.877 V, 1.18% | tt |
| EN step, 10 mismatch samples: highest VOUT | 1.95 V or less | 1.873 V | tt, sample 4 |
| EN pulse train, 10 mismatch samples: highest VOUT and last enable edge | 1.95 V, 1.02 | 1.844 V, 0.995 | tt, sample 4 |
| Phase margin at 100 uA, 300 uA and 10 mA, 10 mismatch samples | 45 degrees or more | 61.1 degrees | tt, 10 mA, sample 1 |
| VOUT at each bench's operating point | 1.7 to 1.9 V | 1.788 to 1.810 V | every bench |

With VOUT held 2% high, the string and the overshoot sink together draw 578 uA more than the pass device
passes, so an output left high at no load comes back within the 300 us that the rows allow.

### The drawn core

The core is drawn by `layout/ldo_core.py` from the kit's PCells and fixed cells: a 6 by 6
common-centroid npn13G2 array with Q2 in the centre and a dummy ring, interdigitated mirror and cascodes
with end dummies, and interleaved rppd bars. It measures 100.3 um by 191.2 um (19,177 um2, against a
target of 20,000 um2). `signoff run signoff/ldo_core.toml` signs it off on its own: the kit's DRC, LVS,
an EA gain of at least 35 dB on its extraction, and a planted emitter fault that LVS catches. Our own
check of LU.b and the wide-metal spacing (bench `rules`, rows rule_lu_b and rule_wide_metal, and
`make rules` by hand) finds no violation. The regulator benches simulate `build/layout/ldo_core.spice`,
which is Magic's extraction as `make extract` edits it (the Makefile says how and why).

EAOUT and PB, the two high-impedance nets of the loop, are drawn as quiet nets. Their MOS devices share
strips, each takes the lane next to the devices in its routing channels with an empty lane above, and
their Metal4 spines keep the slots beside them free. C_EA is gone, because the wiring alone had grown
larger than the 38 fF drawn for it. EAOUT now carries 53 fF of wiring (108 fF before), and PB 82 fF
(110 fF). On the extracted core the load step and the phase margin moved as follows (before: the whole
run on commit 49956af, whose circuit is that of bf0c48b; after: the run above).

| Corner | Undershoot, before and after | Overshoot, before and after | Lowest phase margin, before and after |
|---|---|---|---|
| tt | 25.5, 16.2 mV | 19.6, 12.9 mV | 55.1 degrees (300 uA), 61.5 degrees (10 mA) |
| ss_cold | 22.1, 13.9 mV | 17.5, 11.3 mV | 53.2 degrees (100 uA), 61.0 degrees (10 mA) |
| ff_hot | 28.1, 17.7 mV | 20.4, 13.7 mV | 57.3 degrees (300 uA), 63.0 degrees (20 mA) |

The no-load current stayed at 3.73 uA at tt. The search that found the cost, and each attempt, are in
the design failures.

![Drawn core](doc/ldo_core_layout.png)

The planted faults in that run are all caught: the trim bus wired in reverse (trimmed_output,
45.7 mV), Q1 and Q2 exchanged (regulation_corners, 83% at ff_hot), and the load-tracking sink drawn with
ten times its units (load_undershoot, 1.43 V at ff_hot, where the pass device is held fully on). An
emitter strap left off its net is caught by the core's LVS. The two middle faults had stood in the
pending list, because their patched circuits failed to converge at ss_cold with the enable block of the
previous circuit. On the redrawn core they converge and miss there too.

## Behavioural model

`model/ldo.va` is a Verilog-A model of the regulator with the macro's pins, compiled by OpenVAF
(`make model`). It follows the circuit block by block: the string with its trim code and feed-forward
capacitor, the Brokaw amplifier as a transconductance with its output conductance and the capacitance
on EAOUT, Cc into the cascode source, the buffer's PMOS input on its degeneration and the NMOS mirror
with its pole, the diode MD, the follower, the load-tracking sink and the current limit on GATE, the
gate charge, the pass device from weak inversion to triode, the overshoot sink, and the supply current
of each block against VIN and temperature.

The bench `model` (`benches/model.py`) fits every parameter at the corner it runs at, from block
benches of the same extracted netlist (`benches/model/*.sp`, through `model/fit.py`), and then runs the
sign-off load-step deck on the model and on the transistors. The model's undershoot is within 6.1% at
tt, 2.9% at ss_cold and 7.3% at ff_hot (the run above). The amplifier's output current is fitted with
EAOUT 0.3 to 1.1 V below VIN, the span the loop uses, because below that MCLAMP conducts from PB and
had doubled the fitted output conductance at ff_hot (see the design failures). The tracking-sink fault
moved the fitted share of the sense current from 0.53 to 5.36 at ff_hot and the model's undershoot there
from 29.8 to 44 mV (`signoff sim signoff/ldo.toml model` on a patched copy of commit 9d7ef0a, before
the redraw; not run again).

## Records

The recorded sweeps that are too long for CI are `make records`. `tools/record.py` writes each under
`records/` with the commit it ran on and whether ldo_bgea and ldo_buffer were simulated from the
extracted layout or from their schematics, and it refuses to run on uncommitted changes outside
`records/`. Every record below was made on the redrawn core. Commits 7ec8e81, 6b85a77, 63717bf and
4c76049 differ only in the record tools and the records, so they describe the same circuit.

| Record | Target | Commit | Core | Main figures |
|---|---|---|---|---|
| `trim_300.txt` | `make record-trim-300` | 6b85a77 | extracted | 300 of 300 samples trimmed, worst 3.32 mV (sample 152), codes 1 to 27, untrimmed sigma 1.37% |
| `crossings.txt` | `make record-crossings` | 7ec8e81 | extracted for the regulator benches, schematic for the block benches | every row met at every crossing, lowest phase margin 60.5 degrees (ff with wcs passives), highest start-up peak 1.901 V (same), untrimmed error 2.11% at most |
| `pm_sweep.txt` | `make record-pm-sweep` | 63717bf | extracted | ss_cold, ten loads a decade from 10 uA to 20 mA, both ESRs: lowest 60.95 degrees nominal and 60.47 degrees over 10 samples, both at 10 mA |
| `load_sweep.txt` | `make record-load-sweep` | 63717bf | extracted | EAOUT from 0.19 to 1.16 V below VIN between no load and 20 mA over the corners |
| `bgea_temp.txt`, `bgea_ac.txt` | `make record-bgea-temp`, `make record-bgea-ac` | 63717bf | schematic (block benches of ldo_bgea) | VB over temperature, EA gain and poles |
| `model_load_grid.txt` | `make record-model` | 63717bf | model fitted on the extracted core | model load steps over loads and ESR at each corner |
| `datasheet_figures.txt`, `curve_*.txt` | `make record-datasheet` | 4c76049 | extracted | the datasheet's figures and curves, and the plots under `doc/` |

The crossings are ff at 2.5 V, ss at 85 C, ff at -40 C, sf and fs at 27 C, and MOS ss with passives
and HBT bcs, MOS ff with them wcs. One figure there has no value: at ff and -40 C the start-up block
bench finds no PB current up to its 1 uA ramp that halves the kick, because the kick there stops on VFB
first. It stands in `signoff/pending`, and the regulator's start-up rows are met at that crossing.

The trim and model benches are command benches, and signoff's own line under their records names every
block as schematic, because such a bench reads its netlist itself. The cells file that they include
first holds the extracted ldo_core, and ngspice ignores the later hierarchical definition (its log says
"redefinition of .subckt ldo_core, ignored"), so the record tools read the core from that file.

The review cases and what became of them are in `doc/design_review.rst`, and every
failure met while building, with its cause and fix, is in `doc/failures.rst`.

## Set-up

The project needs these tools, which the machine image provides:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with its shared library, xschem, OpenVAF, and the IHP SG13G2 kit under `$PDK_ROOT`.
- KLayout with its Python module, and Magic and Netgen for the core's extraction.
- Python 3 with numpy, and pytest for the tests. The plots of `make record-datasheet` also need
  matplotlib (`python3 -m pip install matplotlib`), which CI does not use.

Two commands do the rest:

```
make          # netlists, step table, layout, the model, and the typical-corner regulation and iq benches
make check    # the test command of CI: builds from source and the core's layout, runs the Python tests,
              # the own rule check and signoff run
```

`.ci/run` installs what it uses and calls `make check`. The recorded sweeps that are too long for CI
are `make records`; their results are the small tables under `records/` (see Records above).

## Where things are

| Folder | Contents |
|---|---|
| `xschem/` | the leaf schematics, one block a file, and the scripts that typed out the regular ones |
| `spice/` | the hand-written levels above them, one a file: ldo_core, ldo_loop and ldo |
| `benches/` | the ngspice testbenches of the sign-off rows, and the trim bench |
| `benches/blocks/` | block benches, run by the recorded make targets and while designing |
| `benches/model/` | the block benches that the model's parameters are fitted from, and the model's grid deck |
| `benches/datasheet/` | benches of the datasheet's figures and curves, run by `make record-datasheet` |
| `model/` | the Verilog-A model, its parameter fit and the ngspice runner that the model bench uses |
| `layout/` | the drawing script of the core, its picture, and our own LU.b and wide-metal check |
| `ldo_trim/` | the production trim (numpy) and the generator of its step table |
| `signoff/` | the sign-off configurations of the regulator and of the drawn core, the locked limits and the pending list |
| `tests/` | tests of the trim, the rule check and the record summaries, with their cases, and the planted faults |
| `tools/` | the record runner, its summaries, the datasheet tables and plots, and the model's grid |
| `doc/` | the datasheet and its plots, the design review and the design failures |

## Open items

Every row that is not met yet, and every part of the specification that is not built yet, stands in
`signoff/pending` with its reason. CI prints that list at the end of its run.
