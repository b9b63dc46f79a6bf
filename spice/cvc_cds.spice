.subckt cvc_cds in out vref clamp vdd vddd vss vdrv por ready

* HOLD CAPACITOR
XC1 out in cap_cmim w=36.46u l=36.46u ; 2 pF unit, four make C_cds = 8 pF; top plate on the ADC side
XC2 out in cap_cmim w=36.46u l=36.46u
XC3 out in cap_cmim w=36.46u l=36.46u
XC4 out in cap_cmim w=36.46u l=36.46u

* CLAMP TO VCL
Xclamp out vref clamp vdd vddd vss vdrv por ready cvc_switch_s

* WIRING
XCW1 in vss cparasitic c=120f ; bottom plates to substrate and the strap from the op-amp, estimated
XCW2 out vss cparasitic c=60f ; route to the ADC input
.ends cvc_cds
