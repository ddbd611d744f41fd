# LDO hard macro, 1.80 V 20 mA, IHP SG13G2

This macro is a low-quiescent-current linear regulator for an always-on sensor hub. It makes a trimmed
1.80 V rail of up to 20 mA from a 2.5 to 3.3 V input, on an off-chip 1 uF ceramic capacitor, and draws
a few microamps with no load. A Brokaw bandgap cell is at the same time the reference and the error
amplifier. Its output drives an adaptive-impedance buffer, which drives the gate of an sg13_hv PMOS pass
device, and an rhigh string with five trim segments closes the loop onto the output capacitor.

```
 VIN ──────┬───────────────┬──────────────────────────────┬──────────
           │               │                              │
      ldo_enable      ldo_startup ─ KICK ─┐          ldo_pass
      EN ─► ENB        ▲      ▲           ▼          MP, 1:2000 sense
                       PB     VFB    ┌──────────┐ GATE    │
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
| EN | input | VIN level | high enables, low shuts the regulator down; it must be driven |
| TRIM4 to TRIM0 | input | VIN level, static | trim code, TRIM4 is the MSB, code 16 is mid-scale |

SPICE names the trim bus TRIM4 to TRIM0, because ngspice reads brackets in a vector name as an index.

## Results

All figures below come from the schematic (every leaf block simulated as transistors with estimated
wire loads, nothing extracted), printed by `signoff run signoff/ldo.toml` as `make check` ran it before
the regulator benches took the drawn core from its extraction, at the corners tt (2.5 V, 27 C), ss_cold
(ss, 2.5 V, -40 C, passives and HBT wcs) and ff_hot (ff, 3.3 V, 85 C, bcs). That run ended SIGNOFF
OPEN: every row was met except the model row, which is not built yet.

| Row | Limit | Worst on the schematic | Where |
|---|---|---|---|
| Output after trim, 27 C, 2.5 V, 1 mA | 9 mV or less | 1.68 mV | tt |
| Output after trim, 40 fixed-seed mismatch samples | 9 mV or less | 2.60 mV | tt, sample 9 |
| Output after one trim, over temperature, supply and load | 2.5% or less | 1.02% | ss_cold |
| No-load quiescent current | 8 uA or less (stretch 5 uA) | 3.66 uA | tt |
| Loop phase margin, 10 uA to 20 mA, 10 and 100 mohm ESR | 45 degrees or more | 58.6 degrees | ss_cold, 10 mA |
| Load-step undershoot, 0.1 to 20 mA in 1 us | 100 mV or less | 17.7 mV | ff_hot |
| Load-step overshoot, 20 to 0.1 mA in 1 us | 100 mV or less | 13.5 mV | ff_hot |
| Line regulation at 20 mA, 2.5 to 3.3 V | 8 mV or less | 1.10 mV | ff_hot |
| Start-up, error from 300 us on | 2% or less | 1.52% | tt, no load, 2.5 V |
| Start-up, highest VOUT | 1.95 V or less | 1.835 V | tt, no load, 2.5 V |
| Untrimmed output at mid-code, 1 mA | within 2% | 0.093% | tt |
| Untrimmed output at mid-code, no load and 20 mA | within 4% | 0.66% | ff_hot, 20 mA |
| Model load-step undershoot against the transistors | within 15% | not built | |

The project adds rows of its own, in the same run:

| Row | Limit | Worst on the schematic | Where |
|---|---|---|---|
| npn13G2 VCE during start-up | 1.2 V or less | 0.94 V | ss_cold |
| npn13G2 VCE during the load step | 1.2 V or less | 0.71 V | ss_cold |
| EN step at 3.3 V from VOUT of 0 and of 1.8 V, highest VOUT | 1.95 V or less | 1.937 V | ss_cold |
| npn13G2 VCE during the EN steps | 1.2 V or less | 0.90 V | ss_cold |
| VIN dip 3.3 to 1.5 V and back, highest VOUT | 1.95 V or less | 1.814 V | tt |
| npn13G2 VCE during the VIN dip | 1.2 V or less | 0.82 V | ss_cold |
| String current less pass current, EA driven high, no load | 0 or more | 1.19 uA | ff_hot |
| npn13G2 VCE with VOUT shorted through 20 mohm, at 2.5 and 3.3 V | 1.2 V or less | 0.94 V | ss_cold, 3.3 V |
| Pass current at the end of the 50 us short | 100 mA or less | 62.3 mA | ss_cold, 3.3 V |
| Highest pass current during the short | 100 mA or less | 65.4 mA | ss_cold, 3.3 V |
| Error 300 us after the short is released | 2% or less | 1.53% | tt, 2.5 V |
| Highest VOUT after the short is released | 1.95 V or less | 1.836 V | tt, 2.5 V |
| VOUT at the operating point of the short bench | 1.7 to 1.9 V | 1.808 to 1.809 V | every corner |

The core (ldo_bgea and ldo_buffer) is drawn by `layout/ldo_core.py` from the kit's PCells and fixed
cells: a 6 by 6 common-centroid npn13G2 array with Q2 in the centre and a dummy ring, interdigitated
mirror and cascodes with end dummies, and interleaved rppd bars. It measures 100.6 um by 176.6 um
(17,769 um2), and our own check of LU.b and the wide-metal spacing (`make rules`) finds no violation.
The core is not signed off yet and its extraction is not yet used by the regulator benches, so every
figure above is the schematic's. `signoff/pending` says why.

![Drawn core](doc/ldo_core_layout.png)

Both planted faults are caught in that run: the trim bus wired in reverse leaves 46 mV after trim, and
Q1 and Q2 exchanged put the untrimmed output 17% to 83% off. The block figures (VB over temperature, EA
gain and poles, the DC load sweep and a ten-a-decade phase-margin sweep at ss_cold) are in `records/`,
each under the command that printed it.

## Set-up

The project needs these tools, which the machine image provides:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with its shared library, xschem, and the IHP SG13G2 kit under `$PDK_ROOT`.
- KLayout with its Python module, and Magic and Netgen for the core's extraction.
- Python 3 with numpy, and pytest for the tests.

Two commands do the rest:

```
make          # netlists, step table, and the typical-corner regulation and quiescent-current benches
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
| `layout/` | the drawing script of the core, its picture, and our own LU.b and wide-metal check |
| `ldo_trim/` | the production trim (numpy) and the generator of its step table |
| `signoff/` | the sign-off configurations of the regulator and of the drawn core, the locked limits and the pending list |
| `tests/` | tests of the trim, the rule check and the record summaries, with their cases, and the planted faults |
| `tools/` | the record runner and its summary of the crossings and of the 300-sample trim |
| `doc/` | the design review and the design failures |

## Open items

Every row that is not met yet, and every part of the specification that is not built yet, stands in
`signoff/pending` with its reason. CI prints that list at the end of its run.
