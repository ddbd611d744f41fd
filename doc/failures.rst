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

Brokaw pair cut off by an output short
--------------------------------------

With VOUT shorted through 20 mohm at 3.3 V, Q2 reached a VCE of 1.24 V at tt and 1.26 V at ss_cold
(``short``). VOUT falls from 1.8 V to 0.6 V in 200 ns, and CFF drags VFB down with it and on to -0.30 V
(-0.35 V at ss_cold). The peak, however, comes about 170 ns into the short, while VFB is still near
+0.05 V. Two things add up there. The falling base pulls both emitters 0.07 to 0.10 V below ground
through the emitter junctions into R2. Q2 is cut off, and MC2 lifts Y to NC less one threshold, while NC
still sits where the 8.6 us VFB filter holds it (1.89 V at tt, 2.00 V at ss_cold). After the edge, VCE
stays near 1.19 V for several microseconds for the same reason.

We first tried a clamp NMOS from VIN onto VFB in ldo_startup, biased from a small copy of PB so that it
conducts only while VFB is near ground. It raised the lowest VFB from -0.30 to -0.24 V at tt but left the
peak VCE at 1.242 V, because the peak is set before VFB crosses zero. A resistor in series with CFF was
not simulated. By hand it cannot help much, because without CFF the divider still moves VFB at 3 to
4 V/us into the 0.7 pF on VFB. Nothing outside the core reaches Y, NC or the emitters, so the repair we
tried was in ldo_bgea:

- MXE and MYE (1u/1u NMOS, gate on NB) ran from each collector to its emitter. When the short pulls PB
  down, NB rises by about 0.27 V, so they keep the cascodes feeding the emitters. The emitters then stay
  above 0.05 V, and X and Y stay where the cascodes put them. In regulation their VGS is 0.04 V at
  ff_hot, 0.21 V at tt and 0.39 V at ss_cold, and they carry 41 fA at ff_hot. They have the W/L of MN1,
  so they can carry at most a quarter of the PB current, and no state with the pair off can hold
  itself.
- MFD (2u/0.5u NMOS diode) ran from VFBF to VFB. Once VFB falls a threshold below VFBF it discharges the
  2 pF of MCF, so NC, X and Y come down with VFB, which removes the plateau. In regulation it has 0 V
  across it.

On the schematic the largest VCE in the short was then 0.94 V (ss_cold, 3.3 V). VFB still fell to -0.15 V at tt and
-0.23 V at ss_cold, where no junction conducts. The no-load current moved by 1 pA and the phase margin by
0.002 degrees. Start-up at tt with no load settles 0.3 mV higher (1.336%
against 1.321% at 3.3 V), because MXE and MYE conduct a little while the EA is still driving the pass
device. With 1u/4u devices that change was 0.15 mV, but the VCE in the short rose to 1.03 V.

These figures are the schematic's. On the extracted core the largest VCE was still 1.208 V (ss_cold,
2.5 V), and with the clamps and the enable hold in the circuit several operating points on the extracted
core stopped converging (see the notes on the extracted core below). The clamps were taken back with the
hold.

Measured again on the extracted core after MTAIL and ENA had landed, the largest VCE was 1.300 V (Q2,
ff_hot, 3.3 V), and it has three parts:

- The spike. While VFB falls, the emitters follow the bases through the emitter junctions and reach
  -0.11 V, and Y is still at its regulation level (1.10 V at ss_cold), so VCE is 1.19 V to 1.28 V some
  150 ns into the short. Nothing can pull Y down that fast while NC holds MC2 on.
- The plateau. With the pair cut off, the cascodes lift X and Y to NC less a very small VGS, and NC
  follows VFBF only with the 8.6 us filter. Y reached 1.30 V at ff_hot 2.4 us into the short.
- The recovery. At ss_cold and 2.5 V, VOUT climbs back at about 30 mV/us, Cc lifts X with it while Q1
  still carries only some 60 nA, and VCE of Q1 reached 1.184 V 37 us after the release, with VFB at
  0.65 V and KICK at 1.13 V. MXK does not hold X there, because it has only 0.48 V of VGS.

The repair in ldo_bgea has one part for each:

- CVE, 1 pF from VE to GND, holds the emitters while the bases fall. The lowest VE in the short is now
  +0.08 V. Its zero with R2 sits near 0.8 MHz and adds phase lead at the crossover, so the phase margin
  at ss_cold rose by about 1 degree (57.2 against 56.0 at 100 uA, 100 mohm).
- MXD and MYD (1u/0.5u NMOS diodes from X and from Y to VFB) hold each collector within a threshold of
  VFB. In regulation they have the VCB of 10 to 50 mV across them and carry nothing that can be measured.
  Their current also holds VFB above ground through the short (lowest VFB -0.05 V against -0.32 V).
- MXC (0.3u/40u NMOS from X to E1, gate on KICK) drains the Cc current from X while KICK is high. With
  its source on GND it kept sinking while KICK decayed after the release, the EA settled with an offset,
  and the no-load recovery error rose to 3.26% (ss_cold, 3.3 V). With its source on E1 it fades as the
  emitters rise. A 0.3u/80u device and a 0.3u/10u one both gave more start-up error (1.98% and 1.99% at
  tt), because of the gate area on KICK and the larger current, respectively. A matching MYC on Y made the
  mirror cut the pass device off, and the output did not recover from the short at ss_cold, 2.5 V.

CE clamps to the emitters with their gate on the collector were also tried by operating point. They
conduct in regulation (191 nA at ss_cold), because VCE there is already 0.78 V.

Single-bench runs of ``signoff sim signoff/ldo.toml short`` on the extracted core, before the overshoot
sink was merged, gave these figures:

=======  =====  ===========  =================  =====================
Corner   VIN    Largest VCE  Recovery error     Current, end and peak
=======  =====  ===========  =================  =====================
tt       2.5 V  0.971 V      1.96% (was 1.84%)  40.2 and 41.8 mA
tt       3.3 V  1.039 V      1.69% (was 1.62%)  58.2 and 68.0 mA
ss_cold  2.5 V  0.985 V      1.73% (was 1.67%)  45.0 and 45.4 mA
ss_cold  3.3 V  1.062 V      1.20% (was 1.10%)  63.2 and 73.6 mA
ff_hot   2.5 V  0.944 V      1.29% (was 1.29%)  31.7 and 36.9 mA
ff_hot   3.3 V  1.006 V      1.64% (was 1.63%)  47.1 and 56.9 mA
=======  =====  ===========  =================  =====================

MXC costs some start-up settling. Before the overshoot sink was in the circuit, the no-load start-up at
tt and 2.5 V settled within 1.97% (1.84% before the clamps), close to the 2% limit. With the sink the
whole run on commit 22794f7 gives 1.16% at worst (ss_cold, 3.3 V) and 1.13% over the ten mismatch
samples, and the largest VCE in the short is 1.062 V (ss_cold, 3.3 V).

VIN steps at no load moved the cascode gates
--------------------------------------------

With no load, a 2.5 to 3.3 V step on VIN with 1 us edges left VOUT 31 mV high at ss_cold (``line_step``,
2.16% at 300 us), and a 3.3 to 1.9 to 3.3 V dip left it 79 mV high (``vin_dip`` at 1.9 V, 4.34%). Only
the 1 uA string discharges 1 uF, so such an error stays for tens of milliseconds. The follower MF of the
cascode gate line NC ran on MST, a PMOS from VIN with its gate at GND, whose current doubles from 2.5 to
3.3 V. NC rose 80 mV with VIN, the cascode sources followed, and Cc drew the charge for that out of EAOUT
through MC1, so MI pulled GATE down and MP passed up to 58 mA.

The repair below met every row of the case on the schematic at the three corners (line-step error
0.061% at worst, brown-out error 0.18%), but it is not in the circuit. On the extracted core the no-load
and 20 mA start-ups stalled with VOUT near 1.07 to 1.10 V at every corner (``startup``, settling error 38
to 44%), three of ten mismatch samples at tt did the same, and the output short at ss_cold and 3.3 V did
not recover (39.6% at 300 us), all in one run of ``signoff run signoff/ldo.toml``. The start-up of the
repaired cascode bias depends on a current copied from PB, and the wiring of the drawn core is enough to
leave it stuck. The repair was taken back. Case L1 is now met by the overshoot sink (see "Output left
high at no load").

In the repair, MF ran on MNCB, a 1:4 copy of PB, and MST was fed from VSNS instead of VIN. Neither
current depends on VIN, and NC moved by about 1 mV on the step. Three more changes were needed:

- A copy of PB is zero until the Brokaw cell runs, and MST can't lift NC above VOUT. With only those two,
  a 2.5 V ramp at ss_cold stalled at VOUT 1.19 V with the kick flowing, because MXK fed Q1 from VFB while
  MC1 was off, and MP2 held EAOUT at VIN. MSK added the old start current from VIN while KICK was high
  (KICKB was KICK inverted by MKI and MKU). On the schematic that was enough, and on the extracted core
  it was not.
- PB carries the loop signal, and MNCB passed it to NC, so the phase margin at ss_cold and 1 mA fell from
  60.4 to 52.7 degrees. MF became 16u/1u, in weak inversion, and its lower 1/gm kept NC quiet (58.3
  degrees). A 2 pF MOS capacitor on NC gave more margin, but it slowed NC on the way back from a dip and
  at start-up (the 1.5 V dip peaked at 1.855 V at ff_hot), so it was left out.
- With MF in weak inversion, NC sat about 0.2 V lower. In regulation at ff_hot, Q1 and Q2 then ran at a
  VCE near 0.3 V (about 0.55 V before), with the collectors 0.2 V below the bases.

VIN edges coupled into VFB
--------------------------

The RUN pull-down MLEAK has its 200 um2 gate on VFB, facing RUN, which sits at VIN. A falling VIN edge
pulls VFB down (to 0.898 V at ss_cold on the edge to 1.9 V), and the error amplifier turns MP on. In
the L1 repair its gate went to GND. That coupling also helps the start-up, because RUN rises as the
Brokaw cell takes over and it lifts VFB just then, so the error amplifier cuts MP early. Without it the
no-load start-up at tt and 3.3 V settled 1.73% high instead of 1.32%, and the repair restored that one
way with CRISE (0.6 pF from VFB to RISE), MRISE (an NMOS diode from RUN) and MRCLR (clears RISE in
shutdown). This change went back with the rest of the repair.

VFB sags in shutdown, and each enable charged the output further
----------------------------------------------------------------

EN toggled at 3.3 V with no load raised VOUT at every enable (1.918, 2.001 and 2.069 V after three
enables at tt, ``en_toggle`` before the fix). In shutdown the mirror is off, so the Brokaw emitters draw
their current through the bases from the divider, and VFB sits at 0.73 V although VOUT is still at
1.80 V. On enable the start-up block sees VFB below 0.8 V and kicks, and the error amplifier, which also
sees a low VFB, drives MP on until VFB recovers. A hold in ldo_enable kept GATE at VIN (MH in ldo_pass)
for 25 to 40 us after EN rose, timed by MDC, a 0.5u/400u PMOS with its gate on ENB, into MCAP, a 2 pF MOS
capacitor, and cleared by MDR in shutdown. On the schematic two enables at ss_cold then peaked at
1.825 V and settled within 0.9% (``en_toggle``).

The hold also acted on a VIN ramp with EN tied to VIN, where it delayed the start of MP until HOLD had
risen. At ss_cold that raised Q1's VCE during the 2.5 V start-up to 1.222 V, because VFB was still at
0.65 V when the cascode gate line had reached its full level. A faster hold (MDC of 0.5u/100u and
0.5u/200u) kept the VCE at 0.76 V but let the enable ratchet again (3.4% and 1.9% after two enables at
tt and ss_cold).

On the extracted core MH stopped the operating points of the EN-step bench, of mismatch samples of the
trim and start-up benches and of the loop bench at some loads from converging: in a failing EN-step
sample, taking MH alone out of the netlist let Newton converge by gmin stepping at VOUT 1.810 V, while
taking out the clamps of the output-short repair did not. The hold was taken back.

What is in the circuit instead removes the sag itself. MTAIL, a 10u/0.5u NMOS between R2 and GND, opens
the Brokaw tail in shutdown, so the pair draws no base current and VFB stays at the divider's ratio of
the charged output (1.05 V at tt instead of 0.73 V, in a scratch run of ``en_toggle`` on the schematic).
MTAIL alone still let VFB dip by 80 mV at each enable, because with a 1 us EN edge it turned on at EN
near 0.6 V while ENB still held X and Y at VFB, and the two saturated units drew their base current from
the divider. The enable block now gives the core a buffered enable ENA, the inverse of ENB, on which the
PMOS off switches and MTAIL change state on the same edge as ENB. On the schematic, two enables at 3.3 V
from a charged output then peaked at 1.864 V (tt), 1.876 V (ss_cold) and 1.851 V (ff_hot), against
1.996, 2.029 and 1.941 V before, and the EN-step peak from a running macro fell from 1.934 to 1.844 V at
ss_cold (scratch runs of ``en_toggle`` and ``en_step`` on the schematic netlists). Each enable still
leaves VOUT about 30 mV high, because the release of the emitters from their floating level (0.72 V)
couples VFB down by 20 mV through the pair's base-emitter capacitance and the error amplifier answers
that with a short pull on GATE. The overshoot sink (see "Output left high at no load") takes that excess
back.

ENA starts at 0 V in Newton's first guess, which is the core in shutdown, and from there the extracted
core fell back to a transient operating point in most regulator benches at tt (VOUT 0.38 V at 20 mA, in
a whole run of ``signoff run signoff/ldo.toml`` on commit a64f7e6). Every bench therefore starts with
ENA high and the tail at 0 V, and, once the overshoot sink came in, with its detector DET at 0 V. The
start points for X, NC and E1 that the trim bench used before made things worse with the tail and were
dropped. Four of the 40 trim samples at tt still needed another start point, and since a sample cannot
be loaded twice in one session, the trim bench gives each start point a process of its own, which reads
the same seed and draws the same sample. The next start point is tried only when the operating point fell
back to a transient, and any other failure ends the bench.

Overshoot sink on VOUT, tried and removed
-----------------------------------------

An overshoot sink on VOUT was tried: a copy of MI against a fixed share of NB detected an EA that had cut
MP, and a 300:1 NMOS mirror in ldo_pass pulled 150 to 300 uA from VOUT. The detector needed MI to carry a
bias of about 35 nA at no load, which raised the buffer's transconductance at light load twentyfold. The
phase margin at 10 uA fell to 19.5 degrees at tt, and several operating points only converged through
ngspice's transient fallback. The sink and the bias were removed. 

Output left high at no load
---------------------------

With no load, a dip of VIN to 1.9 V or an enable from a charged output left VOUT 35 to 80 mV high, and
only the 1 uA string discharged the 1 uF (brown-out error 4.36% at ss_cold and en_toggle error 3.71% at
tt on the extracted core). An overshoot sink now pulls VOUT back while the error amplifier has cut MP.

The pass side cannot tell in time that the EA has cut MP. After the cut, GATE rises only on the MD
diode's own current, so the MP current falls as 1/t (3.6 uA 15 us after VIN returned at ss_cold, 0.3 uA
after 190 us). A copy of MP compared with a share of PB, tried first, turned the sink on 190 us after
VIN returned. EAOUT shows the cut within a microsecond. In regulation at no load it sits 0.19 V (ff_hot)
to 0.54 V (ss_cold) below VIN, and once VFB is high the mirror output MP2 pulls it to within 50 to 100
mV of VIN. MTOP, a 16u/1u PMOS from EAOUT with its gate on PB, then conducts and lifts DET (a new port of
ldo_bgea and ldo_core) against MREF, about 4 nA from a share of PB in ldo_pass. Two inverters take the
gate of MSINK (4u/2u) to VIN, and it sinks 0.58 mA at ff_hot to 0.79 mA at ss_cold. In regulation MTOP
passes about 1 nA at ff_hot and a few fA at ss_cold, so DET stays within a few mV of ground, and the
bias costs about 10 nA (3.66 to 3.67 uA at tt). MTOP adds 6 fF of wiring to EAOUT (106 fF in all), and
the phase margin at ss_cold and 100 uA fell from 55.4 to 54.2 degrees.

The sink lets go 0.3 to 1% above the operating point, where MTOP's current falls below MREF's. The line
step at ss_cold and 2.5 V is still about 1.2% high after 300 us for that reason.

Two versions before it failed the operating points on the extracted core:

- MTOP's current through an NMOS diode, and an 8:1 mirror of it against a PB share on a node that was
  pulled down to turn the sink on. Gmin stepping holds every nanoamp node near ground, and there that
  node turned the sink on, so ``en_toggle`` at tt fell back to a transient at VOUT 0.59 V. As built,
  DET is the only nanoamp node, and held low it keeps the sink off.
- MTOP of 4u/1u against 1 nA. Two of ten mismatch samples of ``loop`` at tt and 10 mA fell back to a
  transient at VOUT 0.39 V. In one of them the operating point converged with the sink's gate on GND,
  with MTOP's gate on VIN, or with MREF four times as strong. MTOP and MREF were then both made four
  times larger, which keeps the trip point and makes DET four times stiffer and faster.

DET falls only on MREF's current, so the sink lets go a few microseconds after the EA does. The first
inverter has a strong PMOS and switches near 2.1 V, so DET has less far to fall.

The figures above come from single-bench runs of ``signoff sim`` on the extracted core while the sink was
designed. The whole run on commit 22794f7 gives a brown-out error of 0.60% and an EN-toggle error of
0.61% at worst, and a phase margin of 53.2 degrees at ss_cold and 100 uA.

The sink acts whenever the EA has cut MP, at start-up and after a load step down too (settling error of
the no-load start-up at tt 0.56% against 1.84% before). With VSNS held 2% high and VOUT held at 1.8 V,
``noload`` finds the sink on, so its pass current is MP's less the sink's.

Operating point before an analysis in the same session
------------------------------------------------------

When the loop bench printed VOUT from an ``op`` and then ran ``ac``, the second operating point failed
gmin and source stepping and fell back to a transient one at VOUT of 0.58 V or less, while the first had
converged. A ``reset`` between the two makes the second solve start afresh, and it converges. The benches of the
repair do so.

Start current through one 400 um gate
-------------------------------------

MST as a single 0.5u/400u device made the drawn core a 406 um by 83 um strip (33,681 um2), because a MOS
gate can be neither bent nor split for LVS, and put 244 fF of wiring on EAOUT. Five 0.5u/80u devices in
series carry the same current and brought the core to 100.6 um by 199.5 um (20,071 um2). As landed, with
MST of 0.5u/70u, the core measures 100.6 um by 175.6 um (17,672 um2, ``signoff run
signoff/ldo_core.toml``).

Second DC solution at 20 mA
---------------------------

A DC sweep run after other analyses in the same session had once settled at VOUT 1.891 V and VFB
1.055 V at 20 mA, tt. That VFB is 0.558 of VOUT, while the divider at the code used gives 0.579, so the
state does not fit the string. We could not find it again: a ``.nodeset`` at that state converges to
1.795 V, and a sweep of a forced VOUT from 1.70 to 2.00 V at 20 mA shows the net current into VOUT
crossing zero once, at 1.795 V. A transient that starts from VOUT 1.891 V and VFB 1.055 V
(``second_solution``) is back at 1.794 V after 20 us at tt and within 10 mV at ss_cold and ff_hot, so
it is no state the regulator can stay in, and no row is kept for it.

Transient fallback in the EN-step bench
---------------------------------------

The EN-step bench runs a shut-down macro and a running one in the same deck, and its operating point
fails Newton, gmin stepping and source stepping at every corner, so ngspice falls back to a transient
operating point. With the enable hold in the circuit, that fallback left the running macro of one
mismatch sample at VOUT 0 V. Start points for the shut-down macro (VOUT, VFB and HOLD at 0 V, GATE at
VIN) made the solve converge by gmin stepping on the schematic, but went with the hold. The bench
prints VOUT of the running macro at time 0 (vout_op_v), and the row op_en_step bounds it at 1.7 to 1.9 V,
so a fallback that ends anywhere else fails.

Operating points of the extracted core
--------------------------------------

Once the regulator benches simulated the core from Magic's extraction, some mismatch samples of the trim
bench failed Newton, gmin stepping and source stepping, and fell back to a transient, which the bench
refuses. Magic writes the body of each rppd and rhigh bar as a net of its own, held to ground only by a
1e15 ohm resistor and its capacitors (55 nets, 275 fF). The kit's resistor models carry the body
capacitance already, so ``make extract`` drops these nets with their capacitors, and with them the
shorted dummies that LVS drops too. The nominal trim over corners still failed at ff_hot, 27 C, from
every start point, although a DC sweep of the temperature from -40 C reaches the same solution (1.80016 V
against 1.80015 V on the schematic), so the trim bench takes that path when every start point fails.

With the enable hold and the clamps of the output-short repair in the circuit, more operating points
failed on the extracted core: the loop bench at ff_hot and 30 uA fell back to a transient at VOUT
0.26 V, and the EN-step bench at tt to one at VOUT 0 V, which the operating-point rows caught. Start
points for the Brokaw collector X, the cascode gate NC and the Q1 emitter E1 (1.0, 1.8 and 0.47 V) made
both converge, but other loads and samples then failed (the loop at ss_cold and 10 uA, eight of ten
EN-step samples). Newton is fragile here: in one loop case, start points for KICK and HOLD together
failed while either alone converged. The trim bench keeps the start points for X, NC and E1, and the
other benches start from VOUT, VFB and KICK as before.

The regulator benches probe the Brokaw pair as ``xcore.xbgea.x``. signoff maps such a probe onto the
flat name of an extracted cell (``xbgea_x``) only where the deck instantiates that cell itself, and the
benches reach the core through ldo and ldo_loop, so ``make extract`` puts the dots back.

Model: a second solution with VOUT far above VIN
------------------------------------------------

The first cut of the Verilog-A model settled at VOUT 42 V in the load-step deck at tt (the model bench,
``python3 benches/model.py`` at tt, before commit 193fada). Its pass device
carried channel-length modulation as ``1 + lambda VSD``, and with VSD near -40 V that factor crossed
zero, so the reverse current of MP vanished there and Newton found an equilibrium. The factor now uses
VSD only where it is positive (``max(VSD, 0)``), in the model and in the fit alike, and the operating
point lands at 1.8048 V against 1.8045 V on the transistors.

Model: sinks that pull their nodes below ground
-----------------------------------------------

The next cut settled at VOUT of -6.6 V (the same bench, ``signoff sim signoff/ldo.toml model --corner
tt``). The buffer's sinks on GATE and the overshoot sink on VOUT were
current sources with no drain voltage in them, so they kept drawing current through zero volts. Each
NMOS sink now falls off as its drain nears ground (a factor ``tanh(V / 0.1 V)``), as a transistor leaves
saturation.

Model: the curvature of the amplifier turned its drive round
------------------------------------------------------------

At ss_cold the model's operating point had VFB near 0 V and EAOUT at 42 V (``signoff sim
signoff/ldo.toml model --corner ss_cold,ff_hot``, before commit 193fada). The amplifier's output
current carries a quadratic term fitted over VFB of 0.98 to 1.12 V, and far below that span the square
outgrew the linear term and reversed the drive. The quadratic term now acts on ``0.1 tanh((VFB -
VREF) / 0.1 V)``, so it stays bounded, and the fit uses the same expression.

Model: a transient that stalled at ss_cold
------------------------------------------

With every parameter fitted at ss_cold (``signoff sim signoff/ldo.toml model --corner ss_cold``, before
commit 193fada), the model's load step at 100 mohm ran for 14 minutes without ending, while the same deck at 10 mohm took under a second. Small changes to any of several parameters
(the mirror capacitance, the gate capacitance, the node capacitance of X) let it finish, so the model
sat on a numerically fragile point rather than on a wrong one. The gate capacitance was written as
``C(VSG) ddt(VSG)``, which OpenVAF turns into an implicit equation. It is now a charge with a closed form
(two soft steps, ``ddt(Q(VSG))``), and the fit takes the capacitance as the derivative of that charge.
The run then takes under a second at every corner (``signoff sim signoff/ldo.toml model``).

Model bench: an ngspice variable named temp
-------------------------------------------

The block-current deck loops over temperatures, and with the loop variable named ``temp`` ngspice
answered ``bad type given for option temp`` on every ``option temp=...`` line, because options and
variables share one name space. The loop variable is now ``celsius``.

Datasheet benches: a start point and a noise input
--------------------------------------------------

The first whole run of ``make record-datasheet`` stopped at the no-load current bench (``iq_vin``) at tt,
85 C and 3.0 V, where the operating point fell back to a transient and left VOUT at 0.46 V. The bench
had started ENA at VIN, and the usual start of 2.5 V converges there, so the bench now starts ENA at
2.5 V and solves a point again with ENA at VIN only when its VOUT is off. The noise bench first
aborted with "Too many iterations without convergence", which ngspice prints when the input source of
``.noise`` has no AC value, so the supply source now carries ``ac 1``.

Short enables charged a running output
--------------------------------------

EN pulsed at 3.3 V with 20 uA of load, 20 us high every 100 us, raised VOUT at each enable: at tt it
read 1.850 V at the 3rd enable edge and 1.903 V at the 21st, against an operating point of 1.806 V, and
peaked at 1.916 V (``signoff sim signoff/ldo.toml en_pulses --corner tt`` on commit 80f822c). At each
enable EAOUT fell from VIN to 1.87 V within half a microsecond, because the Brokaw collectors start
pulling before the PMOS mirror does, and the buffer took GATE down to 1.1 V for about a microsecond.
MP then drew 39 mA from VIN. The overshoot sink takes back about 8 mV in the 17 us that such a pulse
leaves it, so the output ratcheted up pulse by pulse until the sink and the pull balanced near 1.9 V.

MU in ldo_pass now holds GATE at VIN for 4 to 8 us after every enable (4.2 us at ss_cold and 3.3 V to
7.7 us at ff_hot and 2.5 V, from ENA to ENH at half of VIN, in scratch runs of the first enable of
``en_pulses`` on commit f918b4a at each corner and supply). It is driven by ENH, a delayed
copy of ENA: MDN, a 0.5u/400u NMOS, discharges a 10u/20u MOS capacitor once ENA is high, and MDP
recharges it at once when ENA falls. The EA has settled with MP cut by the time the hold ends, so an
output that is already in regulation sees no pull, and an enable shorter than the hold never releases
GATE. A first timer with MDN of 0.5u/100u and a 10u/10u capacitor held GATE for only 1 us and still let
the buffer pull GATE to 1.1 V at tt. The timer node sits at 0 V in regulation, the side to which gmin
stepping pulls a weak node, so it does not repeat the convergence trouble of the hold tried for L5,
whose node sat at VIN.

With the hold, the 20 pulses at tt peak at the operating point itself (1.8065 V) and leave VOUT 0.7% low
at the last enable edge, because the 20 uA load discharges the output while the macro is off and the EA
has not taken GATE down yet when EN falls again. The EA recovers within 300 us of the last enable
(``en_pulses`` at tt and ff_hot, and 10 mismatch samples at tt, on the extracted core).

Enable lines that switched too fast for the transient
-----------------------------------------------------

The new EN input snaps in tens of nanoseconds, and with the enable inverters of 1u/0.5u and 0.5u/0.5u
behind it ENB and ENA switched the core just as fast. The EN pulse train at tt then stopped with
"timestep too small" on a Q1 unit at the third disable with a 1 us largest step, and at the 13th with a
0.2 us one, although the circuit was only shutting down. A 20 ns largest step got through, so the
trouble was numerical. With 4 um channels in both enable inverters, ENB and ENA switch the core over
about 0.2 us, as a 1 us EN edge did with the old inverter, and all 21 disables run with a 1 us step at
tt and ff_hot. Slowing only the hold timer's recharge also got through 900 us but stopped at 1.71 ms.

Start points of the new enable block
------------------------------------

The benches started ENA at 2.5 V whatever their supply. With the new enable block, 4 of 10 mismatch
samples of ``en_pulses`` at tt (VIN 3.3 V) fell back to a transient operating point. At 2.5 V the slow
enable inverter half drives the hysteresis switch and the core's PMOS switches. Started at the bench's
own VIN, all 4 converged. Operating points alone, solved from the decks of 95 runs over the three corners
(regulation, loop, line, start-up, EN and mismatch benches), then fell back in 5 runs with the new
block and in none with the old inverter in its place, so the weak nodes of the new block (X, N1 and the
hold timer D) were given start points as well: X and D at 0 V and N1 and ENH at VIN, next to ENA at VIN
and ENB at 0 V. That left 2 of 95. A first inverter with a strong PMOS and a 0.5u/100u NMOS left 1 of
95, but it lowered the thresholds by up to 84 mV and let 4 uA through at ff_hot, so it was not kept.
What settled the rest was itl2 of 200 (see the notes below): every run of the regulator benches at the
three corners then converged (``signoff sim`` of 15 benches with ``--samples 0`` on commit 0dff081).
The cold macro of ``en_step`` starts in shutdown, so its enable nodes start at the shutdown levels.

A DC step from shutdown into regulation
---------------------------------------

The first ``en_level`` swept EN up and down in DC over the whole range. In 5 of its 12 runs over the three
corners a DC point failed, either where the enable starts the regulator from shutdown or at the first
point of the sweep down. Slow ramps (1 V/ms) in place of the sweeps stopped with "timestep too small" on a
Q1 unit in 1 to 4 of the 12 runs, while only the input stage was moving, and relaxing trtol to 10 made that
worse. The bench now sweeps in DC and stops each sweep where X, the input stage, crosses half of VIN. That
is within one 2 mV step of where the input snaps, and ENB and ENA have not moved yet, so no DC point has
to jump between shutdown and regulation. Where the sweep down starts from a transient fallback off
regulation (ss_cold, no load, 2.5 V), it is run again from a start without GATE and EAOUT. With itl2 of
200 all 12 runs are met (``signoff sim signoff/ldo.toml en_level --corner tt,ss_cold,ff_hot`` on commit
0dff081).

Operating points that fell back on mismatch samples
---------------------------------------------------

Sample 41 of ``make record-trim-300`` and three loop runs of ``make record-crossings`` fell back to a
transient operating point from every start point, and the review found the no-load point at ff_hot
converging only from the benches' start points. To see how often this happens, we solved the operating
point of the regulation deck at the three corners and at loads of 0, 10 uA, 100 uA, 1 mA, 10 mA and
20 mA, nominal and on 29 mismatch samples (540 points, scratch runs of the deck under build/). From the
benches' start points 13 of them fell back, and each ended at VOUT of 0.38 to 0.97 V with GATE below
1 V, which is the transient operating point stopping in the middle of a start-up.

More start points only moved the failures about:

==============================================  ==========
Start points added to the benches' own          Fell back
==============================================  ==========
none                                            13 of 540
GATE at VIN - 0.4 V                             21 of 180
GATE at VIN - 0.3 V and EAOUT at VIN - 0.2 V    6 of 126
EAOUT at VIN - 0.3 V                            9 of 540
EAOUT at VIN - 0.2 V                            9 of 180
EAOUT at VIN - 0.4 V                            4 of 180
RUN of the start-up block at VIN                5 of 540
RUN at VIN and EAOUT at VIN - 0.3 V             34 of 540
==============================================  ==========

The smaller sets are the nominal point and the first 9 samples (180), and the nominal point and the first
5 samples at seven loads (126). Each failing point had failed dynamic gmin stepping, true gmin stepping
and source stepping in turn, and ngspice gives each gmin or source step at most itl2 iterations, 50 by
default. With ``itl2=200`` in the options of ``signoff/ldo.toml`` none of the 540 points fell back. With
GATE and EAOUT started near VIN as well, one did (ff_hot, no load, sample 4), so the benches keep the
start points they had.

With that option, sample 41 of the trim at tt converges from the first start point and trims to 1.25 mV
at code 20, and the three loop runs of the crossings (ff at 2.5 V, 10 and 12.6 mA, sample 6, and tt-sf,
12.6 mA, sample 8) converge with phase margins of 64.6, 64.9 and 64.4 degrees. The same runs without it
still fell back, at VOUT of 0.80, 0.80 and 0.41 V. In ``signoff sim signoff/ldo.toml trim --corner tt
--samples 40`` no sample needed a second start point, and ``trim_corners`` no longer needs the
temperature sweep at ff_hot. Each bench of ``signoff/ldo.toml`` run alone at the three corners gives
the figures that the README quotes from the last whole run.

Load released to an open output
-------------------------------

The first cut of the ``release`` bench drew 20 mA through a current source in the operating point of
its transient and stepped it to 0. At ff_hot that point failed Newton, gmin and source stepping, and the
transient operating point stopped with "timestep too small" on the Q1 unit x142 (``signoff sim
signoff/ldo.toml release --corner ff_hot``). A current source keeps drawing 20 mA while the loop is not
yet up, so a search that passes through a low VOUT drags the output below ground. The 20 mA solution
itself, given as the start of GATE and EAOUT (1.61 and 2.36 V), fell back to VOUT of -1.96 V, and with
``itl2=200`` the nominal point converged but mismatch sample 3 of 10 at tt still fell back, to -16.6 V.

The bench now solves only the no-load point, which is also the reference of its error, and the
transient loads the output itself with 20 mA from 21 to 120 us before the release at 121 us. VOUT just
before the release equals the 20 mA operating point of the regulation bench at every corner (1.7957,
1.7993 and 1.7890 V). The bench needed no largest step of its own, and its default is 20 ns.

Largest step of long transients
-------------------------------

Unless told otherwise, ngspice takes the print step of a transient as its largest step, and it stops
with "timestep too small" below 1e-11 of the largest step. A 2 ms EN ramp at ff_hot (EN from 0 to 3.3 V
between 0.1 and 2.1 ms, scratch deck under build/) with a largest step of 1 us stopped on the Q1 unit
x142 at 1.13 ms, with EN near 1.7 V, at no load and at 20 mA, and on one of three mismatch samples. With
0.5 us it ran nominally and on nine samples at no load and on three at 20 mA, and 0.2 and 0.1 us gave
the same peak within 0.2 mV. The two 2.1 ms transients of ``startup_kick``, whose print step of 1 us was
their largest step, now take 0.5 us, and their release points move by less than 0.02%. ``en_toggle``
names its largest step of 100 ns.

Planted faults that no longer converge at ss_cold
-------------------------------------------------

With the new enable block, two patched circuits fail to converge at ss_cold in the whole run of
``signoff run signoff/ldo.toml`` on commit 0dff081. Q1 and Q2 exchanged fails its operating point at no
load, and the tracking sink drawn with ten times its units fails both operating points of the load
step. Newton, gmin and source stepping fail, and the transient fallback stops with "timestep too small"
on a Q1 unit, so signoff reads an error there rather than a miss. The other runs miss by far (83.3% and
51.4% of regulation error at ff_hot and tt, and 1432 and 700 mV of undershoot). Before the enable block
the ss_cold runs fell back to a transient operating point that still missed. With the hold taken out
of a copy of the tracking-sink netlist, the fallback finishes again (VOUT 0.48 V), so the hold, which
keeps GATE at VIN through the first microseconds of the fallback transient, is part of the cause.
A longer fallback transient (``optran`` up to 100 us) and itl2 back at 50 did not help the tracking
sink. Both faults stand in ``signoff/pending`` until their patched circuits converge at every corner.

Load step and margin lost to the core's wiring
----------------------------------------------

On the extracted core, the load step at tt (10 mohm) undershot 25.5 mV and overshot 19.6 mV, against
15.3 and 12.1 mV on the schematic, and the lowest phase margin fell to 53.2 degrees (ss_cold, 100 uA).
To find the cause, the wiring capacitance of one net at a time was taken out of a copy of the
extracted netlist under build/ and ``load_step`` was run again at tt (scratch decks copied from a run
of ``signoff sim signoff/ldo.toml load_step --corner tt`` on commit bf0c48b). Without the 108 fF on
EAOUT the step was 15.3 and 12.4 mV, and without all wiring 14.0 and 11.3 mV. PB (110 fF) gave back
2.9 mV, and no other net more than 1.3 mV. Moving EAOUT's coupling to ground gained only 2.3 mV, so the
amount of capacitance on EAOUT mattered more than where it coupled. The same copies at ss_cold and
100 uA gave 70.4 degrees without EAOUT's wiring and 57.1 degrees without C_EA.

Two changes were tried in turn, each measured with ``load_step`` at tt and ff_hot and ``loop`` at
ss_cold and 100 uA on the extracted core:

.. list-table::
   :header-rows: 1

   * - Attempt
     - EAOUT wiring
     - Load step, tt
     - Load step, ff_hot
     - Margin, ss_cold, 100 uA
   * - Drawn core of bf0c48b
     - 108 fF
     - 25.5 / 19.6 mV
     - 28.1 / 20.4 mV
     - 53.2 deg
   * - 1. EAOUT drawn as a quiet net, C_EA kept
     - 62 fF
     - 19.8 / 15.6 mV
     - 21.6 / 16.2 mV
     - 60.8 deg
   * - 2. EAOUT and PB quiet, C_EA taken out (commit 78d1afb)
     - 53 fF
     - 16.2 / 12.9 mV
     - 17.7 / 13.7 mV
     - 68.0 deg

In the first attempt, the layout script puts every MOS device on EAOUT into one strip of its kind, so the
lone 0.3 um bias device no longer sits in a far row with a 58 um track of its own. EAOUT takes the lane
next to the devices in each channel with an empty lane above, and its Metal4 spine keeps free slots on
both sides. Its Metal3 tracks shrank from 169 to 96 um. The 38 fF of C_EA had been drawn when the
schematic had no wiring, and on the drawn core the wiring alone is larger. The second attempt takes C_EA out and
treats PB as a quiet net too, which brings PB from 110 to 82 fF. It meets the 18 mV aim at tt and
ff_hot, and the worst margin over the loads at each corner is 61.5 (tt, 10 mA), 61.0 (ss_cold, 10 mA)
and 63.0 degrees (ff_hot, 20 mA), from ``loop`` run at each corner on the circuit of commit 78d1afb. The core grew
from 18,750 to 19,177 um2.

The whole run of ``signoff run signoff/ldo.toml`` on commit 78d1afb met every row of the regulator but
model_undershoot, and caught the two planted faults that had stood on the pending list (their patched
circuits converged at ss_cold again). The load step was 16.2 and 12.9 mV at tt, 13.9 and 11.3 mV at
ss_cold, and 17.7 and 13.7 mV at ff_hot, and the lowest phase margin 61.5, 61.0 and 63.0 degrees.

Model: an output conductance taken beyond the loop's span
---------------------------------------------------------

In the same run the model's load step at ff_hot was 21.8 mV in both directions at both ESRs, against
17.7 and 13.7 mV on the transistors (30.0% off). The model's level simply fell by 21.8 mV under load,
twice the drop of the transistors, because its loop gain was half. The amplifier fit had taken an
output conductance of 60 nS at ff_hot against 26 nS at tt. Its deepest curve, EAOUT 1.3 V below VIN,
carried 67 nA against 19 nA at 1.1 V. A scratch deck on the model bench's run at ff_hot read MCLAMP's
own current as 0.9, 21 and 301 nA at 1.2, 1.3 and 1.4 V below VIN, so the clamp from PB, not the
amplifier, bent that curve. Before the redraw the transistors' larger undershoot hid the error. The
loop holds EAOUT between 0.2 and 1.2 V below VIN from no load to 20 mA (``load_sweep`` at ff_hot and
the record), so the amplifier bench now stops at 1.1 V. The fitted conductance at ff_hot is 31 nS, and
model_undershoot is 7.3, 6.1 and 2.9% at ff_hot, tt and ss_cold (``signoff sim signoff/ldo.toml model``
at each corner).

The whole run on commit 7ec8e81 then ended SIGNOFF PASS, with the load step and margins above unchanged
and model_undershoot at 7.3% at most.
