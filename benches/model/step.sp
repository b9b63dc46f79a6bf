* Charge amplifier steps and clamp kick of one input, through the core, with the CDS and ADC load

* TIMING
* Each edge is followed by its sample and then by a long settled read (late), so that the residual at the
* sample is read against the level the loop settles to. The clamp kick follows the last up step.
.param sample_after={slow > 0.5 ? 13.3u : 3.2u} hold={slow > 0.5 ? 6u : 1.6u} late={slow > 0.5 ? 20u : 6u}
.param gap={sample_after + late + 1u} s1=10u s2={s1 + gap} s3={s2 + gap}
.param close={s3 + sample_after + 0.1u} open={close + hold} stop={open + late + 0.2u}

* SUPPLIES
* Supplies and levels ramp from zero, as in the channel bench, so that the operating point is the trivial one
* at zero. An operating point at full supply needed ngspice's transient fallback, which costs about 14 s and
* failed at some points.
Vdd vdd 0 pwl(0 0 1n 0 5u {vdd})
Vddd vddd 0 pwl(0 0 1n 0 5u {vddd})
* Vbias_sense reads the bias current that the operating point carries, for the bias check of cvc.blocks.
Ibias vdd ibias_source 10u
Vbias_sense ibias_source ibias 0
Rbias vdd ibias 50Meg

* LEVELS
* Stiff levels stand in for the buffers here; their own settling has its own bench.
Vlow vl_source 0 pwl(0 0 1n 0 5u {0.2*vdd})
Rlow vl_source vl 50
Vhigh vh_source 0 pwl(0 0 1n 0 5u {0.45*vdd})
Rhigh vh_source vh 50
Vclamp vcl_source 0 pwl(0 0 1n 0 5u {0.45*vdd})
Rclamp vcl_source vcl 50

* CONTROLS
Vexc_l exc_l_source 0 pwl(0 {vddd} {s1} {vddd} {s1 + 2n} 0 {s2 + 0.1u} 0 {s2 + 0.1u + 2n} {vddd} {s3} {vddd} {s3 + 2n} 0)
Vexc_h exc_h_source 0 pwl(0 0 {s1 + 0.1u} 0 {s1 + 0.1u + 2n} {vddd} {s2} {vddd} {s2 + 2n} 0 {s3 + 0.1u} 0 {s3 + 0.1u + 2n} {vddd})
Vcds_clamp clamp_source 0 pwl(0 {vddd} 9.5u {vddd} {9.5u + 2n} 0 {close} 0 {close + 2n} {vddd} {open} {vddd} {open + 2n} 0)
Vrst rst_source 0 pwl(0 {vddd} 8.8u {vddd} {8.8u + 2n} 0)
Vpark3 park3_source 0 pwl(0 {vddd} 8.9u {vddd} {8.9u + 2n} 0)
Vsel3 sel3_source 0 pwl(0 0 9u 0 {9u + 2n} {vddd})
Voff off_source 0 0
Rrst rst_source rst_in 1k
Rpark3 park3_source park3_in 1k
Rsel3 sel3_source sel3_in 1k
Rexc_l exc_l_source exc_l_in 1k
Rexc_h exc_h_source exc_h_in 1k
Rcds_clamp clamp_source clamp_in 1k
Roff off_source off_in 1k
Xexc_l exc_l exc_l_in vddd 0 sg13g2_buf_1
Xexc_h exc_h exc_h_in vddd 0 sg13g2_buf_1
Xcds_clamp clamp clamp_in vddd 0 sg13g2_buf_1
Xrst rst rst_in vddd 0 sg13g2_buf_1
Xpark3 park3 park3_in vddd 0 sg13g2_buf_1
Xsel3 sel3 sel3_in vddd 0 sg13g2_buf_1
Xoff off off_in vddd 0 sg13g2_buf_1

* DUT
* Step R in short: rst and the park hold the start, then the sensor input is selected for the rest of the
* run, as in every period. The references stay parked on the shield.
Xbias ibias vbn vbp vcn vcp vbuf vdd 0 cvc_bias
Xgates vdrv por ready vddd vdd 0 cvc_gatesupply
Xplus_l vl vplus exc_l vdd vddd 0 vdrv por ready cvc_switch_s
Xplus_h vh vplus exc_h vdd vddd 0 vdrv por ready cvc_switch_s
Xshield_l vl shield exc_l vdd vddd 0 vdrv por ready cvc_switch_l
Xshield_h vh shield exc_h vdd vddd 0 vdrv por ready cvc_switch_l
Xpark3_switch sen shield park3 vdd vddd 0 vdrv por ready cvc_switch_s
Xcore vplus sum out out shield shield sen rst off off sel3 vbn vbp vcn vcp vdrv por ready vdd vddd 0 cvc_core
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
Xcds out cds_out vcl clamp vdd vddd 0 vdrv por ready cvc_cds
Cadc cds_out 0 2p

* RAMP HOLDS
* While the power-on clear holds every switch open, the sensor node and V+ float, and during the ramp they
* went past the rails and stopped the run in the sensor pad's diodes. Until 8.5 us, before rst opens, these
* hold them to the shield and to V_L through 1 kohm; after it they carry no current.
Bhold_sensor sen shield I = time < 8.5u ? (V(sen) - V(shield))*1m : 0
Bhold_plus vplus vl I = time < 8.5u ? (V(vplus) - V(vl))*1m : 0

* SENSOR, LEAD AND SHIELD LOAD
* The shield carries C_p2 and about 35 pF of parked references.
Xsensor_pad sen vdd 0 cvc_padload
Csignal sen 0 {csignal}
Ccore_shield sen shield {cp1}
Cshield shield 0 {cp2 + 35p}
Xshield_pad shield vdd 0 cvc_padload

* ANALYSIS
.options klu
.save v(out) v(cds_out) v(vplus) v(shield) v(sum) v(vdd) v(ibias) i(Vbias_sense)
.tran 5n {stop} 0 100n
.control
run
let cf = @c.xcf1.c1[capacitance] + @c.xcf2.c1[capacitance] + @c.xcf3.c1[capacitance] + @c.xcf4.c1[capacitance] + @c.xcf5.c1[capacitance] + @c.xcf6.c1[capacitance] + @c.xcf7.c1[capacitance] + @c.xcf8.c1[capacitance] + @c.xcf9.c1[capacitance] + @c.xcf10.c1[capacitance] + @c.xcf11.c1[capacitance] + @c.xcf12.c1[capacitance] + @c.xcf13.c1[capacitance] + @c.xcf14.c1[capacitance] + @c.xcf15.c1[capacitance] + @c.xcf16.c1[capacitance] + @c.xcf17.c1[capacitance] + @c.xcf18.c1[capacitance] + @c.xcf19.c1[capacitance] + @c.xcf20.c1[capacitance]
echo "cf = $&cf" > step_values.txt
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata step.txt v(out) v(cds_out) v(vplus) v(shield) v(sum) v(vdd) v(ibias) i(Vbias_sense)
.endc
