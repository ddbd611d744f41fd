Design failures
===============

Each entry is a failure that a simulation showed while the regulator was built, with its cause and the
fix that went in. The figures come from the schematic at the corner named, from the block bench or
sign-off bench that the entry names, run by ``signoff sim`` or ``signoff run``.

Trim reach about code 16
------------------------

The plan asked for exactly -5% at code 0 and +5% at code 31 about code 16. With five binary segments at
the bottom of the lower leg, VOUT is 1 + N_up / (N_base + 31 - code) times VB, which is not symmetric in
the code, so no pair of unit counts gives both ends about code 16 (a search over the counts found none).
We set the counts for -5% and +5% of 1.800 V at the nominal VB instead. Code 16 then sits about 8 mV
below 1.800 V, and the reach about code 16 is -4.5% and +5.4%, which the production trim handles because
it works from the step table and not from a symmetric range.

Start-up latch settles mid-way in an operating point
----------------------------------------------------

With EN high, an ``.op`` of the start-up block alone could settle on the unstable middle of its release
latch (at ss_cold the kick read 0.011 uA instead of 0.48 uA). The start-up block bench now reads every
state at the end of a transient that starts in shutdown.

Floating node in the start-up block at ss_cold
----------------------------------------------

At ss, -40 C, the shutdown operating point did not converge, because one node of the start-up block sat
between two off devices. An NMOS clamp driven by ENB now holds it.

Static sink on GATE multiplied by the pass mirror
-------------------------------------------------

MP runs as a 500:1 mirror of the PMOS diode on GATE, so any constant sink on GATE comes back 500 times
larger in MP and sets a floor under the no-load pass current. NB therefore feeds no sink on GATE.

Pass device in triode at full load
----------------------------------

The plan expected the gate near 1.57 V at tt and 20 mA, with gm_MP near 0.15 S. MP is in fact in triode
at 20 mA at every corner (the gate near 0.74 V at tt, gm_MP 30 to 34 mS), so the plan's resistance and
crossover limits at GATE were recomputed from the buffer bench's own gm_MP.

Current-limit foldback at 20 mA
-------------------------------

The first buffer took its current-limit reference from NB, which the Brokaw current sets. At tt and
20 mA the regulator then had a second stable state at VOUT 1.17 V: VFB low, Brokaw current low, limit
low, EAOUT railed at 0.53 V and LIMIT at 0.69 V, so the limit held VOUT down. The limit now compares a
tenth of the sense current with an rhigh pull-up (RLIM, about 220 kOhm) on LIMIT, which does not depend
on the core. It also saves the 0.25 uA of the old reference.

Operating points with ideal current loads
-----------------------------------------

With an ideal current sink as the load and no starting point, the regulator's operating point failed in
gmin and source stepping, and ngspice's transient fallback ended at VOUT of -8.6 V after 11 CPU minutes.
The operating-point benches now load VOUT with a resistor (1.8 V / iload), which cannot pull VOUT below
ground, and give ``.nodeset`` values for VOUT and VFB. They converge in about 2 s. The start-up itself is
judged by the transient benches.

Cascode gates fed from PB carried the loop signal
-------------------------------------------------

The first replica stack took its current from PB, so the cascode gate line moved 0.78 V for every volt on
VSNS and coupled the loop signal into the cascodes. That gave r = 6.3 at tt and 7.0 at ss_cold against the
3.7 that 55 degrees of margin needs. A replica fed by an EN-gated start current fixed the signal path but
drifted with temperature, so that Q2 reached a VCE of 1.48 V on a cold EN start. The cascode gate line is
now VFB low-passed (4.3 MOhm of rhigh into a 2 pF NMOS capacitor) plus the gate-source drop of a PMOS
follower fed by a 0.25 uA start current that EN enables. It cannot stay in a zero-current state after a
shutdown, which the re-enable case of the second review asked for.

Cc against the cascode-node pole
--------------------------------

At 1 uA in each cascode, Cc of 5.5 to 6 pF puts the cascode-node pole at 0.79 MHz at ss_cold (5.4 pF),
below the 1 MHz the loop needs. Cc is 4.07 pF, and C_EA is kept at 38 fF drawn (0.13 pF in all), since r
scales with C_EA. The block bench gives r = 2.4 at ss_cold and a cascode-node pole of 1.08 MHz there.

Start-up sense sized for another PB diode
-----------------------------------------

The start-up block's copy of the Brokaw current was first sized as a quarter of a 4 x 2u/2u diode, while
the Brokaw block's PB diode is 64u/1u in 8 fingers. The copy is now 16u/1u in 2 fingers, a true quarter,
and the start-up block bench uses the same diode.

Start-up overshoot from a saturated error amplifier
---------------------------------------------------

With the whole regulator on transistors, VOUT overshot to 2.03 V at tt with no load (12.5% settling error).
Below regulation the Brokaw cell pulls EAOUT down to about 0.5 V while the buffer runs MP at its full
40 mA, so VOUT rises at 40 mV/us. Once VFB passes VB, the EA slews EAOUT back up by 1.6 V on a difference
current of a fraction of a microampere, which took about 8 us, and VOUT ran 230 mV past regulation. With no
load only the string discharges the 1 uF, so the error stays for tens of milliseconds.

An NMOS diode from PB to EAOUT (MCLAMP) now stops EAOUT a threshold below PB. It is off in regulation (the
untrimmed output moved by less than 0.001%), and it shortens the swing that the EA must slew after
regulation. The peak fell to 1.86 V and the settling error to 2.7% at tt with no load (2.98% at ss_cold).

A PMOS diode from PB to EAOUT in place of the NMOS one holds EAOUT a little higher and gained only 0.1%
(2.88% at ss_cold), so it was not kept. The rest of the delay was in the divider tap: its 0.4 MOhm into the
Brokaw bases and the cascode-gate filter lag VOUT by about 2 us, and at 38 mV/us that is some 80 mV of
VOUT that the loop does not see yet (at 125 us VFB read 1.041 V while VOUT was already 1.824 V). A 4 pF
cap_cmim across the upper leg (CFF) removes the lag. It brought the no-load settling error at ss_cold to
1.3% and the peak to 1.83 V, and the phase margin stays at 58.6 degrees or more over every corner, load
and ESR.

Operating points that Newton could not find
-------------------------------------------

Even with resistive loads and start points on VOUT and VFB, ngspice fell back to its transient operating
point at some corners and loads, and that fallback stops wherever the self-biased core happens to be (VOUT
at 0.49 V at ss_cold, 1 mA). Three changes made Newton converge at all nine regulation points: a start
point of 0 V on KICK (the kick released), ``rshunt=1e12`` in the simulator options (1 TOhm from every node
to ground, a few pA in all), and the npn13G2 self-heating switched off (``selft=0``), because its thermal
node at 30 nA only stalls the solution. The trim bench now refuses an operating point that came from the
transient fallback. Where a nominal run of the trim over corners still meets one, it loads the circuit
again with the next of five start-point sets, since a nominal run has no mismatch to keep.

Q1 collector-emitter voltage when the macro is disabled
--------------------------------------------------------

At ss_cold, disabling a running macro at 3.3 V pulled VFB and both Brokaw emitters down for about 15 ns
while ENB rose (E1 reached -0.15 V), and Q1 saw a VCE of 1.25 V against the 1.2 V that the model allows.
Lifting EAOUT and PB only after ENB was high made no difference, so that change was not kept. The
feed-forward capacitor CFF, added for the start-up, ties VFB to VSNS at such speeds and holds it through
the edge. The largest VCE in the EN-step runs is now 0.90 V.
