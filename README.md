# llashieldcvc

llashieldcvc is a capacitance-to-voltage front end for a medical wearable chip. It reads a grounded capacitive
sensor, such as a catheter-tip pressure cell, at the end of a shielded lead, and is built in IHP SG13G2 with the
3.3 V devices (sg13_hv) for a 3.0 to 3.6 V supply and -20 to 85 C.

A switched-capacitor charge amplifier holds the lead core as a virtual ground. Its non-inverting input (V+) and
the lead shield are switched together between V_L = 0.2·VDD and V_H = 0.45·VDD, so the shield follows the core
without any feedback loop around it, and the core-to-shield capacitance C_p1 carries no charge. This
feedforward active shield lets the reading stay exact behind several hundred picofarads of lead. Each reading
runs three signals through the same path (C_ref1 = 5 pF, C_ref2 = 30 pF and the sensor), and the host
calibrates with

    C_x,cal = C_ref1 + (C_ref2 - C_ref1)(M_x - M_1)/(M_2 - M_1)

where M is the mean over the kept periods of P = (X1 + X3)/2 - X2, the correlated-double-sampled steps of a
(+ - +) excitation. C_ref1 and C_ref2 in the formula are this chip's own values, not the nominal 5 and 30 pF:
both are MIM arrays, whose area capacitance spans 1.35 to 1.65 fF/um2 (SG13G2 Process Specification, section
2.12), and a host that takes the nominal values reads C_x up to about 10 % off (`make reference-scale`: 10 pF reads
11.11 pF with the MIM at its low end and 9.09 pF at its high end). At test the host reads a known capacitor C_t on
the sensor pin once with the nominal values, and stores k·5 pF and k·30 pF, with k = C_t / C_x,cal, as this chip's
C_ref1 and C_ref2; the two arrays share one unit, so one factor fixes both. A SystemVerilog sequencer drives every
switch in break-before-make pairs.

```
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
   (each input with          +---- C_f 50 pF -----------+
    the same pad load)       +---- rst ------------ fb -+
                 cvc_core = op-amp, rst, sel1..3
```

Every switch is a transmission gate with its own level shifter from VDDD. The shifters and gate drivers run
from vdrv, a rail at about 0.85 VDD made once in cvc_gatesupply, so that no transistor holds more than the
3.3 V of the kit's rating at a 3.6 V supply. The same cell holds every switch open while VDDD is down (por).

## Interface

| Signal | Direction | Domain | Description |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | logic supply, feeds only the switches' level shifters inside the channel |
| vss | supply | 0 V | ground |
| ibias | input | vdd | 10 uA bias current, sunk by an NMOS diode |
| sen | analog | vdd | sensor core, through a pad built as cvc_padload (kit bond pad, diodevdd_2kv, diodevss_2kv) |
| shield | analog output | vdd | lead shield driver, steps between V_L and V_H |
| cds_out | analog output | vdd | CDS output to the ADC (2 pF), 0.3 to 2.9 V |
| exc_l, exc_h | input | vddd | excitation pair: V+ and the shield to V_L or V_H |
| rst | input | vddd | feedback capacitor reset |
| sel1, sel2, sel3 | input | vddd | transfer switches for C_ref1, C_ref2 and the sensor |
| park1, park2, park3 | input | vddd | park an unselected input on the shield bus |
| clamp | input | vddd | CDS clamp to vcl |

The sequencer (rtl/cvc_sequencer.sv) has the ports below.

| Signal | Direction | Description |
|---|---|---|
| clk | input | 10 MHz |
| rst_n | input | asynchronous assert, synchronous release; on entry every switch opens and exc_l, rst and park1..3 close at the second clock edge after it; hold it low for three clock edges at power-up |
| slow | input | 200-clock (20 us) steps when high, 50-clock (5 us) when low; taken at the start of a round |
| ctl[9:0] | output | clamp, park3, park2, park1, sel3, sel2, sel1, rst, exc_h, exc_l (bit 9 to 0) |
| sample | output | ADC strobe, one clock at clock 32 (slow 133) of every step |
| phase[1:0] | output | 0 C_ref1, 1 C_ref2, 2 sensor |

A round holds one period of each signal, and a period four steps (R, +, -, +). In step R the old input opens at
clock 0 and parks at clock 1, rst closes from clock 3 to 20, and the new input unparks at 21 and is selected at
22. The excitation pair opens at clock 0 of every step and the new side closes at clock 1. The clamp is closed
from clock 33 to 48 (slow 134 to 193).

## Results

The extracted column comes from `signoff run signoff/cvc.toml` in the CI run on 36ca1dd (below), with
cvc_core (op-amp, rst and the three transfer switches) taken from its capacitance extraction and every other
cell from its schematic. The schematic column is `make schematic-core`, the same benches with the core's
schematic (doc/records/schematic_core.txt). "Worst" is the worst value over the row's corners and points.
Rows that are not met, or not built yet, are listed in `signoff/pending`.

| Row | Limit | Schematic core | Extracted core | Worst point (extracted) |
|---|---|---|---|---|
| read_tt: calibrated error, 10 and 30 pF, C_p1 300 pF, C_p2 150 pF, fast mode, tt | <= 0.1 pF | 0.00071 pF | 0.00077 pF | tt, 30 pF |
| read_err: the same at every corner | <= 0.1 pF | 0.0014 pF | 0.0015 pF | fast, 30 pF |
| read_mc: 10 pF over 4 mismatch samples | <= 0.1 pF | not run | 0.0042 pF | tt, sample 3 |
| idd: supply current, fast mode, 3.3 V, 27 C | <= 0.65 mA | 0.513 mA | 0.513 mA | tt, 10 pF |
| pm: charge amplifier phase margin (selected and reset follower) | >= 55 deg | 62.8 deg | 61.6 deg | fast, C_p1 0, C_x 30 pF |
| gain: op-amp open-loop gain at 0.5, 1.35 and 2.2 V, through cvc_core | >= 80 dB | 114.0 dB | 114.0 dB | fast, 0.5 V |
| buffer_pm: level buffer, 0 and 450 pF (no core in this bench) | >= 45 deg | | 63.8 deg | fast, 450 pF, 0.2 |
| stretch_read: slow mode, C_p1 1 nF, C_p2 500 pF | <= 0.2 pF | not run | 0.00095 pF | tt, 10 pF |
| stretch_buffer_pm: level buffer at 1.5 nF (no core in this bench) | >= 45 deg | | 46.8 deg | fast, 0.2 |
| lambda: nonlinearity at 5 to 30 pF, C_p1 300 pF, model | <= 5e-4 | | 1.6e-6 (model) | slow |
| noise: one calibrated reading at 3.0 V, model, estimate from .noise | <= 15 fF | | 4.06 fF (model) | fast |
| agree: model against transistors at 10 and 30 pF | <= 0.03 pF | | 0.0015 pF | fast, 30 pF |
| stretch_lambda: slow mode, C_p1 1 nF, model | <= 2e-4 | | 1.1e-6 (model) | fast |
| seq_check: sequencer testbench failures | 0 | | 0 | |
| seq_reset: outputs unknown after reset in Icarus | 0 | | 0 | |
| seq_setup: setup slack at the slow corner, 5 % derate | >= 0 ns | | 78.0 ns | |
| seq_hold: hold slack at the fast corner, 5 % derate | >= 0 ns | | 0.104 ns | |
| seq_route: violations after detailed routing | 0 | | 0 | |

The model's figures come from block runs on the extracted core (the model section below). The transistors'
own deviation from a straight line is 7.3e-6 at tt (`make model-linearity`) and 6.5e-6 at fast
(`make linearity`), against the model's 2.6e-7 and 1.3e-6. The sequencer's rows have no process corner: the
flow times the kit's slow and fast Liberty corners in one run.

`signoff run signoff/cvc_core.toml` checks the drawn core alone: no DRC error in the kit's KLayout deck, an LVS
match of 72 devices and 21 ports, and the open-loop gain through the drawn core with rst and the selects open
(core_gain, at least 80 dB: 113.99 dB at fast, 0.5 V). The core measures 27,153 um2, and its capacitance
extraction holds 218 transistors (one a finger).

![cvc_core layout](doc/cvc_core_layout.png)

The CI run was `.ci/run` on a clean clone of commit 36ca1dd with an empty HOME, on eight cores; its verdict is
SIGNOFF PASS for cvc (every row of the specification met) and SIGNOFF PASS for cvc_core, whose planted layout
fault (sel3's NMOS drawn 60 um wide in place of 80) is caught by LVS. Its planted circuit faults, the level
buffer's compensation and the CDS hold capacitor's units sized for 2 fF, are caught by buffer_pm and by the
model's noise row, and its logic fault (the clamp left closed across an excitation edge) by seq_check. In its
channel runs no switch pair could conduct together (overlap_ns = 0). The sign-off judges no item of the
project's own on the pending list, and one stands open there: the CPU time.

## The model

`cvc/model.py` computes one reading the way the channel makes it. For each step it solves charge conservation on
the summing node, C_f dout = (C + C_f) dV+ - (C + C_p1 + C_f) de, where e is the op-amp's error voltage at
the output level and common mode of that step. It adds the settling residual at the strobe and the output left
by the clamp kick at the clamp's opening, and moves the ADC node with the CDS gain at its own level. P, M and
C_x,cal come from the measurement code itself (`cvc.measure`). Over three rounds the history from one period to
the next is kept, because the kick of step R depends on the previous signal.

Its parameters come from block runs that the `model` bench makes at the corner it runs at, through the
sign-off's models and netlists (the core's extraction included). The decks are in `benches/model`:

| Block run | What the model takes from it |
|---|---|
| opamp_dc | error voltage against output level (0.3 to 2.7 V) at common mode V_L and V_H, from a DC sweep |
| step | settling residual at the strobe after an up and a down step, and the clamp-kick residue, at 5 and 30 pF (linear in C between) |
| cds_cv | CDS gain against the ADC node's level (0.1 to 3.5 V), and C_cds from its units |
| injection | the clamp's injection onto the ADC node at V_CL and 0.2 V either side |
| levels | V_L, V_H and V_CL, their slopes against VDD, and their .noise densities |
| noise_loop | the loop's own output noise and the gain from the level to the output, for 5 pF, C_x and 30 pF |
| resistor_noise | a check that an rppd unit makes 4kTR in .noise (the run fails otherwise) |

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis. Each source is
weighted by where it enters a reading: the output at every strobe and clamp opening (op-amp, switches, bias,
and the levels through the loop), V_CL at each clamp opening, and kT/C of the ADC node at each opening. The
weights come from P and from the calibration's sensitivity to M_1, M_2 and M_x, and the variance is the integral
of the weighted spectrum over frequency, for 16 periods of each signal. The loop's noise bench departs from the
switched loop below 30 kHz (doc/failures.rst), so below that the gain is held and the loop's noise continues as
flicker noise. The loop's noise runs are made at 3.0 V only, where the noise row stands.

The model also prints the drift that one reading tolerates for 0.01 pF of error: a drift of V_CL that is linear
over the reading cancels within each period, while a drift of V_H against V_L does not cancel across a round.

The `agree` bench runs the same block runs and two channel runs of its own (10 and 30 pF, the channel bench with
the sign-off's netlists), and prints the largest difference between the model's error and the transistors'.

## The sequencer

`benches/cvc_sequencer_tb.sv` checks rtl/cvc_sequencer.sv on every clock against a reference model of the
sequence and against each timing rule: break-before-make in every pair and on reset entry (at least one clock),
rst never closed while an input is selected, the clamp open in the clock before every excitation edge, one strobe
a step, and the phase code. It runs fast and slow rounds, the slow pin changed in mid-round, and rst_n asserted
in an H step, in step R and with a select closed, also 1 ns before a clock edge and for less than a clock. The
reset test counts output bits that are unknown in Icarus from the second clock edge of a power-up reset on
(safe_q and stopped_q, which must load during reset, have no reset). `benches/seq_bench.sh` prints failures and
unknown_outputs.

`make flow` runs the sequencer alone through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) on one
thread, from synthesis to the finished layout, and then times the final database with its extracted parasitics.
The die is 115 by 115 um with an 80 by 80 um core. The flow repairs the kit's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners in one run, the only 1.2 V corners that the kit has. Its SDC sets the 100 ns
clock and a 5 % derate on every cell and net delay (early 0.95, late 1.05), and gives 20 ns budgets to the host
inputs and to the outputs. Setup slack is taken at the slow corner and hold slack at the fast corner. A
violation is a DRC marker left by the detailed router, an open net, a net that breaks the antenna rule, or an
error of the kit's minimal KLayout deck on the final GDS (its density rules are left to the chip's fill).

## Placing the IP

- The sensor pin must use a pad built as cvc_padload (the kit's bond pad with diodevdd_2kv and diodevss_2kv), as
  each reference does inside the channel.
- The route from the sensor pad to the core must run inside a sleeve driven by the shield pin, with plates above
  and below it. Its capacitance then joins C_p1 and does not read. Every femtofarad from the route to anything
  other than the shield reads as sensor capacitance (`make sensor-route`: 50 fF to ground reads 0.050 pF high).
  The channel models a 1 mm sleeved route (350 fF to the shield) and a 15 fF open stub on each input.
- The shield pin has its own pad and ESD load; the level buffer is designed for C_p1 + C_p2 up to 500 pF with the
  parked references and that pad (1.5 nF as a stretch).

## Using it

    make sim      # one reading of the default sensor (10 pF behind 300 pF) at the typical corner
    make flow     # the sequencer through the OpenROAD flow, with its slack and violations
    make check    # the measurement and model tests and the whole sign-off, as CI runs them
    make plots    # the datasheet's curves, from the runs of linearity, model-linearity and datasheet-runs

`make sim` prints cx_cal_pf, the calibrated reading, and err_pf. `make records` reruns the recorded design
checks under `doc/records`: clamp kick, C_p1 sweep, power-up in both supply orders, power-on with VDDD held at
zero, over-range, op-amp offset over mismatch, switches, buffer step, the crossing corners, mismatch, gate stress,
the reference swap, linearity, the model against the transistors' linearity, the datasheet's runs, the sensor
route, tolerance, slow mode at the standard lead and the schematic column of the results. They take several CPU
hours.

The project needs the sign-off command `signoff`, which runs the benches at every corner and holds each figure
to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. A row of the
specification that fails while it is listed in `signoff/pending` gives SIGNOFF OPEN; the project's own open
items there (under keys with no colon) are printed by `make check` at its end and judged by nobody. It also needs ngspice 45 with the kit's OSDI models, Icarus Verilog 13 with libvvp (for
ngspice's d_cosim and the sequencer's testbench), KLayout with its Python module (the core's layout and the flow's
DRC), OpenROAD, Yosys with read_slang and OpenROAD-flow-scripts under FLOW_HOME (the sequencer's flow), the IHP
SG13G2 kit under PDK_ROOT, and Python 3. `.ci/run` installs NumPy and matplotlib (for `make plots` only) into a
private environment.

## CPU time

A channel run's cost is the evaluation of the kit's PSP transistors at every Newton iteration: about 80 % of a
run is ngspice's matrix load, about 5 us a device and iteration here, and most iterations fall in the first 10 ns
after each switching edge. The extraction splits every finger of the drawn core into a device of its own. Every
figure below is user CPU from `/usr/bin/time` around one `signoff sim` run by hand on the extracted core (the
extraction included), before at commit e1d3156 and after at 4b7621a, on the 8-core machine, the before runs beside one or two other runs and the after runs each pinned to a core of its own
while other work used the remaining cores; the time points are the rows that the bench writes at every accepted
point.

| Channel run at tt, 10 pF, C_p1 300 pF, C_p2 150 pF | Time points | CPU |
|---|---|---|
| Fast mode, before: cascoded switch cells of 27 devices, 416 devices in the extracted core | 34,073 | 686 s |
| Fast mode, after: 14-device cells on the gate rail, 218 in the extracted core, KLU | 33,702 | 372 s |
| Slow mode at the standard lead, before (`make slow-lead` deck) | 61,852 | 1,473 s |
| Slow mode at the standard lead, after | 61,503 | 609 s |
| Fast mode at 36ca1dd, with the channel deck's 10 ns step limit | 47,732 | 490 s |
| Slow mode at the standard lead at 36ca1dd, with the step limit | 119,883 | 903 s |

The last two rows were run by hand at 36ca1dd, each pinned to a core of its own while other runs used the
remaining cores. The step limit (doc/failures.rst) adds the time points of the quiet clock periods, and with it
neither run meets its budget: the fast-mode run misses its 3 minutes and the slow-mode run its 12, and both stay
on the pending list. Before the step limit, the fast-mode run had missed its 3 minutes after three attempts:

- The sine clock (the previous landing) halved the time points, from 88,600 to about 40,000.
- Without the clock's tick source (a run by hand on a copy of the deck, schematic core) a run held 14 % fewer
  points but only 3 % fewer Newton iterations, because a quiet clock period costs one iteration a point. Every
  edge would also reach the sequencer up to 40 ns late, so the tick stays.
- The switch cells were rebuilt on a shared gate rail (doc/design_review.rst, D1), with wider fingers in the
  drawn transmission gates, and the channel deck factors with KLU. This halved the cost (347 s with the first
  cut of the cells, 372 s once ready gated the latches).

Two runs by hand on the schematic core, with and without KLU, gave the same 33,646 time points and the same
err_pf (0.000552 pF), idd_ma (0.502393), vcl_spread_uv (34.894) and out_peak_v (2.080743); the factorisation took 16.7 s against
29.1 s. The redesign of the switches changes the circuit, so its figures are judged by the rows and not against
the old ones: err_pf at this point went from 0.000162 to 0.000664 pF and the supply current from 0.476 to
0.513 mA. `make tolerance` reruns the point at reltol 1e-5 and reads err_pf 0.000629 pF, 0.000035 pF from the
figure at 1e-4, far inside 0.002 pF.

The drawn core's fingers are a smaller lever than they looked: the op-amp holds about 95 of the core's 218
extracted devices (27 in its output PMOS alone) and the three transmission gates 42, but the same run with the
core's schematic, where a device is one instance whatever its fingers, took 259 CPU s and 34,671 time points
(by hand at e0795a2, pinned to a core of its own). No drawing of the core alone brings the run to 3 minutes.

CI (`.ci/run` on a clean clone of 36ca1dd with an empty HOME and CORES=8, under `/usr/bin/time` with nothing else
running) took 192 CPU minutes (11,399 s user, 142 s system) and 27 minutes of wall time. On two cores 192 CPU
minutes come to about 96 minutes of wall time, inside the 120 allowed, but they are over the 90 CPU minutes, so
cpu_time stays on the pending list.
