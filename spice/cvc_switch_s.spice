.subckt cvc_switch_s a b en vdd vddd vss vdrv por ready

* ENABLE INVERTER
XM1 en_n en vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2 en_n en vddd vddd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LEVEL SHIFTER
* As in cvc_switch_l, every device from here on runs between vss and vdrv, and ready, the gate of XM14, stands
* lower still (cvc_gatesupply).
XM3 close_foot en vss vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM14 close_n ready close_foot vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; lets en act only once por is down
XM4 open_n en_n vss vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5 close_n open_n vdrv vdrv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small gate, so open_n couples little into close_n
XM6 open_n close_n vdrv vdrv sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* POWER-ON CLEAR
XM7 open_n por vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DRIVERS
XM8 ngate close_n vdrv vdrv sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9 ngate close_n vss vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; its gate also holds close_n when the opening edges kick it below vss
XM10 pgate open_n vdrv vdrv sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM11 pgate open_n vss vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TRANSMISSION GATE
* With a and b at the ends of a 0.3 to 3.3 V range, wider than the channel uses, the switch bench at the fast
* corner puts up to 3.36 V on XM12 for 1.1 ns at an edge.
XM12 a ngate b vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; R_on up to 3.5 kohm at slow with XM13
XM13 a pgate b vdd sg13_hv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
.ends cvc_switch_s
