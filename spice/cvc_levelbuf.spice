.subckt cvc_levelbuf in fb out vbuf vdd vss

* BIAS
XM1 pbias vbuf vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2.5 uA, half of the vbuf unit
XM2 pbias pbias vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PMOS reference for the tail and the class AB feeds

* INPUT STAGE
XM3 tail pbias vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 5 uA, sets the slew of the integrator
XM4 mirror fb tail tail sg13_hv_pmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u ; weak inversion for gm/I, small gate to keep the kick on the tap low
XM5 gn in tail tail sg13_hv_pmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u ; pair of XM4
XM6 mirror mirror vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long load for gain
XM7 gn mirror vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; pair of XM6

* CLASS AB CONTROL
* XM10 and XM11 share the 2.5 uA of XM8 and XM9. With the stacks XM12 to XM17 they
* form two translinear loops that hold the output devices at 50 uA on V_L and 55 uA on V_H.
XM8 gp pbias vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; feeds the floating pair
XM9 gn vbuf vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; returns the floating pair current
XM10 gp vnab gn vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; floating pair, also pulls gp down in a sourcing step
XM11 gn vpab gp vdd sg13_hv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; floating pair
XM12 vnab pbias vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2.5 uA into the NMOS stack
XM13 vnab vnab nstack vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; XM10 at the same density
XM14 nstack nstack vss vss sg13_hv_nmos w=11u l=0.6u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u ; scaled copy of XM18, trimmed by simulation for the 1.5 nF margin
XM15 pstack pstack vdd vdd sg13_hv_pmos w=27u l=0.5u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u ; scaled copy of XM19, trimmed with XM14
XM16 vpab vpab pstack vdd sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; XM11 at the same density
XM17 vpab vbuf vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2.5 uA out of the PMOS stack

* GP RECOVERY
* After a sourcing step XM8 alone would need about 300 ns to lift gp, and the shield
* would overshoot by 0.2 V. This 1/400 copy of XM19 pulls gp back in proportion to
* the output current and draws about 0.1 uA at rest.
XM20 gp gp vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same length as XM19

* OUTPUT STAGE
XM18 out gn vss vss sg13_hv_nmos w=160u l=0.6u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u ; gm near 1 mS at 50 uA
XM19 out gp vdd vdd sg13_hv_pmos w=400u l=0.5u ng=40 as=79p ad=76p ps=435.8u pd=415.2u ; gm near 0.9 mS at 50 uA, several mA at full drive

* COMPENSATION
* The series resistor puts a zero near 1.5 MHz, which holds 45 deg with 1.5 nF
* behind the switch. It also slows the unloaded loop by 1 + gm*R of the input pair
* (about 1.5), and vcl needs that loop to recover from the clamp within 1.6 us, so
* the resistor must not grow to buy more margin at 1.5 nF.
XR1 gn zero vss rppd w=1u l=34.7u ; 9 kohm, zero near 1.5 MHz
XC1 zero out cap_cmim w=89.4u l=89.4u ; 12 pF, unity gain near 0.8 MHz with no load

* WIRING
XCW1 out vss cparasitic c=100f
.ends cvc_levelbuf
