.subckt cvc_opamp inp inm out vbn vbp vcn vcp vdd vss

* TAIL
XMT1 tail_src vbp vdd vdd sg13_hv_pmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u ; 30 uA, six bias units
XMT2 tail vcp tail_src vdd sg13_hv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u ; cascode keeps the tail current flat over common mode

* INPUT PAIR
* The pair sits in its own well tied to the tail, so its threshold does not follow the common mode.
XMI1 fold_p inp tail tail sg13_hv_pmos w=200u l=3u ng=10 as=44p ad=38p ps=244.4u pd=203.8u ; weak inversion for gm, long L for matching
XMI2 fold_m inm tail tail sg13_hv_pmos w=200u l=3u ng=10 as=44p ad=38p ps=244.4u pd=203.8u ; matched to XMI1

* FOLDING SINKS
XMN1 fold_p vbn vss vss sg13_hv_nmos w=40u l=4u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u ; 25 uA, long L keeps gm and noise low
XMN2 fold_m vbn vss vss sg13_hv_nmos w=40u l=4u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u ; matched to XMN1
XMN3 stage1 vcn fold_p vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; cascode, 10 uA
XMN4 mirror vcn fold_m vss sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; matched to XMN3

* CASCODE MIRROR
XMP1 load_p mirror vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; two bias units
XMP2 load_m mirror vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; matched to XMP1
XMP3 stage1 vcp load_p vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; wide-swing cascode
XMP4 mirror vcp load_m vdd sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; matched to XMP3

* OUTPUT STAGE
XMO1 out stage1 vss vss sg13_hv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; gm about 1.3 mS at 135 uA
XMO2 out vbp vdd vdd sg13_hv_pmos w=270u l=2u ng=27 as=52.8p ad=52.8p ps=290.6u pd=290.6u ; 135 uA, 27 bias units

* COMPENSATION
XRZ stage1 comp vss rppd w=1u l=10u ; 2.6 kOhm, zero in the left half plane near 20 MHz
XCC comp out cap_cmim w=52u l=52u ; 4 pF Miller cap
.ends
