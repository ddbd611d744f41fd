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

RESULTS_TABLE

## Set-up

The project needs these tools, which the machine image provides:

- `signoff`, the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is
  signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with its shared library, xschem, and the IHP SG13G2 kit under `$PDK_ROOT`.
- Python 3 with numpy, and pytest for the tests.

Two commands do the rest:

```
make          # netlists, step table, and the typical-corner regulation and quiescent-current benches
make check    # the test command of CI: builds from source, runs the Python tests and signoff run
```

`.ci/run` installs what it uses and calls `make check`. The recorded sweeps that are too long for CI
are `make records`; their results are the small tables under `records/`.

## Where things are

| Folder | Contents |
|---|---|
| `xschem/` | the leaf schematics, one block a file, and the scripts that typed out the regular ones |
| `spice/ldo.spice` | the hand-written levels above them: ldo_core, ldo_loop and ldo |
| `benches/` | the ngspice testbenches of the sign-off rows, and the trim bench |
| `benches/blocks/` | block benches, run by the recorded make targets and while designing |
| `ldo_trim/` | the production trim (numpy) and the generator of its step table |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the trim, with their cases, and the planted faults |
| `doc/` | the design review and the design failures |

## Open items

Every row that is not met yet, and every part of the specification that is not built yet, stands in
`signoff/pending` with its reason. CI prints that list at the end of its run.
