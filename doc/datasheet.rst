LDO hard macro, 1.80 V 20 mA, IHP SG13G2
========================================

The macro is a low-quiescent-current linear regulator for an always-on sensor hub. It makes a trimmed
1.80 V rail of up to 20 mA from a 2.5 to 3.3 V input, on an off-chip 1 uF ceramic capacitor, and draws
about 3.7 uA with no load. A Brokaw bandgap cell is both the reference and the error amplifier, an
adaptive-impedance buffer drives the gate of an sg13_hv PMOS pass device, and an rhigh string with five
trim segments feeds the output back. The output capacitor sets the dominant pole, so the macro needs
no compensation of its own beyond the current-buffer capacitor inside the core.

Every figure below comes from transistor-level simulation in ngspice with the kit's models. The error
amplifier and the buffer (the drawn core) are simulated from their extracted layout, and the other
blocks from their schematics. The corners are tt (2.5 V, 27 C), ss_cold (ss, 2.5 V, -40 C, passives
and HBT wcs) and ff_hot (ff, 3.3 V, 85 C, bcs). Where a figure is given at other temperatures or
supplies, the condition column says so. No silicon has been measured.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 56

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - supply
     - 2.5 to 3.3 V
     - input supply
   * - VOUT
     - output
     - 1.80 V
     - regulated output, 0 to 20 mA, 1 uF ceramic with 10 to 100 mohm ESR off chip
   * - GND
     - supply
     - 0 V
     - ground and substrate
   * - EN
     - input
     - 1.8 V logic or VIN level
     - high enables the regulator, low shuts it down; it must be driven. The input has hysteresis,
       and its thresholds rise with VIN (see Enable)
   * - TRIM4 to TRIM0
     - input
     - VIN level, static
     - trim code, TRIM4 is the MSB, code 16 is mid-scale

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Input voltage VIN
     - 2.5
     -
     - 3.3
     - V
   * - Load current
     - 0
     -
     - 20
     - mA
   * - Output capacitor
     -
     - 1
     -
     - uF
   * - Output capacitor ESR
     - 10
     -
     - 100
     - mohm
   * - Junction temperature
     - -40
     -
     - 85
     - C

Every bench feeds VIN through 0.5 ohm, as a board and bond wire would, and steps the load with 1 us
edges.

Electrical characteristics
--------------------------

Min and max are the extremes over the three corners, and typ is tt at 27 C. The source column names
the run that printed the figure: SO is the whole sign-off run ``signoff run signoff/ldo.toml`` on
commit 7ec8e81, DS is ``make record-datasheet`` on commit 4c76049
(``records/datasheet_figures.txt``), and T300 is ``make record-trim-300`` on commit 6b85a77
(``records/trim_300.txt``). The three commits hold the same circuit, and every figure is from the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 30 24 9 9 9 7 12

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Output error after trim, nominal
     - 27 C, 2.5 V, 1 mA
     -
     - 2.36
     -
     - mV
     - SO
   * - Output error after trim, 40 mismatch samples
     - 27 C, 2.5 V, 1 mA, tt
     - 0.01
     -
     - 2.87
     - mV
     - SO
   * - Output error after trim, 300 mismatch samples
     - 27 C, 2.5 V, 1 mA, tt
     -
     -
     - 3.32
     - mV
     - T300
   * - Output after one trim
     - -40 to 85 C, 2.5 and 3.3 V, 0 to 20 mA
     -
     -
     - 0.97
     - %
     - SO
   * - Untrimmed output error, code 16
     - 1 mA, tt
     -
     - 0.13
     -
     - %
     - SO
   * - Untrimmed output error, code 16
     - 0 and 20 mA, every corner
     - 0.04
     -
     - 0.61
     - %
     - SO
   * - Untrimmed output spread, code 16
     - mismatch, one sigma, tt
     -
     - 1.37
     -
     - %
     - T300
   * - VOUT over temperature, code 16
     - -40 to 85 C, 1 mA
     - 1.7910
     - 1.8024
     - 1.8202
     - V
     - DS
   * - No-load supply current
     - 2.5 V, tt, 27 C
     -
     - 3.73
     -
     - uA
     - SO
   * - No-load supply current
     - 2.5 V, each corner at its temperature
     - 2.72
     - 3.73
     - 5.04
     - uA
     - DS
   * - No-load supply current
     - 2.0 to 3.6 V, -40 to 85 C, every process
     - 2.47
     -
     - 5.61
     - uA
     - DS
   * - Dropout voltage, VIN pin less VOUT
     - 20 mA, VOUT 2% below its level at 2.5 V
     - 368
     - 408
     - 467
     - mV
     - DS
   * - Load regulation
     - 0 to 20 mA
     - 9.4
     - 13.0
     - 21.5
     - mV
     - DS
   * - Line regulation
     - 2.5 to 3.3 V, 20 mA
     - 0.50
     - 0.64
     - 0.91
     - mV
     - SO
   * - Line transient, VIN step up
     - 2.5 to 3.3 V in 1 us, 20 mA
     - 17.0
     - 24.9
     - 31.4
     - mV
     - DS
   * - Line transient, VIN step down
     - 3.3 to 2.5 V in 1 us, 20 mA
     - 17.2
     - 20.5
     - 24.0
     - mV
     - DS
   * - Line transient, VIN step up
     - 2.5 to 3.3 V in 1 us, no load
     - 3.0
     - 9.2
     - 16.0
     - mV
     - DS
   * - Line transient, VIN step down
     - 3.3 to 2.5 V in 1 us, no load
     - 6.1
     - 12.6
     - 15.7
     - mV
     - DS
   * - Load-step undershoot
     - 0.1 to 20 mA in 1 us, 10 to 100 mohm
     - 13.0
     - 16.2
     - 17.7
     - mV
     - SO
   * - Load-step overshoot
     - 20 to 0.1 mA in 1 us, 10 to 100 mohm
     - 10.9
     - 12.9
     - 13.7
     - mV
     - SO
   * - Phase margin
     - 10 uA to 20 mA, 10 and 100 mohm
     - 61.0
     -
     -
     - deg
     - SO
   * - Loop crossover
     - 20 mA, 50 mohm
     - 289
     - 289
     - 333
     - kHz
     - DS
   * - PSRR at 100 Hz
     - 0.1 mA
     - 64.0
     - 72.0
     - 72.0
     - dB
     - DS
   * - PSRR at 100 Hz
     - 20 mA
     - 53.6
     - 53.6
     - 66.7
     - dB
     - DS
   * - PSRR at 10 kHz
     - 0.1 mA
     - 33.2
     - 37.8
     - 41.6
     - dB
     - DS
   * - PSRR at 10 kHz
     - 20 mA
     - 34.1
     - 38.9
     - 39.8
     - dB
     - DS
   * - PSRR at 100 kHz
     - 0.1 mA
     - 39.4
     - 44.3
     - 51.6
     - dB
     - DS
   * - PSRR at 100 kHz
     - 20 mA
     - 23.4
     - 25.0
     - 29.6
     - dB
     - DS
   * - Output noise, estimate from .noise
     - 10 Hz to 100 kHz, 0.1 mA
     - 169
     - 178
     - 178
     - uVrms
     - DS
   * - Output noise, estimate from .noise
     - 10 Hz to 100 kHz, 20 mA
     - 197
     - 232
     - 263
     - uVrms
     - DS
   * - Start-up error from 300 us on
     - VIN 0 to 2.5 or 3.3 V in 100 us, 0 and 20 mA
     -
     -
     - 1.22
     - %
     - SO
   * - Start-up, highest VOUT
     - VIN 0 to 2.5 or 3.3 V in 100 us, 0 and 20 mA
     -
     -
     - 1.838
     - V
     - SO
   * - Short-circuit current, end of a 50 us short
     - 20 mohm to ground, VIN 3.3 V
     - 47.0
     - 58.1
     - 62.8
     - mA
     - DS
   * - Short-circuit current, peak from 1 us after the short is applied
     - 20 mohm to ground, VIN 3.3 V
     - 54.0
     - 63.7
     - 69.8
     - mA
     - DS
   * - Short-circuit current, end of a 50 us short
     - 20 mohm to ground, VIN 2.5 V
     - 31.6
     - 39.9
     - 44.9
     - mA
     - DS
   * - Area of the drawn core
     - ldo_bgea and ldo_buffer
     -
     - 19,177
     -
     - um2
     - SO

During the first microsecond of a short the supply current is higher than the peak in the table,
because the loop pulls the gate down before the current limit acts.

The noise figures are estimates from the small-signal ``.noise`` analysis around the operating point.
ngspice has no periodic noise analysis, and its devices are silent in transient runs. In the same record
the density is 1.4 to 1.6 uV/rtHz at 1 kHz and 0.8 to 0.9 uV/rtHz at 10 kHz at both loads. A breakdown
by device was made only before the core was redrawn: there flicker noise of the core's MOS devices
dominated below a few kilohertz, and the PMOS fingers on EAOUT carried about 38% of the noise power at
1 kHz (tt, 0.1 mA).

Enable
------

EN is compared with a threshold near 1 V, so the macro can be enabled from 1.8 V logic or from VIN. A
long NMOS against PMOS loads from VIN sets the threshold, so it is a fraction of VIN rather than a fixed
level, and both thresholds rise with VIN: in the run named below, the highest rising threshold is at
3.3 V and the lowest falling threshold at 2.5 V. Plan EN levels, such as those of a divider from VIN
used as an undervoltage lock-out, on the min and max of the table, which hold at both supplies. The
input has hysteresis, and at any EN level between the rails the supply current stays within a fraction
of a microamp of the larger of the shutdown and enabled currents. After every enable the pass gate is
held at VIN for 4 to 8 us while the core settles, so that an enable, however short, does not charge an
output that is already in regulation. The figures below come from the bench ``en_level`` (DC sweeps of
EN up and down at 2.5 and 3.3 V, no load and 20 mA) and ``en_pulses`` (20 enables of 20 us every 100 us
at 3.3 V with 20 uA of load), in the whole run on commit 7ec8e81 with the extracted core (SO). Min and
max are over the three corners and both supplies, and typ is tt at 2.5 V (the pulse train runs at
3.3 V).

.. list-table::
   :header-rows: 1
   :widths: 30 24 9 9 9 7 12

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - EN rising threshold
     - 2.5 and 3.3 V
     - 0.77
     - 0.87
     - 1.09
     - V
     - SO
   * - EN falling threshold
     - 2.5 and 3.3 V
     - 0.69
     - 0.79
     - 1.00
     - V
     - SO
   * - EN hysteresis
     - 2.5 and 3.3 V
     - 72
     - 74
     - 96
     - mV
     - SO
   * - Shutdown current
     - EN at 0 V, no load
     - 0.68
     - 0.71
     - 12.3
     - nA
     - SO
   * - Supply current above the larger of shutdown and enabled, any EN level
     - no load
     - 0
     -
     - 0.09
     - uA
     - SO
   * - VOUT with EN at 1.8 V against EN at VIN
     - 0 and 20 mA
     -
     -
     - 0.0016
     - mV
     - SO
   * - Highest VOUT over 20 enables of 20 us every 100 us
     - 3.3 V, 20 uA
     - 1.802
     - 1.806
     - 1.807
     - V
     - SO
   * - VOUT at the last enable edge over the enabled operating point
     - 3.3 V, 20 uA
     - 0.993
     - 0.995
     - 0.996
     -
     - SO

Typical curves
--------------

Each plot is generated by ``tools/plots.py`` from the table under ``records/`` that it names, which
``make record-datasheet`` writes (extracted core, the three corners).

.. figure:: curve_load_step.png

   Load step from 0.1 to 20 mA and back with 1 us edges, 50 mohm ESR.

.. figure:: curve_startup.png

   Start-up with VIN ramped from 0 to 2.5 V in 100 us, no load.

.. figure:: curve_loop.png

   Loop gain and phase by the loop break between VOUT and VSNS at 0.1, 1 and 20 mA, 50 mohm ESR.

.. figure:: curve_psrr.png

   Supply rejection from the supply source to VOUT at 0.1 and 20 mA.

.. figure:: curve_noise.png

   Output noise density at 0.1 and 20 mA (an estimate from ``.noise``).

.. figure:: curve_vout_temp.png

   Untrimmed VOUT at code 16 and 1 mA from -40 to 85 C at each process corner.

.. figure:: curve_iq_vin.png

   No-load supply current against VIN at -40, 27 and 85 C at each process corner.

.. figure:: curve_dropout.png

   VOUT against VIN at 20 mA near dropout.

.. figure:: curve_load_regulation.png

   VOUT against load current from 0 to 20 mA.

Trim
----

The production trim (``ldo_trim``) reads VOUT once at code 16 and 27 C, 2.5 V, 1 mA, predicts VOUT at
every code from the divider's step table, and applies the code closest to 1.800 V. One code moves VOUT
by 0.27 to 0.4%, and the reach is -4.5% to +5.4% about code 16. A part that needs more than that is
reported with code 0 or 31.

Layout
------

.. figure:: ldo_core_layout.png

   The drawn core (ldo_bgea and ldo_buffer), 100.3 um by 191.2 um.

The core is drawn by ``layout/ldo_core.py`` from the kit's PCells and fixed cells: a 6 by 6
common-centroid npn13G2 array with Q2 in the centre and a dummy ring, interdigitated mirrors and
cascodes with end dummies, and interleaved rppd bars. EAOUT and PB, the loop's high-impedance nets, are
routed next to their devices with an empty track beside them, so EAOUT carries 53 fF of wiring and needs
no capacitor of its own. The core measures 19,177 um2 and passes the kit's DRC and LVS
(``signoff run signoff/ldo_core.toml``). The pass device, divider, start-up and enable blocks
are not drawn yet, so the macro's own area is not known. The target for the whole macro is about
0.05 mm2.

Behavioural model
-----------------

``model/ldo.va`` is a Verilog-A model of the regulator for system simulation, compiled by OpenVAF
(``make model``). It has the macro's pins and follows the circuit block by block: the string with its
trim code and feed-forward capacitor, the Brokaw amplifier as a transconductance with its output
conductance and the capacitance on EAOUT, the current-buffer path through Cc into the cascode source, the buffer's PMOS
input on its degeneration with the NMOS mirror and its pole, the diode MD, the follower, the
load-tracking sink and the current limit on GATE, the gate charge, the pass device from weak inversion
to triode, the overshoot sink, and each block's supply current against VIN and temperature.

The model bench (``python3 benches/model.py``, bench ``model`` in ``signoff/ldo.toml``) fits every
parameter at each corner from block benches of the extracted core (``benches/model/*.sp``), then runs
the sign-off load-step deck once on the model and once on the transistors. Its undershoot agrees
within 7.4% at every corner against the limit of 15% (whole run on commit 7ec8e81).

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - ESR (mohm)
     - Transistors (mV)
     - Model (mV)
     - Undershoot error (%)
     - Overshoot error (%)
   * - tt
     - 10
     - 16.19
     - 16.95
     - 4.72
     - 3.36
   * - tt
     - 100
     - 15.26
     - 16.19
     - 6.10
     - 4.17
   * - ss_cold
     - 10
     - 13.87
     - 14.15
     - 2.00
     - 0.33
   * - ss_cold
     - 100
     - 12.96
     - 13.33
     - 2.86
     - 1.36
   * - ff_hot
     - 10
     - 17.67
     - 18.78
     - 6.27
     - 5.93
   * - ff_hot
     - 100
     - 16.80
     - 18.03
     - 7.32
     - 5.81

The overshoot is printed beside the undershoot, and no limit applies to it. The model overstates it by
6% at most.

``make record-model`` runs the model's load step over a grid of loads and ESR at each corner
(``records/model_load_grid.txt``, on commit 63717bf). Those figures come from the model alone.
