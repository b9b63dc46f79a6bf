Design review
=============

The plan was reviewed before any design work by three independent reads: ordinary operation, limits and mode
changes, and the budgets. A second read of the plan against the specification added two cases. Every finding
below was worked by hand first, and each now has a test or a run in the project. The run that made each figure
is named in the last column and recorded under ``doc/records`` or in the CI report. Since the core was drawn,
every channel, loop and open-loop run takes cvc_core from its capacitance extraction and every other cell
from its schematic; figures older than that say so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - Clamp kick not recovered. At tt, 10 pF and C_p1 = 300 pF the clamp pulls cds_out by about 0.77 V and
       kicks the op-amp output through C_cds. After a 400 ns hold about 1 % is left, and it enters P in the
       sensor period only (0.5 to 0.7 pF high).
     - serious
     - The clamp holds 16 clocks (1.6 us fast, 6 us slow) and opens one clock before the next excitation
       edge (sequencer).
     - ``make cp1-sweep``: channel at C_p1 = 0 and 300 pF, err_pf must not move by more than 0.01 pF.
       ``make clamp-kick``: core transient with a 1 V clamp step at feedback factors 0.13 and 0.86, residue
       at release against 2e-5 of the step. Results: C_p1 sweep at tt: err_pf 0.00033 pF at 0 and 0.00066 pF at 300 pF, so it moves by 0.0003 pF (met). Clamp kick at a feedback factor of 0.13: 2.8e-5 (tt), 5.0e-5 (slow) and 3.9e-5 (fast), above the 2e-5 target (see R1 below); at 0.86 it is below 5e-7 everywhere.
   * - R2
     - Clamp reference shared with V+ and the shield. Each clamp pushes 8 to 11 pC into vh, which is still
       8 to 12 mV off when the clamp opens. About +50 fF at 10 and 30 pF, and lambda of 5 to 6.6e-4.
     - serious
     - A third cvc_levelbuf (vcl) on the V_H tap drives only the clamp.
     - The channel bench prints vcl_spread_uv, the spread of vcl over the clamp openings of steps R, 1 and 2
       of each kept period (limit 100 uV). CI run: at most 40 uV (fast), 32 uV (slow) and 25 uV (tt). The run with the two reference arrays exchanged has not
       been made.
   * - R3
     - Reset loop with the input selected. With 330 pF hung on the output through rst the reset loop keeps
       20 to 40 deg of phase margin and every reset rings.
     - serious
     - rst is never closed while an input is selected (step R parks the old input, resets, then selects the
       new one). The op-amp's margin target covers a feedback factor of 1 with the CDS load, and the core
       brings out fb apart from out.
     - The loop bench's pm_deg is the lower of the rst-open loop and the rst-closed follower at every row
       point. The channel bench prints v0_settle_uv, the change of the op-amp output in step R between the
       ADC strobe and the clamp opening. CI run: pm_deg at least 62.1 deg, and the follower alone at least 71.4 deg (loop bench at every corner). v0_settle_uv is 20 to 230 uV, which is the recovery from the step R clamp kick; the readings it feeds stay within 0.003 pF of the true value.
   * - R4
     - Offset change with common mode charges C_p1. At 70 dB of CMRR the error is 0.095 pF, more with
       mismatch.
     - serious
     - PMOS pair with long L in its own well tied to the tail, cascoded tail, target 25 uV between V_L and
       V_H over mismatch.
     - The openloop bench prints dvos_uv; the mismatch spread comes from ``signoff sim`` with
       ``--samples``. The read_mc row covers it at channel level. CI run: 0.9 to 2.8 uV at the three
       corners without mismatch. ``make offset``: -0.5 to 4.0 uV over four mismatch samples at each corner. ``make mismatch`` (16 fixed-seed
       samples at tt): offset change -0.36 to 2.82 uV over 15 samples (the first sample's operating point
       failed and read 7923 uV, a listed miss of the bench), loop margin 65.0 to 66.1 deg (sigma 0.38), level
       buffer margin at 450 pF 65.5 to 71.6 deg (sigma 1.75). The channel reading at 30 pF over mismatch has
       not been run (signoff draws samples only at read_mc's 10 pF); it is on the pending list.
   * - R5
     - Which reference values calibration uses. Values measured at the reference nodes include switch
       junctions that C_x lacks (0.1 to 0.3 pF); nominal values scaled by the area factor miss the
       perimeter term (7 to 22 fF) and the temperature coefficient.
     - serious
     - C_ref1 and C_ref2 are the sums of their MIM units, read back from ngspice after each run at its
       corner, temperature and mismatch draw.
     - Measurement test ``test_references_from_their_units`` (area scale 1.1, perimeter term 1.3, nominal
       values would miss by more than 0.5 pF). The fast corner channel run at 30 pF. The test passes. At the fast corner the MIM units read 4.50 and 27.01 pF, and the 30 pF reading is within 0.0016 pF.
   * - M1
     - Output and CDS range at the bcs corner. At 3.6 V and 30 pF the output reaches 2.22 V and X1 2.80 V.
     - margin
     - Op-amp gain target over 0.5 to 2.35 V, CDS range 0.35 to 2.9 V.
     - Openloop gain at 2.35 V by hand, and the channel's out_peak_v and cds_peak_v at the fast corner.
       ``make offset``: 119.1 to 122.6 dB at 2.35 V. CI run at the fast corner, 30 pF: output peak 2.29 V, cds_out 0.40 to 2.81 V. At the slow corner cds_out reaches down to 0.336 V, just under the 0.35 V of the plan, which the clamp switch still covers (it is specified from 0.3 V).
   * - M2
     - The shield bus carries the parked inputs, up to 220 pC a step and 485 pF.
     - margin
     - Level buffer targets of 220 pC and 0 to 500 pF (1.55 nF stretch).
     - buffer_pm row at 0 and 450 pF, the stretch row at 1.5 nF, and ``make buffer-step`` (220 pC).
       CI run: at least 63.4 deg at 0 and 450 pF, 45.09 deg at 1.5 nF (fast, level 0.2). ``make buffer-step``: 3.2 to 7.5 uV left 2.5 us after a 220 pC step.
   * - M3
     - CPU time. The rows hold about 18 channel runs; at 5 minutes a run CI passed 30 minutes.
     - margin
     - 3 minutes per fast run at the slow corner, stretch runs first.
     - CPU times are recorded in the README. With the sine clock and the switch cells of D1 a fast run at tt
       takes 372 CPU seconds and a slow one 609, so the 3 minutes are still missed and stay on the pending
       list.
   * - N1
     - Over-range flags did not match the ranges (an open lead read near 0 pF and was flagged half the time).
     - minor
     - Flag every reading outside 2 to 32 pF.
     - Measurement test ``test_flags_outside_2_to_32_pf`` (0, 31, 35 and 40 pF at the bcs and wcs ratios)
       and ``make overrange`` (fast corner, 40 pF). The test passes (35 and 40 pF read 32.6 pF at the bcs ratio with the output clipped, and are still flagged). ``make overrange``: 40 pF at the fast corner reads 40.00 pF and is flagged.
   * - N2
     - Safe state at power-up and on reset entry. With VDDD still low the shifters were undefined, so
       exc_l and exc_h could conduct together (4.5 mA between buffers).
     - minor
     - Every switch is held open until VDDD is up by the shared power-on clear of cvc_gatesupply (por, with
       ready, see D6 and D7), and on reset entry the sequencer opens every switch and closes the safe set one
       clock later.
     - The channel bench prints overlap_ns, the time any pair could conduct together; ``make powerup`` runs
       it with either supply 20 us ahead at every corner. overlap_ns is 0 in every channel run of CI; ``make powerup`` records both supply orders. The sequencer's testbench asserts rst_n in mid-step
       (seq_check, see Q6 and Q7).
   * - N3
     - Gate stress at 3.6 V on the shifters and drivers.
     - serious (was rated minor)
     - First fix, withdrawn: every device whose gate swings the full VDD got L of at least 0.6 um (NMOS) or
       0.5 um (PMOS). The length is the condition of the kit's 3.3 V rating, not a licence beyond it, so this
       cured nothing. See G1 for the fix that stands.
     - See G1.
   * - S1
     - Pad and ESD capacitance on the sensor pin only. It adds to C_x but not to the references, so every
       chip reads high (0.5 pF of pad reads 0.5 pF high).
     - serious
     - cvc_padload (the kit's bond pad, diodevdd_2kv and diodevss_2kv, and the pad metal) sits on each
       reference node, and the sensor pin must use the same pad. The three inputs also carry equal routing
       estimates.
     - The channel bench puts cvc_padload on sen, so read_tt and read_err include it. CI run: within 0.002 pF at every corner. The tt deck of the CI run with the two reference pad loads deleted read 10.194 pF for 10 pF (a scratch run, not a make target), which confirms the case for the plan as it stood.
   * - S2
     - A model with one value each for gain, time constant, offset and injection is nearly linear whatever
       the circuit does, so the nonlinearity row would pass on it.
     - serious
     - The model must take gain, slewing, injection and CDS capacitance against signal level from block
       runs, and its deviation from the line must be compared with transistor runs at 5, 10, 20 and 30 pF
       in a recorded make target.
     - See Q1 below: the model takes each of them from block runs at the corner, and ``make model-linearity``
       compares it with the transistors.

Review of the first landing
---------------------------

The first landing of the whole channel was read again against the kit's ratings, the floorplan and the
benches. These cases came out of it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - G1
     - At VDD = 3.6 V every driver and latch device of the switch cells held abs(V_GS) = 3.6 V when on,
       about twenty at any moment, above the 3.3 V that the kit's process specification gives for the
       sg13_hv devices (sections 2.4 and 2.5).
     - serious
     - First fix, replaced: cascoded latches and stacked drivers between VDD and a VDD/4 bias, 27 devices a
       switch (see D1). The fix that stands: every latch and driver runs between vss and a shared rail, vdrv,
       of VDD - (VDD - abs(V_GS))/5 (cvc_gatesupply: 2.58 V at the slow corner, 3.07 V at the fast corner), so
       none can hold more than vdrv. The transmission gates' gates swing 0 to vdrv, and their terminals stay
       inside the signal range (0.2 VDD to 2.2 V).
     - ``make stress``: every device of a channel run at the fast corner (3.6 V, 30 pF) against its rating.
       412 sg13_hv devices: largest abs(V_GS) and abs(V_GD) 3.361 V, on the park switches' XM14 for 6 to 9 ns
       at each opening edge (written in cvc_switch_s), and within 3.3 V everywhere else. The 40 sg13_lv devices
       of the kit's buffers stay under 1.33 V (rating 1.65 V, sections 2.1 and 2.2). Statically no device holds
       more than vdrv, 3.07 V.
   * - G2
     - The sensor pad sits in the pad ring, about a millimetre from the core, while the references sit beside
       it. A 2 um Metal1 route of 1 mm is about 74 fF to substrate, which reads about 0.07 pF high at every
       corner, while the channel carried equal 60 fF estimates on all three inputs.
     - serious
     - The sensor route runs inside a shield-driven sleeve (Metal1 and Metal3 plates on the shield bus), so
       its capacitance joins C_p1 and does not read. cvc_channel models it so: 350 fF from sen to shield and
       the sleeve's outer plates (270 fF) on the shield, 20 fF of local sleeve on each reference and an
       unsleeved 15 fF stub on every input. The rule for placing the IP is in the README's notes.
     - ``make sensor-route`` (tt, 10 pF): 0.000664 pF of error as modelled, 0.050661 pF with 50 fF more to
       ground on sen alone, so route outside the sleeve reads one to one.
   * - G3
     - Slow mode at the standard lead (C_x 10 pF, C_p1 300 pF, C_p2 150 pF, tt) stopped at 2.97 us with
       'timestep too small' in the sensor pad's diode, while fast mode ran.
     - serious
     - With the gate-stress cells the stop came back in every run with both supplies ramping together, as NaN
       at the latch cascodes, whose drain junctions to wells tied to the latch nodes came forward. That is a
       real current path at power-up; the cascodes then moved to the VDD well (doc/failures.rst). The cells of
       D1 have no cascodes.
     - ``make slow-lead``: slow mode at the standard lead runs, and reads 10 pF within 0.000399 pF.
   * - G4
     - The shield pin had no pad and no ESD load, and the level buffer benches did not carry the parked
       references.
     - margin
     - The shield pin carries cvc_padload in the channel and in every bench. The buffer benches load the
       buffer with C_p1 + C_p2, the parked references through their switches and the shield pad.
     - buffer_pm in the CI run, and the stretch row at 1.5 nF in ``make crossings``: 46.44 deg at the
       worst crossing (ff, 3.0 V, 85 C, level 0.2).
   * - G5
     - The power-on clear rested on a leakage ratio. With VDDD held at 0 its node settled at 0.88 V at fs
       (3.05 V at tt), under the 1.3 V that it needed, and the 20 us lead of ``make powerup`` cannot show a
       decay of about 0.1 s.
     - serious
     - The clear no longer rests on leakage. It is now shared, in cvc_gatesupply (see D6): a long PMOS holds
       por at vdrv with about 3 uA while VDDD is down, and an NMOS on VDDD pulls it down once VDDD is up.
     - ``make power-on``: an operating point with VDD up, VDDD = 0 and no leakage stand-in, at tt, slow,
       fast, fs and sf. Every switch is open at every corner.
   * - G6
     - The loop bench ran on a hand copy of the channel, so a later change to the channel would not reach the
       pm row.
     - margin
     - cvc_channel_open is the channel with the loop broken at the core's out and fb, and cvc_channel joins
       them. The loop bench instantiates cvc_channel_open and runs it twice, with the sensor selected and
       as the reset follower.
     - pm row in CI on the extracted core at every corner.
   * - G7
     - At the slow corner cds_out reached 0.336 V, under the plan's CDS range of 0.35 V.
     - minor
     - The range is moved to 0.3 to 2.9 V. cds_out only goes below V_CL while the clamp is open, where the
       clamp switch must stay off and the ADC input is a capacitor. Both NMOS and PMOS of the open clamp have
       negative V_GS there, and the drain junctions stay reverse-biased down to 0 V.
     - cds_low_v in the channel runs: 0.38 V at tt (``make sensor-route``), and 0.328 V at the lowest crossing
       (ss, 3.0 V, 85 C, ``make crossings``), inside the moved range.
   * - R2
     - (from the first review) Whether the two reference arrays cancel in the reading.
     - check
     - The arrays are exchanged in a copy of the channel.
     - ``make reference-swap`` (tt, 10 pF): the sensor's reading moves by 0.35 fF, under 2 fF.
   * - R1
     - (from the first review) The clamp kick residue is 4.1e-5 at fast against the plan's 2e-5.
     - check
     - Kept as designed; the residue does not reach the reading.
     - ``make linearity`` (fast, 5 to 30 pF): largest deviation from the line through 5 and 30 pF is 6.5e-6 of
       the span, a hundredth of the specification's 5e-4, and err_pf is at most 0.0015 pF. The plan's 2e-5
       stays missed at fast (3.9e-5, ``make clamp-kick``) and at the crossings (up to 1.2e-4 at ss, 3.0 V,
       85 C, where the channel still reads within 0.003 pF), and the clamp kick row is off the pending list.

Review of the gate drive
------------------------

The cascoded switch cells of G1 held 27 transistors each and tripled the cost of a channel run, so the gate
drive was rebuilt and read again: a shared rail, vdrv, made by cvc_gatesupply, and switch cells of 14 plain CMOS
transistors between vss and vdrv, with the shared power-on clear (por, and its inverse ready) in the same cell.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - D1
     - CPU time. A fast-mode channel run at tt took 686 CPU seconds and CI 369 CPU minutes, against 3 minutes
       and 90. The extraction splits every finger, and the drawn core alone held 416 devices.
     - serious
     - 14-device cells on vdrv, and the transmission gates drawn with 4 and 10 fingers of 20 and 22 um in
       place of 8 and 22 of 10 um. The drawn core holds 218 devices. The channel deck factors with KLU.
     - README, CPU time: 372 s for the fast run and 609 s for the slow one at tt, and CI 104 CPU minutes on 2 cores. The fast run still misses 3
       minutes and is on the pending list.
   * - D2
     - The transmission gates' PMOS gates rise only to vdrv, not VDD, so a PMOS is off only while both its
       terminals stay under vdrv plus a threshold.
     - serious
     - In use the highest switched node is out at the reset switch, at most 2.2 V (the gain row's range), and
       vdrv is at least 2.58 V. During a supply ramp vdrv trails VDD through XR8 and XC2, and with por already
       low the summing node, near VDD, turned the transfer and reset PMOS on for 61 ns (doc/failures.rst). XC3
       lifts por with the ramp, so every latch is held open until VDDD can drive the enables.
     - overlap_ns in every channel run of CI: 0. ``make powerup``: both supply orders at tt, slow and fast.
   * - D3
     - vdrv droops at each switching edge, and a closed switch's NMOS gate droops with it, which couples
       charge into the node it connects.
     - margin
     - XC2 (20 pF) holds the droop, XR8 restores it with a time constant of 0.33 us, and XM2 sinks any kick
       above the level. The droop is the same in every step of every signal, so it cancels in the reading, and
       it has settled long before the strobe at 3.2 us.
     - ``make switch``: vdrv_kick_mv 180 (tt), 129 (slow), 253 (fast). read_err and read_tt in CI.
   * - D4
     - Each latch's low side is kicked under vss at every opening edge, which adds to the gate voltage of the
       PMOS whose gates it drives.
     - serious
     - Smaller latch loads, a larger XM9 whose gate holds close_n, and vdrv at VDD - (VDD - abs(V_GS))/5
       (doc/failures.rst).
     - ``make switch`` at fast: every device within 3.3 V except the transmission gate NMOS of the instance
       whose terminals sit at 0.3 V and 3.3 V, outside the range in use (3.36 V for 1.1 ns at most).
       ``make stress`` on the channel (fast, 30 pF): the park switches' XM14 reach 3.32 V for 6 to 9 ns at each
       opening edge (3.36 V at the first), every other device stays within 3.3 V.
   * - D5
     - On resistance rises with the lower gate drive at the slow corner.
     - margin
     - None needed: the largest time constant is the reset switch on C_f (3.5 kohm and 50 pF, 0.17 us) in a
       1.7 us reset, and in the stretch case the shield switch on 1.5 nF (0.2 kohm, 0.3 us) in a 20 us step.
     - ``make switch`` at slow: 202 ohm (large) and 3.48 kohm (small), against 74 ohm and 1.3 kohm before.
       read_err at slow and the stretch row in CI.
   * - D6
     - The power-on clear must hold every switch open with VDD up and VDDD down, for as long as that lasts.
     - serious
     - por is pulled to vdrv by a real current (XM4, about 3 uA), not a leakage, and XM3, five times stronger at
       1.08 V, slow and cold, pulls it down once VDDD is up. In each switch XM7 holds open_n, and so the gate,
       open.
     - ``make power-on`` (VDD up, VDDD = 0, no leakage stand-in): every switch open at tt, slow, fast, fs and
       sf, with por at vdrv and every gate within 0.1 uV of its off level.
   * - D7
     - VDDD coming up behind VDD. The sequencer's reset state closes exc_l, rst and the parks as soon as its
       output cells have a supply, while por still holds every latch open.
     - serious
     - The enables reach each latch only through XM14, whose gate is ready, the inverse of por with its
       threshold near 0.7 V, so a latch is never pulled both ways (doc/failures.rst).
     - ``make powerup``: with either supply 20 us ahead at tt, slow and fast, every run reaches its end with
       overlap_ns = 0 and reads 10 pF within 0.0012 pF.

Review of the model and the sequencer
-------------------------------------

The model, its block runs, the agreement bench, the sequencer's testbench and its flow were read against the
rows they feed and run at the three corners. These cases came out of it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - Q1
     - S2 made concrete. A model that takes one gain, one time constant and one injection passes the
       nonlinearity row whatever the circuit does.
     - serious
     - The model takes the op-amp's error voltage against output level and common mode, the settling residual
       and clamp-kick residue at 5 and 30 pF, the CDS gain against the ADC node's level and the clamp's
       injection at three levels, each from a block run at the corner.
     - ``make model-linearity`` at tt: the transistors' deviation from the line is 7.3e-6 and the
       model's 2.6e-7. Both are far inside 5e-4, and the model does not reproduce the transistors' bow,
       whose cause is not in the model (not traced). A bias reference narrowed to 6.4 um (the op-amp at a fifth of its
       current) leaves the output short at the strobe by more at 30 pF than at 5 pF, and the model reads 0.016
       at tt and slow, but its fast step run stops, so it is not yet a planted fault (pending list).
   * - Q2
     - Noise sources that do not cancel: the two level buffers' flicker noise (V_L and V_H come from two
       buffers), the divider taps, the V+ switch's resistance times the noise gain, kT/C on the ADC node at
       every clamp opening, and the vcl buffer sampled at each opening.
     - margin
     - Each enters the model with its own transfer, from .noise of the level generator and of the loop, and is
       weighted by where it is sampled in P and by the calibration's sensitivity to each M.
     - CI, noise row at 3.0 V: 3.72 fF at tt, 4.27 fF at slow and 4.04 fF at fast. At slow the loop's own
       noise gives 2.70 fF, each level 2.0 fF, vcl 1.65 fF and kT/C 0.32 fF.
   * - Q3
     - Poly resistors silent in .noise would drop the divider's noise.
     - minor
     - The model bench runs one rppd unit in .noise and stops unless it makes 4kTR within a factor of 2.
     - Every model run: 1.000 to 1.001 times 4kTR.
   * - Q4
     - Drift across a round. The rounds run C_ref1, C_ref2 and the sensor in turn, so a drift that is linear
       over a round does not cancel as it does within a period.
     - margin
     - The model prints the error per drift rate. A linear drift of V_CL cancels within every period (its three
       openings are evenly spaced). A drift of V_H against V_L does not.
     - CI model runs, for 0.01 pF: 3.3 to 4.7 mV/ms of V_H against V_L in fast mode (13 to 19 mV/ms
       of supply), 0.83 to 1.2 mV/ms in slow mode at 1 nF. The datasheet states it.
   * - Q5
     - The block benches' operating points need ngspice's transient fallback, which cost 14 s a run and once
       failed; a slow servo in the step bench was left unsettled and read 8 % residuals at fast.
     - margin
     - The step bench starts as a period does (rst and park closed) after a supply ramp from zero, with its
       floating nodes held until 8.5 us; the noise bench holds its output with a noiseless resistor. See
       doc/failures.rst.
     - Every model run of CI reaches its end at the three corners.
   * - Q6
     - The sequencer opened park3 for one clock at every start of the sequence, and left the step counter unknown
       after a power-up reset released before the first clock edge.
     - minor
     - A park opens only for the clock after its own select opened, and the slow pin's synchroniser is cleared
       in reset.
     - seq_check and seq_reset in CI: 0 failures and 0 unknown outputs.
   * - Q7
     - Reset entry just before a clock edge. The safe set closed at the next edge, as little as 1 ns after every
       switch opened, inside the 10 to 20 ns of the drivers, so a pair could conduct together.
     - serious
     - A second flop without reset (stopped_q) closes the safe set at the second clock edge after entry, at least
       one clock after every switch opened. safe_q and stopped_q must load during reset, so they have no reset
       and are unknown from power-up to the second edge; the host holds rst_n low for three edges.
     - The testbench checks 100 ns from entry to the safe set and has a case 1 ns before an edge; the old
       single-flop path fails it with 13 failures, the new one passes. The reset test counts unknown outputs
       from the second edge on.
   * - Q8
     - The sequencer's timing at the flow's corners.
     - minor
     - ORFS repairs the kit's slow and fast Liberty corners in one run, with a 5 % derate.
     - CI seq_flow: 78.0 ns of setup slack, 0.104 ns of hold slack and no violation. Hold is thin; the
       flow's hold margin is the lever if it must grow.
   * - Q9
     - The loop bench's loop gain at tt (C_p1 300 pF, 30 pF selected) crosses unity at 48 kHz and the reset
       follower's at 340 kHz, while the op-amp's GBW is 7 to 8 MHz and the model's step run of the same loop
       settles with a 0.18 us time constant and no overshoot (crossover near 0.9 MHz).
     - serious
     - None yet. The probe's combination of its voltage and current ratios must be checked against an
       independent break of the loop before its phase margins are trusted.
     - Open (loop_probe on the pending list). ``make datasheet-runs`` writes the probe's loop gain.
