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
| EN | input | 1.8 V logic or VIN level | high enables, low shuts the regulator down; it must be driven. Thresholds with hysteresis near 1 V, the same at every VIN |
| TRIM4 to TRIM0 | input | VIN level, static | trim code, TRIM4 is the MSB, code 16 is mid-scale |

SPICE names the trim bus TRIM4 to TRIM0, because ngspice reads brackets in a vector name as an index.

## Results

Every figure below comes from one run of `signoff run signoff/ldo.toml` on the circuit of commit
49956af (the configuration that `make check` runs, 20 min 37 s on 8 cores), with the core (ldo_bgea and ldo_buffer) simulated
from its extracted layout and the other blocks from their schematics with estimated wire loads. The
corners are tt (2.5 V, 27 C), ss_cold (ss, 2.5 V, -40 C, passives and HBT wcs) and ff_hot (ff, 3.3 V,
85 C, bcs). Every row is met, and the run ends SIGNOFF OPEN, because two planted faults are not caught
at ss_cold (their patched circuits fail to converge there) and stand in `signoff/pending`. The lock
check passed against the locked limits beside the checkout.
The datasheet (`doc/datasheet.rst`) gives the same rows with the figures a user of an LDO looks for.

| Row | Limit | Worst, extracted core | Where |
|---|---|---|---|
| Output after trim, 27 C, 2.5 V, 1 mA | 9 mV or less | 2.36 mV | tt |
| Output after trim, 40 fixed-seed mismatch samples | 9 mV or less | 3.19 mV | tt, sample 1 |
| Output after one trim, over temperature, supply and load | 2.5% or less | 0.97% | ss_cold |
| No-load quiescent current | 8 uA or less (stretch 5 uA) | 3.73 uA | tt |
| Loop phase margin, 10 uA to 20 mA, 10 and 100 mohm ESR | 45 degrees or more | 53.2 degrees | ss_cold, 100 uA |
| Load-step undershoot, 0.1 to 20 mA in 1 us | 100 mV or less | 28.1 mV | ff_hot |
| Load-step overshoot, 20 to 0.1 mA in 1 us | 100 mV or less | 20.4 mV | ff_hot |
| Line regulation at 20 mA, 2.5 to 3.3 V | 8 mV or less | 0.91 mV | ff_hot |
| Start-up, error from 300 us on | 2% or less | 1.16% | ss_cold, no load, 3.3 V |
| Start-up, highest VOUT | 1.95 V or less | 1.846 V | tt, no load, 2.5 V |
| Untrimmed output at mid-code, 1 mA | within 2% | 0.131% | tt |
| Untrimmed output at mid-code, no load and 20 mA | within 4% | 0.61% | ff_hot, 20 mA |
| Model load-step undershoot against the transistors | within 15% | 7.54% | ff_hot, 100 mohm |

The project adds rows of its own, in the same run:

| Row | Limit | Worst, extracted core | Where |
|---|---|---|---|
| npn13G2 VCE during start-up, load step, EN step and VIN dip | 1.2 V or less | 0.83 V | ss_cold, EN step |
| EN step at 3.3 V from VOUT of 0 and of 1.8 V, highest VOUT | 1.95 V or less | 1.841 V | ff_hot |
| VIN dip 3.3 to 1.5 V and back, highest VOUT | 1.95 V or less | 1.815 V | tt |
| No-load line step 2.5 to 3.3 V and back, highest VOUT | 1.95 V or less | 1.832 V | ss_cold |
| No-load line step, error 300 us after each edge | 2% or less | 1.18% | ss_cold |
| No-load dip to 1.9 V, highest VOUT | 1.95 V or less | 1.879 V | ss_cold |
| No-load dip to 1.9 V, error 300 us after VIN returns | 2% or less | 0.60% | tt |
| Output short through 20 mohm, largest npn13G2 VCE | 1.2 V or less | 1.062 V | ss_cold, 3.3 V |
| Output short, pass current at its end and at its peak | 100 mA or less | 63.2 and 73.3 mA | ss_cold, 3.3 V |
| Output short, error 300 us after release and highest VOUT | 2%, 1.95 V | 1.23%, 1.846 V | ss_cold 3.3 V, tt 2.5 V |
| EN toggled twice from a charged output, highest VOUT | 1.95 V or less | 1.824 V | tt, 20 mA |
| EN toggled twice, error 300 us after each enable | 2% or less | 0.08% | ff_hot, no load |
| EN rising and falling thresholds, 2.5 and 3.3 V, no load and 20 mA | 1.17 V or less, 0.63 V or more | 1.088 V, 0.692 V | ss_cold 3.3 V, ff_hot 2.5 V |
| EN hysteresis | 50 mV or more | 72 mV | ss_cold, 2.5 V |
| Supply current at any EN level above the larger of shutdown and enabled, no load | 1 uA or less | 0.09 uA | ff_hot, 2.5 V |
| Shutdown current, EN at 0 V | 100 nA or less | 12.3 nA | ff_hot, 3.3 V |
| VOUT with EN at 1.8 V against EN at VIN | 1 mV or less | 0.0013 mV | ff_hot, 20 mA |
| 20 enables of 20 us every 100 us at 3.3 V, 20 uA: highest VOUT | 1.95 V or less | 1.808 V | ss_cold |
| Same train: VOUT at the last enable edge over the operating point, and error 300 us later | 1.02 or less, 2% | 0.995, 0.001% | ff_hot |
| 20 mA released to an open output: highest VOUT and error 300 us later | 1.95 V, 2% | 1.817 V, 0.46% | ss_cold |
| Current drawn from VOUT held 2% high, no load | 0 or more | 578 uA | ff_hot |
| Start-up at no load, 10 mismatch samples: peak and error | 1.95 V, 2% | 1.909 V, 1.22% | tt |
| EN step, 10 mismatch samples: highest VOUT | 1.95 V or less | 1.905 V | tt, sample 6 |
| EN pulse train, 10 mismatch samples: highest VOUT and last enable edge | 1.95 V, 1.02 | 1.871 V, 0.993 | tt |
| Phase margin at 100 uA, 300 uA and 10 mA, 10 mismatch samples | 45 degrees or more | 54.8 degrees | tt, 300 uA, sample 10 |
| VOUT at each bench's operating point | 1.7 to 1.9 V | 1.788 to 1.810 V | every bench |

With VOUT held 2% high, the string and the overshoot sink together draw 578 uA more than the pass device
passes, so an output left high at no load comes back within the 300 us that the rows allow.

The core is drawn by `layout/ldo_core.py` from the kit's PCells and fixed cells: a 6 by 6
common-centroid npn13G2 array with Q2 in the centre and a dummy ring, interdigitated mirror and cascodes
with end dummies, and interleaved rppd bars. It measures 99.8 um by 187.9 um (18,750 um2, against a
target of 20,000 um2). `signoff run signoff/ldo_core.toml` signs it off on its own: the kit's DRC, LVS,
an EA gain of at least 35 dB on its extraction, and a planted emitter fault that LVS catches. Our own
check of LU.b and the wide-metal spacing (bench `rules`, rows rule_lu_b and rule_wide_metal, and
`make rules` by hand) finds no violation. The regulator benches
simulate `build/layout/ldo_core.spice`, which is Magic's extraction as `make extract` edits it (the
Makefile says how and why). EAOUT carries 106 fF of wiring against the 38 fF of C_EA drawn, which makes
the loop slower than on the schematic and sets the tight start-up and EN-step figures.

![Drawn core](doc/ldo_core_layout.png)

The planted faults in those runs: the trim bus wired in reverse is caught (trimmed_output, 45.7 mV),
and so is an emitter strap left off its net (the core's LVS). Q1 and Q2 exchanged (regulation_corners,
83% at ff_hot) and the load-tracking sink drawn with ten times its units (load_undershoot, 1.43 V at
ff_hot, where the pass device is held fully on) miss at tt and ff_hot, but their patched circuits no
longer converge at ss_cold since the new enable block, so signoff reads an error there and both stand
in `signoff/pending` (see the design failures). The older block records (VB over
temperature, EA gain and poles, the DC load sweep and a ten-a-decade phase-margin sweep at ss_cold) are
in `records/`, each under the command that printed it. They were recorded on the schematic before the
core was drawn, and no figure here is taken from them.

## Behavioural model

`model/ldo.va` is a Verilog-A model of the regulator with the macro's pins, compiled by OpenVAF
(`make model`). It follows the circuit block by block: the string with its trim code and feed-forward
capacitor, the Brokaw amplifier as a transconductance with its output conductance and C_EA, Cc into
the cascode source, the buffer's PMOS input on its degeneration and the NMOS mirror with its pole, the
diode MD, the follower, the load-tracking sink and the current limit on GATE, the gate charge, the pass
device from weak inversion to triode, the overshoot sink, and the supply current of each block against
VIN and temperature.

The bench `model` (`benches/model.py`) fits every parameter at the corner it runs at, from block
benches of the same extracted netlist (`benches/model/*.sp`, through `model/fit.py`), and then runs the
sign-off load-step deck on the model and on the transistors. The model's undershoot is within 1.9% at
tt, 3.9% at ss_cold and 7.5% at ff_hot (the run above). The tracking-sink fault moves the fitted share
of the sense current from 0.53 to 5.36 at ff_hot and the model's undershoot there from 29.8 to 44 mV
(`signoff sim signoff/ldo.toml model` on a patched copy of commit 9d7ef0a). At tt and ss_cold the
patched transistors fall back to transient operating points, which the model bench refuses.
`make record-model` runs the model's load step over a grid of loads and ESR at each corner
(`records/model_load_grid.txt`, model figures on commit 850a8a1).

`make record-trim-300` trims 300 fixed-seed mismatch samples at tt on the circuit of commit 22794f7
with the extracted core (`records/trim_300.txt`). The untrimmed output spreads with a sigma of 1.43%, the
trim uses codes 1 to 28, no sample is beyond its reach, and the worst trimmed error is 3.90 mV (sample
140). Sample 41 has no figure, because no start point of the trim bench converged there, and it is
listed in `signoff/pending`. Run alone with itl2 of 200 (the iteration limit of each gmin and source
step, which the sign-off options now set), it converges from the first start point and trims to 1.25 mV
at code 20. The record itself is still to be made again. signoff's own line under that record names every block as schematic,
because a command bench reads its netlist itself. The cells file that the bench includes first holds
the extracted ldo_core, and ngspice ignores the later hierarchical definition (its log says
"redefinition of .subckt ldo_core, ignored" in all 300 samples).

`make record-crossings` runs the block benches and the regulation, quiescent-current, loop and start-up
benches of the whole macro at the crossings of the corners (ff at 2.5 V, ss at 85 C, ff at -40 C, sf and
fs at 27 C, and MOS ss with passives and HBT bcs, MOS ff with them wcs), on the circuit of commit
22794f7 with the extracted core (`records/crossings.txt`). Every row is met at every crossing. The
closest are the start-up peak of a mismatch sample (1.938 V at ff with wcs passives) and the untrimmed
output (2.11% there, against 4%). Three loop runs of mismatch samples found no crossover and have no
phase margin (the one run again, ff at 2.5 V, 10 mA, sample 6, had fallen back to a transient operating
point), and the kick-release figure of the start-up block has no value at ff and -40 C, because the kick
there stops on VFB before the PB current of the bench's ramp releases it. These are listed in
`signoff/pending`. Run alone with itl2 of 200, the three loop runs converge with 64.6, 64.9 and 64.4
degrees.

`make record-datasheet` runs the datasheet benches (`benches/datasheet/`) and the load-step and start-up
benches at the three corners, on commit 8a95e53 with the extracted core. `tools/curves.py` keeps their
figures and decimated curves as tables under `records/`, and `tools/plots.py` draws the datasheet's
plots under `doc/` from those tables.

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
are `make records`; their results are the small tables under `records/`.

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
