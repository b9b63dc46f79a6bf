.subckt cvc_switch_s a b en vdd vddd vss vcasp vcasn

* ENABLE INVERTER
XM1 en_n en vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; narrow, so en_n falls gently and XM14 lets go of ngate without pulling it below ground
XM2 en_n en vddd vddd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; turns on XM4 and XM14 in about 1 ns at 1.08 V

* LEVEL SHIFTER
* The latch runs between VDD and vcasp plus a threshold, and the cascodes keep
* every gate, drain and source within 0.75 VDD of each other.
XM3 close_foot en vss vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; about twice the pull of XM9 at 1.08 V, slow, cold
XM4 open_foot en_n vss vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XM3
XM5 close_mid vcasn close_foot vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; carries the leg current of XM3
XM6 open_mid vcasn open_foot vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XM5
XM7 close_mid vcasp close_n vdd sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; well on VDD, see below
XM8 open_mid vcasp open_n vdd sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as XM7
XM9 close_n open_n vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; a quarter of the leg, strong enough to lift close_mid
XM10 open_n close_n vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XM9

* XM7 and XM8 sit in the VDD well. In wells of their own, tied to close_n and
* open_n, their drain junctions came forward whenever a latch node fell below
* its cascode's drain, and the channel's power-up and every operating point with
* more than a few switches stopped in ngspice (NaN, then 'timestep too small').
* The body effect raises the low side of the latch and slows the slow corner.

* NGATE DRIVER
XM11 ngate_high close_n vdd vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 15 fF of XM26 gate
XM12 ngate vcasp ngate_high vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XM11
XM13 ngate vcasn ngate_low vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XM14
XM14 ngate_low en_n vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, so its charge at turn-off moves ngate little

* PGATE DRIVER
XM15 pgate_high open_n vdd vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 35 fF of XM27 gate
XM16 pgate vcasp pgate_high vdd sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XM15
XM17 pgate vcasn pgate_low vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XM18
XM18 pgate_low en vss vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small, so its charge at turn-off moves pgate little

* The pull-downs follow en and en_n at once, while the pull-ups wait for the
* latch, so both conduct for 3 to 6 ns after each edge (overlap_s_ns).

* KEEPERS
* Without them the low side of the latch is held only by leakage and sinks
* toward ground, which puts nearly VDD across XM9 to XM11 or XM15.
XM19 close_n vcasn vdd vdd sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1 to 43 nA, holds close_n near vcasp plus a threshold
XM20 open_n vcasn vdd vdd sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XM19

* POWER-ON CLEAR
* While VDDD is below 0.4 to 0.6 V, XM21 is off and por stands at 1.6 to 1.9 V,
* which opens the latch through XM24 and pulls ngate down through XM25. XM22
* holds por up for as long as VDDD stays down, and XC1 only lifts it during a
* fast VDD ramp, ahead of XM22. Once por has fallen, the latch keeps the open
* state until en_n is high enough to hold it.
XM21 por vddd vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; outpulls XM22 from 0.4 to 0.6 V of VDDD
XM22 por vcasn vdd vdd sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1 nA slow, 14 nA tt, 43 nA fast while VDDD is up
XM23 vss vcasp por vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; clamps por near vcasp plus a threshold, under the rating of XM24 and XM25
XM24 open_foot por vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; outpulls XM10 on 1.6 V of gate
XM25 ngate_low por vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds ngate against XM12 leakage
XC1 por vdd cap_cmim w=5u l=5u ; 38 fF, more than the rest of por

* TRANSMISSION GATE
* At 3.6 V with a or b at 0.3 V or 3.3 V, ngate and pgate overshoot the rails
* briefly at each edge. The switch bench at the fast corner (instance xse) gives
* XM26 3.34 V and XM27 3.36 V at most, above 3.305 V for 0.8 ns at the longest.
XM26 a ngate b vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; R_on 1.3 kohm at slow with XM27, peak near 1.8 V
XM27 a pgate b vdd sg13_hv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; carries the upper half of the range
.ends cvc_switch_s
