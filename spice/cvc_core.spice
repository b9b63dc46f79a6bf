.subckt cvc_core vplus sum out fb in1 in2 in3 rst sel1 sel2 sel3 vbn vbp vcn vcp vdrv por ready vdd vddd vss

* CHARGE AMPLIFIER
Xamp vplus sum out vbn vbp vcn vcp vdd vss cvc_opamp

* RESET
Xrst sum fb rst vdd vddd vss vdrv por ready cvc_switch_s

* TRANSFER SWITCHES
* The three are the same cell at the same orientation, so that their outer junctions cancel in calibration.
Xsel1 in1 sum sel1 vdd vddd vss vdrv por ready cvc_switch_l
Xsel2 in2 sum sel2 vdd vddd vss vdrv por ready cvc_switch_l
Xsel3 in3 sum sel3 vdd vddd vss vdrv por ready cvc_switch_l
.ends cvc_core
