Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix. Figures come from schematic
runs at the corner named, unless the entry says that the core was extracted.

Op-amp and bias
---------------

Open-loop bench lost its operating point
  With a 1 F servo integrator and no DC path, the operating point at V_L failed gmin and source stepping and fell
  back to a transient operating point, which read an offset change of -105 uV at vo = 0.5 V. A 10 Mohm resistor
  that limits the servo's DC gain, with a nodeset, fixed it. 10 Gohm still failed at tt.

Phase margin below 60 deg at the fast corner
  With the nulling resistor at 1/gm2 (about 1.4 kohm) the margin was 58.9 deg at C_x = 5 pF and C_p1 = 10 pF. The
  worst case is a feedback factor near 0.75, not either end of the range. 4.2 kohm fixed the margin but cut the
  reset follower's gain margin to 6 dB at the slow corner, so 2.6 kohm was kept (63.1 deg, 11.5 dB).

Op-amp current over budget with mismatch
  The bias units ran 3 % high because the ibias mirror copies (L = 4 um) sat about 1.6 V above the diode, and the
  op-amp drew up to 203.8 uA over 20 mismatch seeds. The ibias mirror went to L = 8 um, the vbp branch to two
  units and the second stage to 27 units: 189.9 uA nominal, 192.9 uA worst.

GBW read at the unity crossing
  With 52 pF on the output in open loop the unity crossing sits near the second pole and read 4.5 MHz. The bench
  now reports the gain-frequency product at 100 kHz.

Level buffers
-------------

Output stage current twice its target
  The translinear copy devices were scaled the wrong way (a narrower copy raises the ratio) and their drain
  voltage added about 50 %. The output ran at 98 uA instead of 50 uA. The copies were widened and set by
  simulation.

Slow, ringing settling with two Miller branches
  The branch to the PMOS gate is fed through the floating class-AB pair (30 to 60 kohm), which made a second slow
  path and left 32 uV at 2.5 us at the slow corner. One Miller branch to the NMOS gate, with a series resistor,
  fixed it.

Input pair kicked the divider tap
  The 60/1 um input pair coupled 2.6 mV into the tap at each step and left 10 to 20 uV at 2.5 us. A 30/0.5 um
  pair gives the same gm with a quarter of the gate charge. The kick fell to 0.5 mV and the residue to about 3 uV.

Shield overshoot after a sourcing step
  With a single Miller branch, the class-AB driver pulled the PMOS gate far down and only 2.5 uA lifted it back,
  so the shield overshot by 0.2 V. A small diode copy of the output PMOS on its gate removed the overshoot.

Slow pole-zero pair from a gate-to-gate capacitor
  A coupling capacitor between the two output gates left 0.5 mV at 2.5 us. It was removed.

Real shield switch took the 1.5 nF margin
  The switch's on-resistance near 0.66 V is below the 100 ohm stand-in used at first, which moves its zero up,
  and the stretch margin fell to 42.2 deg (fast, level 0.2). The Miller resistor and capacitor and the output
  current were raised.

Miller resistor traded against the clamp reference
  10 kohm slowed the unloaded loop by 1 + gm R and left -165 uV on vcl at the clamp opening (fast). 9 kohm with
  12 pF meets both targets.

Switches
--------

Slow off path at the slow corner
  The off delay was 2.72 ns against 1.58 ns on, because the VDDD enable inverter (a 3.3 V PMOS at 1.08 V and
  -20 C) added about 1 ns. Widening its PMOS from 1.5 to 3 um brought the off delay to 2.27 ns.

Power-up conduction read falsely
  The first power-up check read 0.14 to 0.20 uA of conduction. It was gate-to-drain coupling as the gates jump
  when the latch settles near VDD = 0.6 V. The bench now takes the mean of the current into a and out of b,
  which leaves 17 to 34 nA of subthreshold leakage.

Gate-stress switch cells tripled the cost of a channel run
  The first cells that kept every device under 3.3 V held 27 transistors each (a latch behind NMOS and PMOS
  cascodes, stacked drivers, keepers and a power-on clear in every switch), and the extraction splits every
  finger into a device of its own, so the drawn core alone held 416. A fast-mode run at tt took 686 CPU seconds
  on an otherwise idle machine, and CI 369 CPU minutes. Of each run's cost about 80 % was the evaluation of the
  devices and most of the time points sat in the first 10 ns after each switching edge, where the chain of
  latch, cascodes and drivers moved. The cells were rebuilt around a shared rail, vdrv, a little under 0.9 VDD
  (cvc_gatesupply). Every latch and driver now runs between vss and vdrv as plain CMOS, 14 transistors a switch,
  and the transmission gates have fewer and wider fingers (20 and 22 um), so the drawn core holds 207.

Switches conducting together during the supply ramp
  The first cut of the rebuilt cells read overlap_ns = 61 ns in every channel run, all of it between 2.05 and
  2.12 us, with both supplies ramping together. At VDD = 1.35 V and VDDD = 0.5 V por was already low, the
  latches were undecided and the PMOS gates sat at vdrv, 0.45 V under VDD, so the summing node, near VDD, turned
  the transfer and reset PMOS on. Halving the pull-up of vdrv and a stronger por load did not clear it. A 0.5 pF
  capacitor from por to VDD lifts por with the ramp, before any device can hold it, and overlap_ns is 0 again.

Switches conducting together as VDDD came up behind VDD
  With VDD 20 us ahead of VDDD (``make powerup``), pairs conducted together for 0.2 to 0.36 us at every corner
  as VDDD passed 0.7 V. The sequencer's reset state (exc_l, rst and the parks closed) reached the switches while
  por still held their latches open, so each of those latches was pulled both ways and drew about 30 uA from
  vdrv. vdrv fell from 2.7 to 1.9 V, and the PMOS gates with it, under the summing node at 2.8 V. A new net,
  ready, the inverse of por with its threshold near 0.7 V, now gates each latch's close pull-down (XM14 in
  series with XM3), so the enables act only once por has let go.

Latch low side kicked below vss at each opening edge
  When en falls, XM3 lets go of close_n, and open_n then falls by vdrv within half a nanosecond and couples
  through the gate of XM5 into close_n, which nothing holds yet. close_n went to -0.39 V (large cell) and
  -0.54 V (small cell) at the fast corner, which put up to 3.75 V across XM6 and XM8 for about 3 ns. The loads
  XM5 and XM6 went from 0.5/3 um to 0.3/1 um (a third of the gate, the same strength), XM9 grew so that its gate
  holds close_n, and vdrv moved from VDD - (VDD - |V_GS|)/7 to VDD - (VDD - |V_GS|)/5 (3.07 V at the fast
  corner). A cascode on XM3 and XM4 would have taken the dip to about -0.12 V for two more devices a switch.

ready kicked above vdrv by the shield switches
  ``make stress`` at the fast corner (3.6 V, 30 pF) put 3.32 to 3.36 V of V_GS and V_GD on the park switches'
  XM14 for up to 55 ns a run. ready, the gate of every XM14, stood at vdrv, held only by a 0.3/2 um PMOS. At
  each opening edge of a shield switch, its close_n rose by vdrv and kicked ready through the gate of its wide
  XM14 to 3.32 V, while the edge drew vdrv down to 2.85 V. ready now stands at g1 of cvc_gatesupply (1.7 V at
  the slow corner, 2.1 V at the fast corner), which still turns XM14 on far harder than VDDD turns on XM3 in
  series with it. In the switch bench the on resistance is unchanged, and the delays and the vdrv kick moved by
  7 % at most (the off delay at slow fell from 9.4 to 8.8 ns).

V+ and the summing node near VDD while VDDD was down
  With VDD 20 us ahead of VDDD, V+ and the summing node rose with the VDD ramp through the op-amp's input pair,
  to 3.37 and 3.27 V at the fast corner, and the op-amp's output followed to 3.30 V. Only leakage could bring
  them down, and the gates of the open switches' NMOS sat at 0 V, so the plus switches' XM12 held 3.37 V for
  18 us and the reset switch's NMOS 3.30 V for 13 us. The power-on bench, without the leakage stand-in, put V+
  and the summing node at 3.11 V. Two NMOS on por in cvc_channel_open now hold V+ at vl and close the op-amp
  as a follower until por falls, and the power-on bench reads every floating node at vl or below.

Benches
-------

Switch bench ran for seven minutes
  ``tran 0.2n 60u`` with no maximum step held the step at 0.2 ns for the whole run. A 20 ns maximum step gives
  the same figures within 5 % in 7 to 9 s.

Stress runs at ff_cold_high stopped on a pad diode
  With ready at g1 and the power-up holds in place, the stress runs at 3.6 V, -20 C with fast devices stopped
  with 'timestep too small' in the sensor pad's diodevdd_2kv (at 75.6 us, with either supply 20 us ahead) or in
  the C_ref2 pad's (at 115.6 us, supplies together), in mid-step with every node far from the rails. With VDD
  ahead, each of the two changes alone ran past the same point, and so did the design before them, so we take
  it for the pad diodes' numerical trap met before. At reltol 1e-5 the runs went through and read 30 pF within
  0.0002 pF. With the channel deck's 10 ns step limit (below) the three runs go through at 1e-4, and
  ``make stress`` runs that point at 1e-4 like the rest.

Settling figure quantised by meas
  meas prints six digits, so the buffer settling error came out in whole microvolts. The step bench now reads a
  linearized vector.

Loop bench lost its operating point at the fast corner
  With 1 Tohm from fb to the summing node as the only DC path, the summing node's conductance was at the level of
  gmin and the operating point failed at ff, 3.6 V, 85 C. 1 Gohm sets the operating point and still sits three
  decades below the loop's crossover. In the first full sign-off run the point at tt, C_p1 = 0 and C_x = 5 pF
  still failed gmin stepping (two channels with six class-AB buffers, started from zero). The bench now gives
  nodesets for the levels, buses and the summing node, and all twelve points converge without the transient
  fallback.

Loop bench lost its operating point with the gate-stress switches
  With the cascoded level shifters, Newton, gmin stepping and source stepping all failed on the loop bench at
  every point, even from nodesets at the exact solution taken from a converged transient, because the cascode
  midpoints of an open switch are held only by subthreshold leakage. The bench now runs one channel, the channel's
  own cell, in two modes (sensor selected, then the reset follower) and takes each operating point from a 10 us
  transient from zero (optran). Two traps came with it. After a transient operating
  point ngspice keeps each diode's last transient conductance (its capacitance over the step) as its AC
  conductance, so the pad diodes' junction capacitance is zeroed for the loop gain, as in the level buffer's
  loop bench. A first step of 100 ns gave NaN at two of twelve points and hung at two more, so the bench starts
  at 20 ns and halves the step if the point fails; all twelve points converged at 20 ns (tt, slow and fast).

Mismatch record drew no channel samples
  ``make mismatch`` ran the 30 pF channel reading only at its nominal point, because the target's common
  arguments, which end in ``--samples 0``, came after its ``--samples 16`` and overrode it. The count now comes
  last, and the record holds the 16 samples.

Benches named nets inside the drawn core
  The channel and power-on benches read the gates of the core's switches. In the extraction these nets are named
  xrst_ngate, xsel1_pgate and so on, not xrst.ngate, and a nodeset or a vector on a missing net stopped the run.
  The benches read the extracted names, and the channel bench has a parameter (core_drawn) for runs on the
  core's schematic.

Channel
-------

Reference routing not matched by the sensor input
  The first channel netlist put 40 fF and 80 fF of estimated routing on the two reference arrays and none on the
  sensor input. Calibration takes the references as their MIM units alone, so every reading came out low:
  -0.048 pF at 10 pF and -0.075 pF at 30 pF (tt and fast, channel bench). The three inputs now carry the same
  routing estimate (60 fF each), as the layout must match them, and the error fell below 0.002 pF at every
  corner.

Channel run stopped on the pad diode at power-up
  Until VDDD is up every switch is held open, so the three inputs float on capacitors and reverse-biased pad
  diodes. Two of six runs stopped at 3 to 4 us with 'timestep too small' in diodevdd_2kv. A 1 Tohm shunt on
  every node (``rshunt``, 1 pA at 1 V, a tenth of the summing-node leakage in the error budget) stands in for
  junction leakage and cleared it. A supply ramp written with two points at the same time had the same effect
  and was corrected as well.

Clock edges cost two thirds of the channel run (first cut)
  The 10 MHz clock first went through a kit input cell. Each clock edge then took 20 to 25 time points, and a
  fast-mode run took 26 CPU minutes at tt. Without the input cell (the clock keeps its 50 ohm source and 5 fF
  pin) and with ngspice's trtol back at 7, the run takes about 8 minutes. A clock made inside the digital
  simulation would be cheaper still, but d_cosim then stepped Icarus back in time ('time reversal in Icarus
  Shim VPI') whenever an analog step was rejected after the logic had run, and the run stopped. The analog
  clock has given no such error in any run.

Clamp kick at release above the plan's target
  A 1 V clamp step at a feedback factor of 0.13 leaves 2.8e-5 (tt), 5.0e-5 (slow) and 3.9e-5 (fast) of the step
  on the op-amp output when the clamp opens, against the plan's 2e-5. The reading error that it causes is small
  (err_pf moves by 0.0003 pF between C_p1 = 0 and 300 pF at tt, and the line through 5 to 30 pF at fast holds
  within 6.5e-6 of the span), so the design keeps it.

Supply order in the channel bench reversed by a parameter expression
  The first power-up runs with VDDD ahead gave a non-monotonic VDD ramp, because ngspice evaluated
  ``lead < 0 ? -lead : 0`` to -lead's negative. VDD jumped to 2.7 V at the first time point, the pad diode
  stopped one run and two others reported pairs conducting together for 0.5 ns. The ramp starts are now written
  with max(), which ngspice evaluates as expected.

Clock corners cost half the time points
  With a pulse clock ngspice cut its step to a tenth at every corner of every clock edge, about 35 time points a
  clock, and a fast-mode run held 88,600 points. The clock is now a sine, which has no corners, and a 100 ns
  periodic source (Vtick) puts a time point just after each rising crossing, so that every edge reaches the
  sequencer on time. With the switch cells of that time the run fell to 40,191 points and 548 CPU seconds, and
  its figures moved by less than the tolerances that the run must hold (see the README). In a channel run at tt
  a quiet clock period now costs 5 time points and a period with switching 20 to 150. Without Vtick a run held
  12 % fewer points, so the switching itself, not the clock, now sets the cost.

Power-up with VDD well ahead of VDDD stopped as VDDD came up
  With the cascoded switch cells, ``make powerup`` at VDD 20 us ahead of VDDD stopped at 23 to 24 us, while
  VDDD ramped, with 'timestep too small' in the sensor pad's diodevdd_2kv at tt, slow and fast. Its cause in
  those cells was not traced. With the cells rebuilt on vdrv every run of ``make powerup`` reaches its end, in
  both supply orders at every corner.

Park3 opened for one clock at every start of the sequence
  The sequencer's testbench found that park3 left the safe set for one clock at clock 0 of the first step R after
  each reset release (seq_check read 5 failures). The outgoing park was opened at clock 0 of step R whether or
  not its select had been closed. A park now opens only for the clock after its own select opens, and
  seq_check reads 0.

A power-up reset released before the first clock edge left the step counter unknown
  The release loads the step counter from the slow pin's synchroniser, which had no reset, so in Icarus the
  second testbench instance, released before any clock edge, read 37,430 unknown output bits. The synchroniser
  is now cleared in reset.

The model's step runs read 8 % settling residuals at the fast corner
  The first step bench held its output's operating point with a slow servo (1000 F) that also supplied the
  summing node's leakage. Its operating point needs ngspice's transient fallback, which cannot settle such a
  servo, and at the fast corner the output started 0.74 V off and ramped at 16 mV/us. The step bench now
  starts as a period does, with rst and the park closed, and reads the settled level back along the leakage
  drift. Its supplies and levels also ramp from zero, because the fallback failed outright at tt and 3.0 V
  with 30 pF. During that ramp the sensor node and V+ float while the power-on clear holds every switch open,
  and in the first CI run they went past the rails and stopped the slow and stretch step runs in the sensor
  pad's diodes. The bench now holds them to the shield and to V_L until 8.5 us, before rst opens, and every
  model run at the three corners reaches its end.

The loop noise bench integrated below 30 kHz
  With the summing node held by a resistor to the output, or by a slow servo, the bench's gain from the level to
  the output and its output noise rose as 1/f below about 30 kHz, well above any leakage that the channel can
  hold. The cause was not traced. The model takes the bench's figures from 30 kHz up, holds the gain there
  below, and extends the loop's own noise down as flicker noise.

A singular-matrix warning voided model runs
  The model's first failure test read every ngspice line with 'singular matrix' as a failure. ngspice prints it
  for a PSP noise node in the channel deck, whose run is sound, and the first agreement run stopped on it. The
  model benches now void a run on ngspice's error, abort and time-step messages, as the sign-off does.

Break-before-make on reset entry was not guaranteed
  Every switch opened asynchronously when rst_n fell, but the safe set closed through safe_q, one flop loading
  !running, so it could close at the very next edge, 1 ns later if rst_n fell just before it. A reset shorter
  than a clock did the same through ctl_q, which loaded the safe set on the first edge after release. With
  drivers taking 10 to 20 ns on both edges, a switch and its partner could conduct together. A second flop
  (stopped_q, without reset, since both must load during reset) now closes the safe set at the second edge
  after entry, and ctl_q stays open while the release synchroniser runs. The testbench checks at least 100 ns
  from entry to the safe set, with a case 1 ns before an edge that the old path fails.

The planted bias fault stopped the model's step runs
  A narrowed source-bias reference (XMN2) was tried as the circuit fault that must move a model figure. At
  3.2 um the model refused its periods (C_ref2 read below C_ref1), which the faults check takes as no figure.
  At 6.4, 8, 8.8 and 12 um the step run stopped at one corner or another with 'timestep too small' in the
  sensor pad's diode, and at 16 um the row still passed (lambda 1.9e-5). The patch is not in the project. The
  planted fault that moves a model figure is now the CDS hold capacitor with its units sized for 2 fF, which the
  noise row catches at every corner.

The loop bench measured an op-amp with no bias
  The loop bench's optran had a ramp of 5 us, which the bench's comment took for a supply ramp. optran's ramp
  scales only the current sources, by 0.5(1 - cos(pi t/ramp)), and nothing holds the factor at 1 after the ramp,
  so at 10 us it was back at 0. Every AC analysis then ran with ibias at zero: the bias diode carried 131 nA in
  place of 10 uA and the op-amp's GBW was about twenty times low, which was the 48 kHz crossing that the step
  response of the same loop contradicted (review case Q9). The ramp is now 0, and each AC analysis keeps its
  operating point (keepopinfo), which the bench checks against a window of the bias current and of v(ibias)
  before it prints a margin. The level buffer, open-loop, clamp kick, channel and model benches check their
  bias the same way. At fast, C_p1 0 and C_x 30 pF, the worst point, the probe's loop gain predicts 7.3 % of
  overshoot and a 1 mV step in the closed loop gives 8.1 % (``make loop-check``).

The loop bench stopped when it first wrote its loop gain
  wrdata loop_gain_$mode.txt read 'mode.txt' as the name of a control variable, so the loop bench stopped with
  'no such variable' in ``make datasheet-runs`` before CI ran it. The two files now have fixed names
  (loop_gain_selected.txt and loop_gain_reset.txt), one in each branch of the mode.

A channel run stopped behind C_p2 300 pF, naming the sensor pad's diode, which took no part
  At tt in fast mode with C_p1 150 pF, C_p2 300 pF (beyond the datasheet's 150 pF) and C_x 17.4, 17.5 or 17.6 pF,
  the run stopped at 55.62 us with 'timestep too small' in d.xsensor_pad.xdup.diodevdd_2kv. The op-amp was leaving
  slew 0.22 us after the V_H edge of the sensor period, and its folding node fold_m fell along a straight ramp
  (25 mV/ns), on which the truncation error is nil, so the step doubled from the clock tick at 55.6 us (1.4, 2.8,
  5.6, 11 ns) and the next step, 22 ns, crossed the end of the ramp. Newton diverged there: internal bulk nodes of
  PSP103 instances in the op-amp and in the park1 and shield_l switches reached 1e5 V, and PSP103 took the log of a
  negative number (a floating-point trap under gdb stopped in psp103.osdi at 55.643 us). ngspice starts each retry
  from its last iterate, not from the last accepted point, so after that every node was NaN in every retry down to
  the minimum step, and the message names the diode that ngspice loads last. Without the sensor pad the same run
  stopped at 65.62 us naming the shield pad's diode. Pad diodes without junction capacitance and itl4 = 100 stopped
  at the same point, KLU left off or the trapezoidal rule at 125.6 us (a later sensor period), and both together at
  3.3 us of power-up, as the latches came out of reset, each time naming the same diode. The channel deck now holds
  the step to 10 ns (tmax). At 20 ns the run at 17.4 pF still stopped, at the sensor period's next V_H edge. The
  reading at 17.5 pF is 17.50023 pF, as at reltol 1e-5 (17.500238 pF), and ``make range`` runs C_x from 2 to 32 pF
  on two leads and this point to their ends. The 10 ns limit costs 18 % more CPU (873 against 739 s at tt, 10 pF),
  nearly all in the quiet clock periods. Earlier entries that name the sensor pad's diode (power-up, the model's
  step runs, the planted bias fault) may have met the same NaN; the name alone says nothing of the cause.

The release of the summing node's power-up hold stopped a run at tt
  With the power-up holds of V+ and the summing node (XM1 and XM2 of cvc_channel_open) and the 10 ns step limit,
  the standard run (tt, 10 pF, C_p1 300 pF) stopped at 3.79 us, as por fell and XM2 let go of the summing node,
  with 'timestep too small' naming the sensor pad's diode. The same deck ran through with a 5 or 15 ns limit,
  without KLU, with first-order Gear, without XM2, or with XM2 at 1 um long or 2 um wide. It is the Newton
  divergence of the entry above, met at another sharp transition. XM2 is now 2 um wide, which sinks the ramp's
  coupling with more margin, and the run at 10 and 30 pF and the 17.4 to 17.6 pF points behind C_p2 300 pF reach
  their ends; ``make range``, ``make stress`` and the other records are the wider test.
