.subckt cvc_switch_l a b en vdd vddd vss vdrv por ready

* ENABLE INVERTER
XM1 en_n en vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 en_n en vddd vddd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u ; turns on XM4 in about 1 ns at 1.08 V

* LEVEL SHIFTER
* Every device from here on runs between vss and vdrv (about 0.85 VDD), so none holds more than 3.3 V. The
* pull-downs see only VDDD on their gates, so the loads are narrow enough to lose to them at slow and cold.
XM3 close_foot en vss vss sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM14 close_n ready close_foot vss sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; lets en act only once por is down
XM4 open_n en_n vss vss sg13_hv_nmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM5 close_n open_n vdrv vdrv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small gate, so open_n couples little into close_n
XM6 open_n close_n vdrv vdrv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* POWER-ON CLEAR
* por stands at vdrv while VDDD is down, and holds the latch open.
XM7 open_n por vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DRIVERS
XM8 ngate close_n vdrv vdrv sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 0.3 pF of XM12 gate in about 3 ns
XM9 ngate close_n vss vss sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; its gate also holds close_n when the opening edges kick it below vss
XM10 pgate open_n vdrv vdrv sg13_hv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; 0.65 pF of XM13 gate in about 3 ns
XM11 pgate open_n vss vss sg13_hv_nmos w=6u l=0.6u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* TRANSMISSION GATE
* b, the summing side, takes the outer strips. With a and b at the ends of a 0.3 to 3.3 V range, wider than
* the channel uses, the switch bench at the fast corner puts up to 3.36 V on XM12 for 0.6 ns at an edge.
XM12 a ngate b vss sg13_hv_nmos w=80u l=0.6u ng=4 as=21.2p ad=15.2p ps=122.1u pd=81.52u ; R_on up to 200 ohm at slow with XM13
XM13 a pgate b vdd sg13_hv_pmos w=220u l=0.5u ng=10 as=48.4p ad=41.8p ps=268.4u pd=223.8u ; carries the upper half of the range
.ends cvc_switch_l
