Design failures
===============

Each entry is a failure that a simulation showed while the regulator was built, with its cause and the
fix that went in. The figures come from the schematic at the corner named.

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
