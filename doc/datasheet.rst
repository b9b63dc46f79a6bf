llashieldcvc datasheet
======================

llashieldcvc is a capacitance-to-voltage front end in IHP SG13G2 (sg13_hv devices) for a grounded capacitive
sensor at the end of a shielded lead, such as a catheter-tip pressure cell. A switched-capacitor charge amplifier
holds the lead core as a virtual ground while its non-inverting input (V+) and the lead shield are stepped
together between V_L = 0.2 VDD and V_H = 0.45 VDD. The shield is driven feedforward, by the same level buffers
and the same switch timing as V+, so the core-to-shield capacitance C_p1 carries no charge and drops out of the
reading with no feedback loop around the shield. Every reading runs three signals through one path (C_ref1 =
5 pF, C_ref2 = 30 pF and the sensor) and the host calibrates with

    C_x,cal = C_ref1 + (C_ref2 - C_ref1)(M_x - M_1)/(M_2 - M_1)

where M is the mean over a signal's periods of P = (X1 + X3)/2 - X2, the correlated double samples of a
(+ - +) excitation.

C_ref1 and C_ref2 in the formula are this chip's own values, not the nominal 5 and 30 pF. Both are MIM arrays,
whose area capacitance spans 1.35 to 1.65 fF/um2 (SG13G2 Process Specification, section 2.12), and the
specification's accuracy rows take them at their simulated values. A host that takes the nominal values reads
C_x up to about 10 % off: at tt with C_p1 300 pF, 10 pF reads 11.11 pF and 30 pF reads 33.33 pF with the MIM at
its low end (C_ref1 4.50 pF), and 9.09 and 27.28 pF at its high end (5.50 pF), where the simulated values read
within 0.00063 pF (``make reference-scale``, extracted core). At test, the host reads a known capacitor C_t on the
sensor pin once with the nominal values, takes k = C_t / C_x,cal, and stores k times 5 pF and k times 30 pF as
this chip's C_ref1 and C_ref2. The two arrays share one unit, so one factor fixes both, and the reading then
carries the tolerance of C_t and the arrays' mismatch.

Block diagram
-------------

::

            VDD  ibias                          vl   vh   vcl
             |     |                             |    |    |
        +-----------+   biases   +--------------------------------+
        | cvc_bias  |----------->| cvc_levelgen: rppd divider and |
        +-----------+            | three cvc_levelbuf (vl vh vcl) |
                                 +--------------------------------+
                                    |  exc_l/exc_h pairs  |       | vcl
                       V+ bus <-----+                     +-----> shield bus ---> shield pin
                          |                                             |  park1..3
                          +------------(+)                              |
   C_ref1 5 pF --sel1--+                  op-amp --out--+--> cvc_cds (8 pF, clamp to vcl) --> cds_out
   C_ref2 30 pF -sel2--+--- sum -------(-)              |    (ADC, 2 pF)
   sen pin -----sel3---+     |                          |
                             +---- C_f 50 pF -----------+
                             +---- rst ------------ fb -+
                 cvc_core = op-amp, rst, sel1..3 (drawn)

Each switch is a transmission gate with its own level shifter from VDDD, driven from a shared rail at about
0.85 VDD (cvc_gatesupply) so that no transistor holds more than 3.3 V. The sequencer (cvc_sequencer, 1.2 V
standard cells) drives every switch in break-before-make pairs.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - vdd
     - supply
     - analog supply, 3.0 to 3.6 V
   * - vddd
     - supply
     - logic supply of the sequencer and the level shifters, 1.08 to 1.32 V
   * - vss
     - supply
     - ground
   * - ibias
     - input
     - 10 uA bias current into an NMOS diode
   * - sen
     - analog
     - sensor core, through the pad described under Placing the IP
   * - shield
     - analog output
     - lead shield, steps between V_L and V_H, with its own pad and ESD load
   * - cds_out
     - analog output
     - CDS output to the ADC (2 pF), 0.3 to 2.9 V for readings in range; a reading flagged over range takes it
       further (0.26 to 2.97 V at 40 pF, fast, ``make overrange``)
   * - clk
     - input (vddd)
     - 10 MHz sequencer clock
   * - rst_n
     - input (vddd)
     - asynchronous assert, synchronous release; every switch opens at once and the safe set (exc_l, rst,
       park1..3) closes at the second clock edge after it; hold it low for at least three clock edges at power-up
   * - slow
     - input (vddd)
     - 20 us steps when high, 5 us when low, taken at the start of a round
   * - sample
     - output (vddd)
     - ADC strobe, one clock at the end of every step
   * - phase[1:0]
     - output (vddd)
     - signal of the running period: 0 C_ref1, 1 C_ref2, 2 sensor

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - VDD
     - 3.0 to 3.6 V
   * - VDDD
     - 1.08 to 1.32 V, in either order with VDD
   * - Temperature
     - -20 to 85 C
   * - Sensor C_x
     - 2 to 32 pF reported; anything outside is flagged as out of range
   * - Lead C_p1 (core to shield)
     - 0 to 300 pF in fast mode, up to 1 nF in slow mode
   * - Lead C_p2 (shield to ground)
     - up to 150 pF in fast mode, up to 500 pF in slow mode
   * - Clock
     - 10 MHz

Timing of a period
------------------

A reading is 16 rounds, a round one period each of C_ref1, C_ref2 and the sensor, and a period four steps of
50 clocks (fast, 5 us) or 200 clocks (slow, 20 us). The host drops the first round after the slow pin changes.

::

   step        R (V_L)               1 (V_H)         2 (V_L)         3 (V_H)
   clock       0 1 3    20 21 22 32 33..48 | 0 1 .. 32 33..48 | 0 1 .. 32 33..48 | 0 1 .. 32 33..48
   exc_h/exc_l  open, then exc_l at 1       open, exc_h at 1   open, exc_l at 1   open, exc_h at 1
   old select  opens at 0, parks at 1
   rst              closed 3 to 20
   new select                unparks 21, selected 22
   sample                          32                 32                 32                 32
   clamp                              33..48             33..48             33..48             33..48
   ADC reads   X0                     X1                 X2                 X3

In slow mode the strobe is at clock 133 and the clamp is closed from 134 to 193. The clamp always opens at least
one clock before the next excitation edge.

Results
-------

Extracted figures come from the CI run (``signoff run signoff/cvc.toml`` within ``.ci/run`` on a clean clone
of commit 36ca1dd), with cvc_core from its capacitance extraction and every other block from its schematic.
Schematic figures come from ``make schematic-core`` (the same benches with the core's schematic). Model figures
come from the model bench of the same CI run, whose block runs use the extracted core. Each figure is the worst
over the row's corners (tt 3.3 V 27 C, slow ss 3.0 V -20 C, fast ff 3.6 V 85 C) and points.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Schematic
     - Extracted
     - Model
   * - Calibrated error, 10 and 30 pF, C_p1 300 pF, C_p2 150 pF, fast mode, tt
     - 0.1 pF
     - 0.00071 pF
     - 0.00077 pF
     - 0.00002 pF
   * - The same at every corner
     - 0.1 pF
     - 0.0014 pF
     - 0.0015 pF
     - 0.00015 pF
   * - 10 pF over 4 mismatch samples (tt)
     - 0.1 pF
     - not run
     - 0.0042 pF
     - not run
   * - Model against transistors, 10 and 30 pF, each corner
     - 0.03 pF
     -
     - 0.0015 pF (fast)
     -
   * - Nonlinearity, 5 to 30 pF, C_p1 300 pF
     - 5e-4
     - not run
     - 7.3e-6 (tt, ``make model-linearity``), 6.5e-6 (fast, ``make linearity``)
     - 1.6e-6
   * - Noise per calibrated reading at 3.0 V (estimate from .noise)
     - 15 fF rms
     -
     -
     - 4.06 fF
   * - Supply current, fast mode, 3.3 V, 27 C
     - 0.65 mA
     - 0.513 mA
     - 0.513 mA
     -
   * - Charge amplifier phase margin, C_p1 0 to 300 pF, C_x 5 to 30 pF
     - 55 deg
     - 62.8 deg
     - 61.6 deg
     -
   * - Op-amp open-loop gain, 0.5 to 2.2 V
     - 80 dB
     - 114.0 dB
     - 114.0 dB
     -
   * - Level buffer phase margin, 0 and 450 pF
     - 45 deg
     - 63.8 deg
     - 63.8 deg
     -
   * - Stretch: calibrated error in slow mode, C_p1 1 nF, C_p2 500 pF, tt
     - 0.2 pF
     - not run
     - 0.00095 pF
     -
   * - Stretch: nonlinearity in slow mode, C_p1 1 nF
     - 2e-4
     -
     -
     - 1.1e-6
   * - Stretch: level buffer phase margin at 1.5 nF
     - 45 deg
     - 46.8 deg
     - 46.8 deg
     -

The level buffer has no core in its bench, so its two columns are the same run. The sequencer passes its
testbench and reset test with no failure and no unknown output, and the OpenROAD flow gives 78.0 ns of setup
slack at the slow corner, 0.104 ns of hold slack at the fast corner (both with a 5 % derate) and no violation
after detailed routing.

The phase margin comes from a probe at the break between the core's out and fb, on an operating point whose bias
current the bench checks before it prints a margin. With C_p1 300 pF and 30 pF selected the loop crosses unity at
0.97 MHz at tt. At the point with the least margin (fast, C_p1 0, 30 pF: 61.6 deg) the probe's loop gain predicts
7.3 % of overshoot for a step in the closed loop, and a 1 mV step in a transient of the same loop gives 8.1 %
(``make loop-check``, extracted core).

Figures
-------

.. image:: datasheet_error.png

The calibrated error against C_x at the three corners, transistors with the drawn core extracted, and the model
at the same corners (dashed). Runs: ``make model-linearity`` (tt), ``make datasheet-runs`` (slow) and
``make linearity`` (fast); the model from ``make datasheet-runs``.

.. image:: datasheet_loop.png

The charge amplifier's loop gain at tt with C_p1 300 pF, for the sensor selected at 30 pF and for the reset
follower, and at the point with the least margin (fast, C_p1 0, 30 pF), from ``make loop-check`` (the loop bench
with the extracted core).

.. image:: datasheet_round.png

One round at tt, fast mode, C_x 10 pF: the op-amp output and the CDS output with the ADC strobes, from the 10 pF
run of ``make model-linearity``.

.. image:: cvc_core_layout.png

The drawn core (27,153 um2): the op-amp, rst and the three transfer switches as identical copies at equal
distance from the summing node. The op-amp's input pair is interdigitated in one row as ABBABAABBA, five
two-finger units a side, whose centroids lie 0.2 unit apart, with a dummy at each end.

Supply current
--------------

The channel draws 0.513 mA at 3.3 V and 27 C in fast mode with C_p2 150 pF (CI run, extracted core), of which
about 0.2 mA is the op-amp, 0.21 mA the three level buffers and 0.06 mA the bias bank. Across the corners it
reads 0.488 mA (slow) to 0.551 mA (fast, ``make linearity``).

Noise
-----

Noise is an estimate from .noise, since ngspice has no periodic noise analysis. For one calibrated reading
(16 periods of each signal) at 3.0 V and C_x 10 pF the model gives 3.74 fF rms at tt, 3.46 fF at slow and
4.06 fF at fast (CI model runs). The sources, at fast:

.. list-table::
   :header-rows: 1

   * - Source
     - fF rms
   * - Loop (op-amp, V+ and transfer switches, bias), sampled at every strobe and clamp opening
     - 3.46
   * - V_H buffer and divider, through the loop
     - 0.83
   * - V_L buffer and divider, through the loop
     - 0.82
   * - vcl buffer, sampled at each clamp opening
     - 1.74
   * - kT/C of the ADC node at each clamp opening
     - 0.35

The two level buffers' flicker noise does not cancel within a period, because V_L and V_H come from two
buffers. The calibration removes what is common to the three signals of a round, and what is left depends on
how the noise changes from period to period.

Drift
-----

The rounds run C_ref1, C_ref2 and the sensor in turn, so a drift that is linear over a round does not cancel
as it does within a period. For 0.01 pF of error in one fast-mode reading the model tolerates a drift of V_H
against V_L of 3.3 to 4.7 mV/ms, which the level divider turns into a supply drift of 13 to 19 mV/ms (tt, slow
and fast). In slow mode, at C_p1 1 nF, the figures fall to 0.83 to 1.2 mV/ms and 3.3 to 4.7 mV/ms. A linear
drift of V_CL cancels within every period, because its three clamp openings are evenly spaced. The supply must
be held within these rates during a reading, or the reading repeated.

Placing the IP
--------------

- The sensor pin must use a pad built as the channel's cvc_padload: the kit's bond pad with diodevdd_2kv and
  diodevss_2kv, as each reference carries inside the channel. The calibration cancels only what the three
  paths share.
- The route from the sensor pad to the core must run inside a sleeve driven by the shield pin, with plates above
  and below. Its capacitance then joins C_p1 and does not read. Every femtofarad from the route to anything but
  the shield reads as sensor capacitance (50 fF to ground reads 0.050 pF high, ``make sensor-route``).
- The shield pin needs its own pad and ESD load. The level buffers are stable up to 500 pF of shield load with
  the parked references and that pad (1.5 nF in the stretch case).

What is not verified
--------------------

- Noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent
  in transient. Below 30 kHz the loop's noise bench departs from the switched loop, and the model extends it
  there as flicker noise.
- Only cvc_core (op-amp, rst and the three transfer switches) is drawn and extracted, with capacitance only.
  Every other block is simulated from its schematic with estimated wire loads.
- Mismatch is run with 4 samples at 10 pF in CI and 16 samples in ``make mismatch``, not to a yield figure.
- The sequencer is timed by the flow at the kit's Liberty corners (1.08 V and 125 C, 1.32 V and -40 C), the only
  1.2 V corners the kit has. Its routed netlist is not simulated, and the channel runs the RTL.
- The model agrees with the transistors at 10 and 30 pF at each corner. It does not reproduce the transistors'
  remaining bow (below 1e-5 of full scale), whose cause is not traced.
- Gate stress is run at the fast corner and at ff, 3.6 V, -20 C only, in use and at power-up with either supply
  20 us late: no device exceeds the kit's 3.3 V rating, with at most 3.251 V gate-source at fast and 3.276 V at
  the cold point (``make stress``, schematic cells and extracted core).
- ESD robustness, latch-up, the chip's fill and density, and the layout of every block but the core are not
  checked.
- A fast-mode channel run costs 490 CPU seconds against the 3 minutes set for it, a slow-mode run 903 s against
  12 minutes, and CI 192 CPU minutes against 90 (README, CPU time).
