.subckt cvc_gatesupply vdrv por ready vddd vdd vss

* REFERENCE
* tap sits one unit under VDD and g1 a diode drop under tap, so the current is (VDD - |V_GS|)/(5 R_u) and
* vdrv, a matched drop above g1, comes to VDD - (VDD - |V_GS|)/5: about 2.6 V (slow, 3.0 V) to 3.0 V (fast,
* 3.6 V). The latches' low side dips about 0.2 V under vss at each opening edge, which this leaves room for.
XR1 vdd tap vss rhigh w=0.5u l=11.5u ; R_u, 34 kohm
XM1 g1 g1 tap tap sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; in a well of its own, as XM2
XR2 g1 g1_1 vss rhigh w=0.5u l=11.5u
XR3 g1_1 g1_2 vss rhigh w=0.5u l=11.5u
XR4 g1_2 g1_3 vss rhigh w=0.5u l=11.5u
XR5 g1_3 vss vss rhigh w=0.5u l=11.5u
XC1 g1 vss cap_cmim w=25.8u l=25.8u ; 1 pF, keeps the kicks of vdrv off g1

* FOLLOWER
* XR8 sources the drivers' charge and XM2 sinks what comes back, so vdrv never rises above its level.
XR8 vdd vdrv vss rhigh w=1u l=11.5u ; R_u/2, twice the reference current, so vdrv trails a 5 us VDD ramp by 0.2 V
XM2 vss g1 vdrv vdrv sg13_hv_pmos w=20u l=1u ng=4 as=5.2p ad=3.8p ps=32.08u pd=21.52u ; twice XM1, for the same density
XC2 vdrv vss cap_cmim w=115.5u l=115.5u ; 20 pF, an edge of the large switches draws about 2 pC

* POWER-ON CLEAR
* The load is a real current, not a leakage, so por stands at vdrv whenever VDDD is down. XC3 lifts por with
* a VDD ramp, before vdrv is high enough for the load to conduct.
XM3 por vddd vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; five times XM4 at 1.08 V, slow, cold
XM4 por vss vdrv vdrv sg13_hv_pmos w=0.5u l=12u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 3 uA with VDDD up
XC3 por vdd cap_cmim w=18.2u l=18.2u ; 0.5 pF

* READY
* ready lets the enables act on the latches, and rises only once por is down to about a threshold. Were the
* two to overlap, every switch of the reset state would have its latch pulled both ways, and the 30 uA a switch
* that this draws from vdrv collapsed it to 1.9 V while VDDD came up behind VDD.
* ready stands at g1 (1.7 V at the slow corner, 2.1 V at the fast corner), not at vdrv. The edges of the other
* switches kick it about 0.25 V above its level through the gates of XM14, which put 3.32 V on XM14 at the fast
* corner with ready at vdrv. g1 still drives XM14 far above VDDD, the gate of XM3 in series with it.
XM5 ready por g1 g1 sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; in a well of its own
XM6 ready por vss vss sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; switches at about 0.7 V of por

* WIRING
XCW1 por vss cparasitic c=200f ; the bus to every switch
XCW2 ready vss cparasitic c=200f
.ends cvc_gatesupply
