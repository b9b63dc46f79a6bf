.subckt cvc_channel_open vdd vddd vss ibias sen shield cds_out exc_l exc_h rst sel1 sel2 sel3 park1 park2 park3 clamp out fb sum

* BIAS AND LEVELS
Xbias ibias vbn vbp vcn vcp vbuf vdd vss cvc_bias
Xlevels vl vh vcl vbuf vdd vss cvc_levelgen
Xgates vdrv por ready vddd vdd vss cvc_gatesupply

* EXCITATION
* V+ and the shield move on the same control bits, so they step together.
Xplus_l vl vplus exc_l vdd vddd vss vdrv por ready cvc_switch_s
Xplus_h vh vplus exc_h vdd vddd vss vdrv por ready cvc_switch_s

* HOLD AT POWER-UP
* While por holds every switch open, the VDD ramp lifts V+ and the summing node through the op-amp's input pair
* to about 3.37 V at the fast corner, and only leakage brings them down, while the open switches' NMOS gates sit
* at 0 V. XM1 holds V+ at vl and XM2 closes the op-amp as a follower until por falls. In use their gates are
* at 0 V and both ends at 0.3 V or more, so each leaks about 10 fA at the fast corner.
XM1 vplus por vl vss sg13_hv_nmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* XM2 is 2 um wide: at 1 um its release, as por fell 3.8 us into a power-up at tt, stopped the run with
* 'timestep too small' (doc/failures.rst).
XM2 sum por fb vss sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xshield_l vl shield exc_l vdd vddd vss vdrv por ready cvc_switch_l
Xshield_h vh shield exc_h vdd vddd vss vdrv por ready cvc_switch_l

* REFERENCES
* Each reference node carries the same pad and ESD load as the sensor pin, so that the pad cancels in calibration.
Xrefs r1 r2 vss cvc_refs
Xpad1 r1 vdd vss cvc_padload
Xpad2 r2 vdd vss cvc_padload

* PARKING ON THE SHIELD
Xpark1 r1 shield park1 vdd vddd vss vdrv por ready cvc_switch_s
Xpark2 r2 shield park2 vdd vddd vss vdrv por ready cvc_switch_s
Xpark3 sen shield park3 vdd vddd vss vdrv por ready cvc_switch_s

* CORE
Xcore vplus sum out fb r1 r2 sen rst sel1 sel2 sel3 vbn vbp vcn vcp vdrv por ready vdd vddd vss cvc_core

* FEEDBACK CAPACITOR
XCF1 sum fb cap_cmim w=40.77u l=40.77u ; 2.5 pF unit, twenty make C_f = 50 pF; top plate on the summing node
XCF2 sum fb cap_cmim w=40.77u l=40.77u
XCF3 sum fb cap_cmim w=40.77u l=40.77u
XCF4 sum fb cap_cmim w=40.77u l=40.77u
XCF5 sum fb cap_cmim w=40.77u l=40.77u
XCF6 sum fb cap_cmim w=40.77u l=40.77u
XCF7 sum fb cap_cmim w=40.77u l=40.77u
XCF8 sum fb cap_cmim w=40.77u l=40.77u
XCF9 sum fb cap_cmim w=40.77u l=40.77u
XCF10 sum fb cap_cmim w=40.77u l=40.77u
XCF11 sum fb cap_cmim w=40.77u l=40.77u
XCF12 sum fb cap_cmim w=40.77u l=40.77u
XCF13 sum fb cap_cmim w=40.77u l=40.77u
XCF14 sum fb cap_cmim w=40.77u l=40.77u
XCF15 sum fb cap_cmim w=40.77u l=40.77u
XCF16 sum fb cap_cmim w=40.77u l=40.77u
XCF17 sum fb cap_cmim w=40.77u l=40.77u
XCF18 sum fb cap_cmim w=40.77u l=40.77u
XCF19 sum fb cap_cmim w=40.77u l=40.77u
XCF20 sum fb cap_cmim w=40.77u l=40.77u

* CORRELATED DOUBLE SAMPLING
Xcds fb cds_out vcl clamp vdd vddd vss vdrv por ready cvc_cds

* INPUT ROUTES
* The sensor pad sits in the pad ring, about 1 mm away, and its route runs inside a sleeve driven by the
* shield, so that the route's capacitance joins C_p1 and carries no charge. Every input leaves its sleeve
* for the same short stub at its park and transfer switches, because calibration cancels only the
* capacitance to ground that the three inputs share.
XCS7 sen shield cparasitic c=350f ; 1 mm of 2 um Metal2 between Metal1 and Metal3 sleeve plates, estimated
XCS5 r1 shield cparasitic c=20f ; local sleeve beside the core
XCS6 r2 shield cparasitic c=20f
XCW5 r1 vss cparasitic c=15f ; unsleeved stub at the switches, the same on each input
XCW6 r2 vss cparasitic c=15f
XCW7 sen vss cparasitic c=15f

* WIRING
XCW1 vplus vss cparasitic c=50f ; V+ bus from the two switches to the op-amp
XCW2 shield vss cparasitic c=400f ; shield bus to the pin and the three park switches
XCW8 shield vss cparasitic c=270f ; outer plates of the sensor sleeve to substrate
XCW3 fb vss cparasitic c=300f ; bottom plates of C_f to substrate, estimated
XCW4 vcl vss cparasitic c=60f
.ends cvc_channel_open
