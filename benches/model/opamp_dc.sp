* Op-amp error voltage against output level and common mode, through the core with its switches open

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
* Vbias_sense reads the bias current that the operating point carries, for the bias check of cvc.blocks.
Ibias vdd ibias_source 10u
Vbias_sense ibias_source ibias 0
Rbias vdd ibias 50Meg

* DUT
* As in the openloop bench: rst and the transfer switches are held open with both ends on inm.
Xbias ibias vbn vbp vcn vcp vbuf vdd 0 cvc_bias
Xgates vdrv por ready vddd vdd 0 cvc_gatesupply
Xcore inp inm out inm inm inm inm open open open open vbn vbp vcn vcp vdrv por ready vdd vddd 0 cvc_core
Ropen_source 0 open_in 1k
Xopen open open_in vddd 0 sg13g2_buf_1

* INPUTS
Vlevel level 0 0
Bcm cm 0 V={vdd}*(0.2+0.25*v(level))
Rinp cm inp 1k

* OUTPUT SERVO
* The servo holds out at the level of Vref, and inm sits 1/1000 of its state from the common mode, so
* the error voltage inp - inm is the servo state over -1000. It is read from the servo, which carries it
* at 1000 times the size, because the two inputs converge only to reltol of their level.
Vref ref 0 1.35
Gservo 0 servo out ref 1e-4
Cservo servo 0 1000
Rservo servo 0 1e9 noisy=0
Einm inm_drive cm servo 0 1e-3
Rinm inm_drive inm 100

* LOAD
XCF inm out cap_cmim w=182.6u l=182.6u
XCCDS out cds cap_cmim w=73u l=73u
Cadc cds 0 2p
Vclamp clamp 0 {0.45*vdd}
Rbleed cds clamp 1G

* SWEEP
* A DC sweep carries each point's solution to the next; an operating point for each level needed gmin
* stepping every time.
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
dc Vref 0.3 2.7 0.2
let error = -1e-3*v(servo)
wrdata opamp_low.txt v(out) error v(ibias) i(Vbias_sense)
alter Vlevel dc = 1
dc Vref 0.3 2.7 0.2
let error = -1e-3*v(servo)
wrdata opamp_high.txt v(out) error v(ibias) i(Vbias_sense)
.endc
