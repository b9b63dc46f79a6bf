* Charge amplifier noise at its output in a V_H step, one input selected

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
* Vbias_sense reads the bias current that the operating point carries, for the bias check of cvc.blocks.
Ibias vdd ibias_source 10u
Vbias_sense ibias_source ibias 0
Rbias vdd ibias 50Meg

* CONTROLS
Von on_source 0 {vddd}
Voff off_source 0 0
Ron on_source on_in 1k
Roff off_source off_in 1k
Xon on on_in vddd 0 sg13g2_buf_1
Xoff off off_in vddd 0 sg13g2_buf_1

* DUT
* V+ and the shield take the same noiseless level through their own switches, so the output noise holds
* the loop's own sources (op-amp, switches, bias), and its ratio to the input-referred noise is the gain
* from the level to the output. Rdc, noiseless, holds the operating point against the leakage of the
* summing node and the pad (up to about 1 nA hot), and with C_f it sets a corner near 30 Hz. A slow servo in its place was
* left unsettled by ngspice's transient fallback for the operating point at the fast corner.
Vlevel level 0 {0.45*vdd} ac 1
Xbias ibias vbn vbp vcn vcp vbuf vdd 0 cvc_bias
Xgates vdrv por ready vddd vdd 0 cvc_gatesupply
Xplus_l level vplus off vdd vddd 0 vdrv por ready cvc_switch_s
Xplus_h level vplus on vdd vddd 0 vdrv por ready cvc_switch_s
Xshield_l level shield off vdd vddd 0 vdrv por ready cvc_switch_l
Xshield_h level shield on vdd vddd 0 vdrv por ready cvc_switch_l
Xcore vplus sum out out shield shield sen off off off on vbn vbp vcn vcp vdrv por ready vdd vddd 0 cvc_core
XCF1 sum out cap_cmim w=40.77u l=40.77u
XCF2 sum out cap_cmim w=40.77u l=40.77u
XCF3 sum out cap_cmim w=40.77u l=40.77u
XCF4 sum out cap_cmim w=40.77u l=40.77u
XCF5 sum out cap_cmim w=40.77u l=40.77u
XCF6 sum out cap_cmim w=40.77u l=40.77u
XCF7 sum out cap_cmim w=40.77u l=40.77u
XCF8 sum out cap_cmim w=40.77u l=40.77u
XCF9 sum out cap_cmim w=40.77u l=40.77u
XCF10 sum out cap_cmim w=40.77u l=40.77u
XCF11 sum out cap_cmim w=40.77u l=40.77u
XCF12 sum out cap_cmim w=40.77u l=40.77u
XCF13 sum out cap_cmim w=40.77u l=40.77u
XCF14 sum out cap_cmim w=40.77u l=40.77u
XCF15 sum out cap_cmim w=40.77u l=40.77u
XCF16 sum out cap_cmim w=40.77u l=40.77u
XCF17 sum out cap_cmim w=40.77u l=40.77u
XCF18 sum out cap_cmim w=40.77u l=40.77u
XCF19 sum out cap_cmim w=40.77u l=40.77u
XCF20 sum out cap_cmim w=40.77u l=40.77u
Rdc sum out 100meg noisy=0
Xcds out cds_out vcl off vdd vddd 0 vdrv por ready cvc_cds
Vclamp vcl 0 {0.45*vdd}
Cadc cds_out 0 2p

* SENSOR, LEAD AND SHIELD LOAD
Xsensor_pad sen vdd 0 cvc_padload
Csignal sen 0 {csignal}
Ccore_shield sen shield {cp1}
Cshield shield 0 {cp2 + 35p}
Xshield_pad shield vdd 0 cvc_padload

* STARTING POINT
* Even from this point Newton, gmin and source stepping fail (tt, 3.0 V), and the point comes from ngspice's
* transient fallback, which the bias check below reads back.
.nodeset v(vplus)={0.45*vdd} v(shield)={0.45*vdd} v(sen)={0.45*vdd} v(sum)={0.45*vdd} v(out)={0.45*vdd}
+ v(cds_out)={0.45*vdd}

* ANALYSIS
* KLU is left off, because it breaks .noise.
.options keepopinfo
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
noise v(out) Vlevel dec 10 0.1 100meg
setplot previous
wrdata noise_loop.txt onoise_spectrum inoise_spectrum

* BIAS CHECK
* The operating point that the noise analysis keeps (keepopinfo) sits in the plot before its spectrum.
setplot previous
let bias_current = i(Vbias_sense)
let bias_diode = v(ibias)
echo "bias $&bias_current $&bias_diode" > noise_bias.txt
.endc
