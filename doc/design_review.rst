Design review
=============

The plan was reviewed before any design work by three independent reads: ordinary operation, limits and mode
changes, and the budgets. A second read of the plan against the specification added two cases. Each later
landing that changed the architecture or the figures was read the same way, and its cases follow in sections of
their own. Every case has a test or a run in the project, named in the last column. The figures behind it are in
that record under ``doc/records`` or in the CI report. Unless a row says otherwise, channel, loop and open-loop
runs take cvc_core from its capacitance extraction and every other cell from its schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Clamp kick not recovered: after a 400 ns hold about 1 % of the 0.77 V kick is left on the op-amp output
       and enters P in the sensor period only (0.5 to 0.7 pF high at 10 pF, C_p1 300 pF).
     - serious
     - The clamp holds 16 clocks and opens one clock before the next excitation edge.
     - ``make cp1-sweep`` (err_pf at C_p1 0 and 300 pF) and ``make clamp-kick`` (residue at release).
   * - R2
     - Clamp reference shared with V+ and the shield: each clamp pushes 8 to 11 pC into vh, still 8 to 12 mV off
       at the clamp's opening, about +50 fF and lambda of 5 to 6.6e-4.
     - serious
     - A third cvc_levelbuf (vcl) drives only the clamp.
     - vcl_spread_uv in every channel run (plan: 100 uV). It is met at the three corners in CI but not at the ss,
       3.0 V, 85 C crossing (``make crossings``), where the reading stays within 0.003 pF; see F6.
   * - R3
     - Reset loop with the input selected: with 330 pF hung on the output through rst, 20 to 40 deg of margin.
     - serious
     - rst is never closed while an input is selected, and the core brings out fb apart from out.
     - The pm row takes the lower of the selected loop and the reset follower (``make loop-check``).
       v0_settle_uv in every channel run.
   * - R4
     - Offset change with common mode charges C_p1: at 70 dB of CMRR, 0.095 pF.
     - serious
     - PMOS pair with long L in its own well tied to the tail, cascoded tail.
     - dvos_uv of the openloop bench, ``make offset`` (four mismatch samples a corner) and ``make mismatch``
       (16 samples at tt, with the 30 pF reading).
   * - R5
     - Which reference values the calibration uses: the values at the reference nodes include switch junctions
       that C_x lacks; nominal values scaled by area miss the perimeter term.
     - serious
     - C_ref1 and C_ref2 are the sums of their MIM units, read back after each run at its corner. The host's
       values are a separate matter (F5).
     - Test ``test_references_from_their_units``, and every channel run.
   * - M1
     - Output and CDS range at the bcs corner: at 3.6 V and 30 pF the output reaches 2.22 V and X1 2.80 V.
     - margin
     - Op-amp gain target over 0.5 to 2.35 V, CDS range 0.3 to 2.9 V.
     - ``make offset`` (gain at 2.35 V), out_peak_v, cds_peak_v and cds_low_v in every channel run, and
       ``make range``.
   * - M2
     - The shield bus carries the parked inputs: up to 220 pC a step and 485 pF.
     - margin
     - Level buffer targets of 220 pC and 0 to 500 pF (1.55 nF stretch).
     - buffer_pm and its stretch row, ``make buffer-step`` (220 pC).
   * - M3
     - CPU time: the rows hold about 18 channel runs, and at 5 minutes a run CI passes 30 minutes.
     - margin
     - 3 minutes a fast run at the slow corner, stretch runs first.
     - README, CPU time. The 3 and 12 minutes are missed (pending list).
   * - N1
     - Over-range flags did not match the ranges: an open lead read near 0 pF and was flagged half the time.
     - minor
     - Flag every reading outside 2 to 32 pF.
     - Test ``test_flags_outside_2_to_32_pf`` and ``make overrange``.
   * - N2
     - Safe state at power-up and on reset entry: with VDDD low the shifters were undefined, and exc_l and
       exc_h could conduct together.
     - minor
     - The shared power-on clear (por and ready, D6 and D7) holds every switch open until VDDD is up. On reset
       entry the sequencer opens every switch and closes the safe set later (Q7).
     - overlap_ns in every channel run, ``make powerup`` (either supply 20 us ahead), seq_check.
   * - N3
     - Gate stress at 3.6 V on the shifters and drivers.
     - serious
     - See G1.
     - See G1.
   * - S1
     - Pad and ESD capacitance on the sensor pin only: it adds to C_x but not to the references, so every chip
       reads high.
     - serious
     - cvc_padload on each reference node, and the sensor pin must use the same pad.
     - read_tt and read_err (the bench puts cvc_padload on sen).
   * - S2
     - A model with one value each for gain, time constant, offset and injection is nearly linear whatever the
       circuit does, so the nonlinearity row would pass on it.
     - serious
     - The model takes gain, settling, injection and CDS gain against level from block runs (Q1).
     - ``make model-linearity``.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - At VDD = 3.6 V every driver and latch device of the switch cells held 3.6 V of V_GS when on, above the
       3.3 V that the process specification gives for the sg13_hv devices (sections 2.4 and 2.5).
     - serious
     - Every latch and driver runs between vss and a shared rail, vdrv = VDD - (VDD - abs(V_GS))/5
       (cvc_gatesupply). The rest of the stress came out in F3.
     - ``make stress``.
   * - G2
     - The sensor pad sits in the pad ring, a millimetre from the core: 74 fF of route to substrate reads
       0.07 pF high.
     - serious
     - The sensor route runs in a shield-driven sleeve, modelled as 350 fF to the shield and 15 fF of stub on
       every input. The rule is in the README.
     - ``make sensor-route`` (50 fF more to ground on sen).
   * - G3
     - Slow mode at the standard lead stopped at 2.97 us with 'timestep too small' in the sensor pad's diode.
     - serious
     - The stop came back with the cascoded cells and went with the cells of D1. Its likely cause, a long step
       across the end of a slew ramp, was found later (F2).
     - ``make slow-lead``.
   * - G4
     - The shield pin had no pad, and the level buffer benches did not carry the parked references.
     - margin
     - cvc_padload on the shield pin, and the parked references on the buffer benches.
     - buffer_pm in CI, the stretch row in ``make crossings``.
   * - G5
     - The power-on clear rested on a leakage ratio: with VDDD held at 0 its node settled at 0.88 V at fs.
     - serious
     - A real current holds por at vdrv while VDDD is down (D6).
     - ``make power-on``.
   * - G6
     - The loop bench ran on a hand copy of the channel.
     - margin
     - cvc_channel_open is the channel with the loop broken at the core's out and fb; the loop bench uses it.
     - pm in CI.
   * - G7
     - At the slow corner cds_out reached 0.336 V, under the plan's 0.35 V.
     - minor
     - The range is 0.3 to 2.9 V in use. cds_out goes under V_CL only while the clamp is open, where the clamp
       switch stays off.
     - cds_low_v in every channel run. Over-range inputs go further (F4).
   * - R2, R1
     - (checks) Whether the two reference arrays cancel; the clamp kick residue at fast against the plan's 2e-5.
     - check
     - The arrays exchanged in a copy; the residue kept, since it does not reach the reading.
     - ``make reference-swap``; ``make linearity`` and ``make clamp-kick``.

Review of the gate drive
------------------------

The cascoded switch cells of G1 held 27 transistors each and tripled the cost of a channel run, so the gate
drive was rebuilt around vdrv with 14-transistor cells and read again.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - CPU time: a fast channel run took 686 CPU s and CI 369 CPU minutes; the drawn core held 416 devices.
     - serious
     - 14-device cells on vdrv, wider transmission gate fingers, KLU.
     - README, CPU time.
   * - D2
     - The transmission gates' PMOS gates rise only to vdrv, so a PMOS is off only while both its terminals stay
       under vdrv plus a threshold.
     - serious
     - In use the highest switched nodes are out at the reset switch (at most 2.2 V, the gain row's range) and
       the ADC node at the clamp switch (2.55 V at tt and 30 pF in the model's step run), against vdrv of at
       least 2.58 V. During the supply ramp XC3 lifts por, so every latch is held open.
     - overlap_ns in every channel run, ``make powerup``.
   * - D3
     - vdrv droops at each switching edge, and a closed switch's NMOS gate with it.
     - margin
     - XC2 (20 pF) holds the droop and XR8 restores it long before the strobe. The droop is the same in every step,
       so it cancels in the reading.
     - ``make switch`` (vdrv_kick_mv), read_err.
   * - D4
     - Each latch's low side is kicked under vss at every opening edge, which adds to the gate voltage of the
       devices that it drives.
     - serious
     - Smaller latch loads and a larger XM9. The park switches' XM14 were still over the rating (F3).
     - ``make switch``, ``make stress``.
   * - D5
     - On resistance rises with the lower gate drive at the slow corner; the plan's 100 ohm for the large switch
       does not hold.
     - margin
     - None needed. The large switch reaches 202 ohm and the small one 3.48 kohm at the slow corner, and the
       longest time constants (reset switch on C_f, 0.17 us in a 1.7 us reset; the shield switch on 1.5 nF,
       0.3 us in a 20 us step) still settle.
     - ``make switch``; read_err at slow and the stretch row.
   * - D6
     - The power-on clear must hold every switch open with VDD up and VDDD down, for as long as that lasts.
     - serious
     - A long PMOS holds por at vdrv with about 3 uA; XM3 pulls it down once VDDD is up.
     - ``make power-on`` (no leakage stand-in, five process corners).
   * - D7
     - VDDD coming up behind VDD: the sequencer's reset state reaches the latches while por still holds them
       open, and each latch is pulled both ways.
     - serious
     - The enables act only through XM14, whose gate is ready, the inverse of por.
     - ``make powerup``.

Review of the model and the sequencer
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - S2 made concrete: a model that takes one gain, one time constant and one injection passes the
       nonlinearity row whatever the circuit does.
     - serious
     - The model takes error voltage against output level, settling and clamp-kick residue at 5 and 30 pF, CDS
       gain against level and injection at three levels, each from a block run at the corner.
     - ``make model-linearity``. The model does not reproduce the transistors' own bow, which is far inside the
       row (cause not traced).
   * - Q2
     - Noise sources that do not cancel: the two level buffers, the divider taps, the V+ switch, kT/C of the ADC
       node and the vcl buffer at each clamp opening.
     - margin
     - Each enters the model with its own transfer from .noise and its weight in P and in the calibration.
     - noise row in CI.
   * - Q3
     - Poly resistors silent in .noise would drop the divider's noise.
     - minor
     - The model bench stops unless an rppd unit makes 4kTR within a factor of 2.
     - Every model run.
   * - Q4
     - Drift across a round: a drift that is linear over a round does not cancel as it does within a period.
     - margin
     - The model prints the error per drift rate, and the datasheet gives the tolerated rates.
     - Model runs in CI.
   * - Q5
     - The block benches' operating points needed ngspice's transient fallback, and a slow servo in the step
       bench was left unsettled.
     - margin
     - The step bench starts as a period does after a supply ramp; the noise bench holds its output with a
       noiseless resistor.
     - Every model run of CI.
   * - Q6
     - The sequencer opened park3 for one clock at every start, and left its step counter unknown after an early
       reset release.
     - minor
     - A park opens only after its own select; the slow pin's synchroniser is cleared in reset.
     - seq_check and seq_reset.
   * - Q7
     - Reset entry just before a clock edge closed the safe set 1 ns after every switch opened.
     - serious
     - A second flop closes the safe set at the second clock edge after entry.
     - seq_check (a case 1 ns before an edge).
   * - Q8
     - The sequencer's timing at the flow's corners.
     - minor
     - ORFS repairs the kit's slow and fast Liberty corners in one run, with a 5 % derate.
     - seq_setup, seq_hold and seq_route.
   * - Q9
     - The loop bench's loop gain at tt (C_p1 300 pF, 30 pF) crossed unity at 48 kHz, while the step response of
       the same loop settled with a 0.18 us time constant.
     - serious
     - The bench measured an op-amp with no bias (F1).
     - See F1.

Review of the figures
---------------------

A review of the landing that added the model ran the benches again and read the netlists, the layout and the
records. It found figures that were not what they claimed, and these cases came out of it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The loop bench's optran ramped its current sources, and the factor fell back to 0 after the ramp. Every AC
       analysis ran with ibias at zero (131 nA in the bias diode), so the pm row was measured on an op-amp twenty
       times too slow.
     - serious
     - The ramp is 0. Each bench that takes its operating point from a transient or an op checks the bias
       current and v(ibias) (and a channel run its supply) before it prints a figure. The loop bench takes a
       1 mV step in the closed loop as an independent check.
     - pm in CI at every corner and point, ``make loop-check``: at the worst point (fast, C_p1 0, C_x 30 pF) the
       probe's loop gain predicts 7.3 % of overshoot and the step gives 8.1 %.
   * - F2
     - A channel run at tt, fast mode, C_p1 150 pF, C_p2 300 pF and C_x 17.5 pF stopped at 55.6 us with 'timestep
       too small' naming the sensor pad's diode, which took no part.
     - serious
     - A 22 ns step across the end of the op-amp's slew ramp left Newton diverged, and every retry started from
       that iterate. The channel deck holds its step to 10 ns (doc/failures.rst).
     - ``make range``: C_x from 2 to 32 pF on two leads and the point above, every run to its end.
   * - F3
     - Gate stress over the rating: XM14 of the park switches held 3.36 V at opening edges (ready at vdrv, the
       latch's low side kicked under vss), and at power-up with VDD ahead V+ floated to 3.37 V against the plus
       switches' NMOS gates at 0 V.
     - serious
     - ready stands at g1 of cvc_gatesupply, the latch loads are smaller, and two NMOS on por hold V+ at vl and
       the op-amp as a follower until por falls. At most 3.251 V at fast and 3.276 V at the cold point.
     - ``make stress``: the fast corner and ff at 3.6 V, -20 C, in use and at power-up with VDDD 20 us behind.
   * - F4
     - The documents quoted figures that no record held (offset and mismatch spreads, the buffer step, the vdrv
       kick), called the input pair common-centroid, and gave cds_out two ranges.
     - minor
     - Every figure in the README, the datasheet and this table comes from a named record or the CI run. The
       input pair is described as drawn (ABBABAABBA in one row, centroids 0.2 unit apart). The datasheet gives
       cds_out in use and over range.
     - The records under ``doc/records``.
   * - F5
     - The MIM's area capacitance spans 1.35 to 1.65 fF/um2 (process specification, section 2.12), so a host
       that calibrates with the nominal 5 and 30 pF reads C_x scaled by up to 10 %.
     - serious
     - The README and the datasheet tell the host to read a known capacitor once at test and store the two
       reference values that it implies; with the nominal values 10 pF reads 9.09 to 11.11 pF.
     - ``make reference-scale``: the channel at the cap corners, read with the references as simulated and with
       the nominal values.
   * - F6
     - At the ss, 3.0 V, 85 C crossing vcl_spread_uv is 228.55 uV against the plan's 100 uV.
     - minor
     - None. The vcl buffer settles slowest there, and the spread enters the reading at 0.003 pF.
     - ``make crossings``.
   * - F7
     - ``make sim``, the README's main job, stopped at once on a fresh clone, because it built the sequencer but
       not the core's layout.
     - minor
     - Every make target builds what it simulates.
     - ``make sim`` on a fresh clone.
   * - F8
     - No planted circuit fault moved a figure of the model.
     - serious
     - The CDS hold capacitor's units sized for 2 fF, a slip of prefix, which the model's noise row catches.
     - The faults check in CI.
