.subckt cvc_casbias vcasp vcasn vdd vss

* DIVIDER
* A string of its own, apart from the level divider in cvc_levelgen, because
* the gate kicks of the switches must not reach the level taps.
XR1 tap1 vss vss rhigh w=0.5u l=230u ; 0.68 Mohm, eight hold the string near 1 uA at 3.6 V, bcs, 85 C
XR2 vcasp tap1 vss rhigh w=0.5u l=230u ; vcasp at a quarter of VDD
XR3 tap3 vcasp vss rhigh w=0.5u l=230u ; as XR1
XR4 tap4 tap3 vss rhigh w=0.5u l=230u ; as XR1
XR5 tap5 tap4 vss rhigh w=0.5u l=230u ; as XR1
XR6 vcasn tap5 vss rhigh w=0.5u l=230u ; vcasn at three quarters of VDD
XR7 tap7 vcasn vss rhigh w=0.5u l=230u ; as XR1
XR8 vdd tap7 vss rhigh w=0.5u l=230u ; as XR1

* DECOUPLING
* vcasp is decoupled to ground and vcasn to VDD, so that both cascodes of
* every switch conduct while VDD ramps up, ahead of the 2 us of the string.
* During a ramp vcasn runs above 0.75 VDD by about 2 us times a quarter of the
* ramp rate, 0.2 V for 3.6 V in 10 us.
XC1 vcasp vss cap_cmim w=36.46u l=36.46u ; 2 pF, gate kicks of 50 to 80 mV
XC2 vcasn vdd cap_cmim w=36.46u l=36.46u ; 2 pF, as XC1
.ends cvc_casbias
