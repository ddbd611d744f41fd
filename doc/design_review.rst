Design review
=============

The plan was reviewed before any circuit was drawn, by hand calculation from the kit's process
specification and model files. Each finding below was worked through a concrete failing case, the plan
was fixed, and a bench or run now covers it. A second review of the plan added the cases S1 to S4. The
last column names the bench in ``signoff/ldo.toml`` (or the recorded make target) that covers the case,
and says where that part is not built yet. Figures quoted in the table come from the schematic, from the
bench named beside them as ``signoff sim`` prints it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - blocker
     - Cc into the Q2-side cascode reaches EAOUT inverted through the mirror, a right-half-plane zero
       near 20 to 30 kHz (no margin at 0.1 to 0.3 mA). With EAOUT on Q2 the DC loop is positive, and a
       3.3 V ramp overshoots by 0.15 to 0.25 V.
     - EAOUT on the Q1 collector, mirror diode on Q2, Cc into the Q1-side cascode source.
     - ``loop`` at 0.1 and 0.3 mA at every corner; ``bgea_ac`` (phase above the zero);
       ``startup`` at ff_hot, 3.3 V, no load.
   * - R2
     - blocker
     - The NMOS follower (source near VIN, body at ground) reaches only VIN less 1.1 V, so it is off at
       every load at tt. The PMOS branch had no signal input, and a high resistance at GATE makes the
       1/2000 tracking sink regenerative.
     - GATE must span about 0.5 V to within 30 mV of VIN with a follower's sign, the PMOS branch carries
       the EA signal over the top, R_GATE stays below 1000 / gm_MP and the gate pole 3 times above the
       crossover.
     - ``buffer_dc``; recorded ``make record-load-sweep``; ``regulation`` and ``line`` at every corner.
   * - R3
     - blocker
     - R2/R1 set for a 1.2 V base leaves +530 ppm/K with npn13G2, so after a 27 C trim VOUT is -3.4% at
       -40 C and +3.2% at 85 C, which the divider trim cannot remove.
     - R2 for zero temperature coefficient (2 R2/R1 near 7, VB 1.05 to 1.1 V), divider gain near 1.7.
     - ``bgea_temp`` (recorded ``make record-bgea-temp``); ``trim_corners``.
   * - R4
     - blocker
     - The kit draws a 10% area error per npn13G2 instance whatever its Nx. With 1 and 8 instances the
       untrimmed output spreads by 2.7% (one sigma), beyond the trim.
     - Q2 of 4 instances, Q1 of 32; trim ends at exactly -5% and +5% of 1.800 V.
     - ``trim`` with 40 samples, printing each sample's untrimmed error and code.
   * - R5
     - blocker
     - At ff_hot MP leaks 35 to 110 pA/um, so with its gate 0.15 V below VIN it passes more than the
       1.5 uA string and VOUT climbs at no load.
     - MP sized for 0.15 uA or less of off current at ff_hot (2.8 nA as built). MP is a 500:1 mirror of the
       gate diode, so the buffer bounds the no-load pass current directly (0.3 uA at VSG 0.24 V).
     - ``regulation`` at ff_hot, no load; ``noload`` (string current less pass current).
   * - R6
     - blocker
     - With no load, 1 uF discharges only through the string, so a start-up overshoot stays for tens of
       milliseconds, while an error taken against the run's own end reads near zero.
     - settle_pct against the deck's own operating point at the final VIN and load; loop cuts MP within
       about 1 us of regulation.
     - ``startup`` at no load, 2.5 and 3.3 V, every corner.
   * - R7
     - major
     - With C_EA of 0.5 pF the margin and cascode-pole rules conflict, and at ss_cold the higher EA gain
       gives 41 degrees at 0.1 mA; the worst load falls between the locked points.
     - C_EA 0.2 to 0.3 pF, Cc 5.5 to 6 pF, r of 3.7 or less at ss_cold, three loads a decade. As built,
       Cc is 4.07 pF and C_EA 0.13 pF in all, because 5.5 pF put the cascode-node pole under 1 MHz.
     - ``loop`` at 8 loads, 2 ESR, 3 corners; recorded ``make record-pm-sweep`` at ss_cold.
   * - R8
     - major
     - EN rising at full VIN, or a VIN dip, kicks the core while PB is at VIN, so the sinks pull GATE
       down and VOUT passes 1.95 V before the EA can slew.
     - Kick released on VFB above 0.8 V and on half the Brokaw current; a sense current limit near
       60 mA. As built, VFB above 0.8 V ends the kick on its own, and MP's current is bounded by the buffer
       at 37 to 50 mA at 2.5 V and near 78 mA at ff_hot, where the limit does not yet engage sharply.
     - ``en_step`` (from 0 and from 1.8 V) and ``vin_dip``.
   * - R9
     - minor
     - Cc's far end is inside ldo_bgea, which ldo_core cannot reach through its ports.
     - Cc and C_EA are placed inside ldo_bgea.
     - The netlist of ldo_core and its LVS (``signoff run signoff/ldo_core.toml``).
   * - R10
     - minor
     - The CPU estimate left out the fault reruns and the analog configuration.
     - Each fault aims at its cheapest catching row: the trim bus at trimmed_output, the Brokaw pair at
       regulation_corners, the tracking-sink ratio at load_undershoot, the emitter strap at the core's
       LVS. The model bench runs the transistors' load steps while it fits, so it adds about two
       minutes a corner.
     - Per-check times in ``build/signoff/ldo/report.json``.
   * - S1
     - blocker
     - EN low for a while with VOUT still charged, then high: a replica fed from PB has no current, the
       cascode gates stay low, the Brokaw cell cannot conduct, and a kick that waits for PB current drives
       MP until VOUT passes 1.95 V.
     - The cascode gates come from VFB through a PMOS follower fed by an EN-gated start current, so they
       never wait for PB; VFB above 0.8 V ends the kick on its own, so a charged output is never kicked.
     - ``en_step``, the running macro disabled for 200 us and enabled again (row en_step_peak).
   * - S2
     - blocker
     - At tt and 20 mA the follower is off and GATE sees the drains of a degenerated mirror and the sinks,
       so the 1/2000 sense loop has a gain above 1 and a right-half-plane pole near 2 MHz.
     - The buffer works in current mode: MP is a 500:1 mirror of a PMOS diode on GATE, so GATE sees about
       1/gm of that diode at every load, and the sense loop gain stays at 0.12 to 0.21.
     - ``buffer_dc`` (r_gate_ohm, sense_loop_gain at each load); ``loop`` at every corner.
   * - S3
     - major
     - EN rising at full VIN from VOUT of 0: Cc pushes about 0.36 uA into the Q1 collector, which the
       cascode cannot sink, and VCE reaches 1.3 to 1.5 V before Q1 conducts.
     - While the kick flows, a switch gated by KICK holds the Q1 collector at VFB; in shutdown X, Y and the
       cascode gates sit at VFB. VCE is now recorded in the EN-step and VIN-dip runs too.
     - ``en_step`` and ``vin_dip`` (rows en_step_vce, vin_dip_vce). Disabling a running macro at ss_cold
       also reached 1.25 V until the feed-forward capacitor across the upper divider leg went in.
   * - S4
     - major
     - A ground-referred buffer input holds EAOUT fixed at constant load while PB rises with VIN, so the EA
       absorbs about 0.8 V and VOUT moves about 14 mV from 2.5 to 3.3 V.
     - The buffer input is a PMOS with its source at VIN through degeneration, so EAOUT tracks VIN at
       constant load (d EAOUT / d VIN of 1.03 to 1.06 at 20 mA).
     - ``line`` at every corner (row line_regulation); ``buffer_dc``.

Review of the landed schematic
------------------------------

A later review read the landed schematic and ran short simulations on it (operating points, the loop at
the crossings, shorts, overloads and supply steps). Each case has its rows in ``signoff/ldo.toml`` at
every corner, run on the extracted core. The first repairs of L1, L2 and L5 met their rows on the
schematic but were taken back, because on the extracted core the L1 repair stalled the start-up and the
L2 and L5 repairs stopped operating points from converging (see the design failures). The repairs now
in the circuit meet every row of L1 to L6 on the extracted core at the three corners, in the whole run
of ``signoff run signoff/ldo.toml`` on commit 22794f7 whose figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - major
     - No load, VIN stepped 2.5 to 3.3 V with 1 us edges, or dipped from 3.3 to 1.9 V for 50 us: VOUT is
       left 14 to 79 mV high, and only the 1 uA string discharges 1 uF.
     - An overshoot sink: MTOP in ldo_bgea passes current to DET once EAOUT is pinned near VIN, and MSINK
       in ldo_pass then draws 0.6 to 0.8 mA from VOUT (brown-out error 0.60% and line-step error 1.18% at
       worst on the extracted core, see the design failures). Tried before: the cascode gate follower
       on a 1:4 copy of PB and a start current from VSNS, C_EA to VIN, and the RUN pull-down off VFB;
       taken back because the start-up stalled near 1.1 V on the extracted core.
     - ``line_step`` and ``vin_dip`` at 1.9 V (rows line_step_peak, line_step_error, line_step_op,
       brownout_peak, brownout_error, brownout_op).
   * - L2
     - major
     - VOUT shorted through 20 mohm at 3.3 V: Q2's VCE reaches 1.24 V at tt and 1.26 V at ss_cold, and VFB
       falls to -0.30 and -0.35 V. The peak comes 170 ns into the short, while VFB is still above ground.
     - CVE (1 pF) holds the emitters while the bases fall, the diodes MXD and MYD keep each collector
       within a threshold of VFB, and MXC drains Cc's current from X while KICK is high on the way back
       (1.062 V at worst on the extracted core, ss_cold and 3.3 V). Tried before: clamps MXE and MYE gated
       by NB with a diode MFD (1.208 V on the extracted core).
     - ``short`` at 2.5 and 3.3 V (rows short_vce, short_current, short_current_peak, short_recovery,
       short_recovery_peak, op_short).
   * - L3
     - minor
     - Load regulation from no load to 20 mA at ff_hot is 21 mV, and the Brokaw mirror output keeps only
       64 mV above its saturation voltage at no load.
     - Budgeted rather than changed: the bias that lowered EAOUT at no load went with the overshoot sink,
       which was removed. ``buffer_dc`` prints the mirror's saturation margin at each load.
     - ``trim_corners`` (row trimmed_drift) and ``regulation`` (row regulation_corners) on the extracted
       core; ``buffer_dc`` (mirror_margin_v).
   * - L4
     - minor
     - A failed operating point falls back to a transient one and the deck goes on (VOUT at 0.58 V in the
       loop bench at ff_hot, 10 uA).
     - Each bench that starts from an operating point prints its VOUT there as vout_op_v and resets before
       its main analysis.
     - One row a bench at 1.7 to 1.9 V (op_regulation, op_iq, op_loop, op_load_step, op_line,
       op_startup, op_en_step, op_en_toggle, op_short, line_step_op, brownout_op).
   * - L5
     - blocker
     - EN toggled at 3.3 V with no load: each enable adds 58 to 104 mV, because VFB sags to 0.73 V in
       shutdown, so the start-up kicks and the EA drives MP on at every enable.
     - MTAIL opens the Brokaw tail in shutdown, so VFB keeps the divider's ratio, and the overshoot sink
       of L1 pulls back what each enable adds (1.860 V and 0.61% at worst on the extracted core). Tried before: a
       hold that keeps GATE at VIN for 25 to 40 us after EN rises; taken back because it stopped
       operating points of the extracted core from converging.
     - ``en_toggle``, two enables from a charged output at no load and 20 mA (rows en_toggle_peak,
       en_toggle_error, op_en_toggle).
   * - L6
     - minor
     - A DC sweep after other analyses settles at VOUT 1.891 V at 20 mA, tt.
     - None needed: the state does not fit the divider, a forced-VOUT sweep shows one solution, and a
       transient from that state returns to 1.795 V within 20 us (see the failure notes).
     - ``second_solution``, a bench with no row.

Review of the drawn core
------------------------

A third review read the extracted core, its netlists and waveforms, and ran short cases on it. Every row
held, and the findings are about margin, a pin that can sit between the rails, short enables and the
sign-off's own lists. T1 and T6 were taken last, on the circuit that the other repairs left.
Figures here come from single-bench runs of ``signoff sim signoff/ldo.toml`` on the extracted core while
the repairs were made, unless a whole run is named; the README gives those of the last whole run.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - major
     - The wiring of the drawn core costs the load step and the margin (25.5 and 19.6 mV at tt against
       15.3 and 12.1 mV on the schematic, phase margin 53.2 against 58.6 degrees).
     - Taking the wiring of one net at a time out of a copy of the extraction put the cost on EAOUT
       (108 fF of wiring, 10.3 mV of the undershoot at tt) and then PB (110 fF, 2.9 mV). EAOUT and PB
       are now drawn as quiet nets (shared strips, the lane next to the devices with an empty lane
       above, free slots beside the spines), and C_EA is taken out, since the wiring alone was larger.
       EAOUT carries 53 fF and PB 82 fF. In the whole run on commit 7ec8e81 the load step is 16.2 and
       12.9 mV at tt and 17.7 and 13.7 mV at ff_hot at most, the lowest margin is 61.0 degrees
       (ss_cold, 10 mA), and the no-load current is 3.73 uA, as before. The model bench's amplifier
       fit now stops where MCLAMP starts to conduct, which the smaller undershoot had shown up.
     - ``load_step`` and ``loop`` at every corner on the extracted core, ``model``, and the attempts
       in the design failures.
   * - T2
     - major
     - phase_margin_mismatch ran at 10 mA, the worst load of the first schematic, while on the extracted
       core the margin is lowest at 100 and 300 uA.
     - The row runs at 100 uA, 300 uA and 10 mA. Before the redraw of T1, over 10 samples at tt the
       lowest margins were 55.7, 54.2 and 63.4 degrees, and at ss_cold and 100 uA 52.0 to 54.4 degrees
       (run by hand). In the whole run on commit 7ec8e81 the lowest is 61.1 degrees (10 mA, sample 1).
     - ``loop`` (row phase_margin_mismatch).
   * - T3
     - major
     - MU took the raw EN pin while the core followed the enable inverter, whose threshold was 1.17 to
       1.68 V. With EN at 1.8 V and VIN at 3.3 V, MU fought the buffer (VOUT 3.8 mV low, 32 uA more), and a
       slow EN ramp drew 5 to 27 uA through the inverter.
     - A new EN input in ldo_enable: MIN against a weak PMOS load trips near 1 V, rising with VIN, a load
       removed by ENA gives the hysteresis, and a starved inverter keeps the through-current small. MU
       follows ENH, a delayed ENA. Thresholds 0.77 to 1.09 V rising and 0.69 to 1.00 V falling over the
       corners at 2.5 and 3.3 V.
     - ``en_level``, EN swept up and down at 2.5 and 3.3 V, no load and 20 mA (rows en_rising,
       en_falling, en_hysteresis, en_crossover, en_shutdown_current, en_logic_level, op_en_level).
   * - T4
     - minor
     - A release from 20 mA to an open output at ff_hot voided its run, operating points at no load
       converged only from the benches' start points, and a 2 ms EN ramp at ff_hot stopped on a Q1 unit.
     - itl2 of 200 for every operating point (no point of 540 over corners, loads and samples falls back),
       a release bench that loads the output from its no-load operating point and then opens it, and a
       largest step on the transients longer than 1 ms.
     - ``release`` at every corner (rows release_peak, release_error, op_release).
   * - T5
     - minor
     - The pending list said that signoff takes a command bench's figures only when it reads the
       netlist, so the LU.b and wide-metal counts were gated by ``make rules`` alone. In
       ``signoff/ldo.toml`` a command bench with no cell runs, and its figures are judged.
     - The rule script is the bench ``rules`` there, and the row left the pending list.
     - Rows rule_lu_b and rule_wide_metal (0 at most) in every sign-off run.
   * - T6
     - minor
     - Four records predate the extraction and name no commit.
     - Every record is made again on the redrawn core. ``tools/record.py`` and the summaries write the
       commit and whether ldo_bgea and ldo_buffer were extracted or schematic at the head of each
       table, refuse a tree with uncommitted changes outside ``records/``, and read a command bench's
       core from its cells file. The load-sweep bench finds MF by its nets, so it runs on the
       extraction.
     - ``make records``, and the tests of the record tools.
   * - T7
     - major
     - EN pulsed at 10 kHz (20 us high) at 3.3 V with 20 uA of load pumped the output to 1.903 V at the
       21st enable edge against 1.806 V, because the EA pulls GATE for about a microsecond at every enable.
     - MU holds GATE at VIN for 4 to 8 us after every enable, timed by a long NMOS on a MOS capacitor in
       ldo_enable, so the EA has settled with MP cut before GATE is released. The train now peaks within
       1.5 mV of the operating point and ends 0.5 to 1.1% low (whole run on commit 49956af).
     - ``en_pulses`` at every corner and over 10 mismatch samples (rows en_pulses_peak,
       en_pulses_last_edge, en_pulses_error, op_en_pulses and the two mismatch rows).
