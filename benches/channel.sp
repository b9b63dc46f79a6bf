llashieldcvc channel with its sequencer

* MODELS FOR RUNS BY HAND
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.include sg13g2_stdcell.spice

* BLOCKS
.include ../spice/cvc_opamp.spice
.include ../spice/cvc_bias.spice
.include ../spice/cvc_levelbuf.spice
.include ../spice/cvc_levelgen.spice
.include ../spice/cvc_switch_l.spice
.include ../spice/cvc_switch_s.spice
.include ../spice/cvc_gatesupply.spice
.include ../spice/cvc_refs.spice
.include ../spice/cvc_padload.spice
.include ../spice/cvc_cds.spice
.include ../spice/cvc_core.spice
.include ../spice/cvc_channel_open.spice
.include ../spice/cvc_channel.spice

* PARAMETERS
.param vdd=3.3 vddd=1.2 cx=10p cp1=300p cp2=150p slow=0 lead=0 sen_extra=0 stress=0 core_drawn=1 tmax=10n
.param step_time={slow > 0.5 ? 20u : 5u}
.param vdd_start={max(-lead, 0)}
.param vddd_start={max(lead, 0)}
.param release={abs(lead) + 10u}
.param stop_time={release + 0.4u + 37*step_time}

* SUPPLIES
* Both ramp from zero; lead is how far VDD runs ahead of VDDD (negative: VDDD first).
Vvdd vdd_source 0 pwl(0 0 {vdd_start + 1n} 0 {vdd_start + 5u} {vdd})
Rvdd vdd_source vdd 1
Vvddd vddd_source 0 pwl(0 0 {vddd_start + 1n} 0 {vddd_start + 5u} {vddd})
Rvddd vddd_source vddd 1

* BIAS CURRENT
* The host's 10 uA source, with its own output resistance and pin capacitance. Vbias_sense reads the current
* that the run carries, for the bias check of cvc.channel_post.
Ibias vdd ibias_source 10u
Vbias_sense ibias_source ibias 0
Rbias_source vdd ibias 50meg
Cbias_pin ibias 0 2p

* CLOCK, RESET AND MODE
* The clock reaches only the co-simulated sequencer, which acts on its rising edges. It is a sine, which has
* no corners, and Vtick puts a time point 10 ps after each rising crossing, so every rising edge reaches the
* sequencer on time. A pulse cost about 35 time points a clock, because ngspice cuts its step to a tenth at
* every corner. The step limit (tmax) leaves time points in every half period. rst_n and slow carry 5 fF.
Vclk clk_source 0 sin({0.5*vddd} {0.5*vddd} 10meg 0 0 0.036)
Rclk clk_source clk 50
Vtick tick 0 pwl(0 0 100n 0) r=0
Rtick tick 0 1meg
Vrst_n rst_n_source 0 pwl(0 0 {release} 0 {release + 2n} {vddd})
Rrst_n rst_n_source rst_n 1k
Crst_n rst_n 0 5f
Vslow slow_source 0 {slow * vddd}
Rslow slow_source slow_pin 1k
Cslow slow_pin 0 5f

* SEQUENCER
Ato_logic [slow_pin rst_n clk] [slow_d rst_n_d clk_d] to_logic
.model to_logic adc_bridge in_low={0.5 * vddd} in_high={0.5 * vddd} rise_delay=10p fall_delay=10p
Asequencer [slow_d rst_n_d clk_d] [phase1_d phase0_d sample_d clamp_d park3_d park2_d park1_d sel3_d sel2_d sel1_d rst_d exc_h_d exc_l_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cvc_sequencer.vvp"] delay=100p
Ato_analog [phase1_d phase0_d sample_d clamp_d park3_d park2_d park1_d sel3_d sel2_d sel1_d rst_d exc_h_d exc_l_d] [phase1 phase0 sample clamp_logic park3_logic park2_logic park1_logic sel3_logic sel2_logic sel1_logic rst_logic exc_h_logic exc_l_logic] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=0.5n t_fall=0.5n

* LOGIC OUTPUT CELLS
Xexc_l_out exc_l exc_l_logic vddd 0 sg13g2_buf_1
Xexc_h_out exc_h exc_h_logic vddd 0 sg13g2_buf_1
Xrst_out rst rst_logic vddd 0 sg13g2_buf_1
Xsel1_out sel1 sel1_logic vddd 0 sg13g2_buf_1
Xsel2_out sel2 sel2_logic vddd 0 sg13g2_buf_1
Xsel3_out sel3 sel3_logic vddd 0 sg13g2_buf_1
Xpark1_out park1 park1_logic vddd 0 sg13g2_buf_1
Xpark2_out park2 park2_logic vddd 0 sg13g2_buf_1
Xpark3_out park3 park3_logic vddd 0 sg13g2_buf_1
Xclamp_out clamp clamp_logic vddd 0 sg13g2_buf_1

* SENSOR AND LEAD
* The sensor pin has the same pad and ESD load that the channel puts on each reference, and the shield pin
* has its own pad. sen_extra is capacitance to ground on the sensor route outside the shield's sleeve.
Xsensor_pad sen vdd 0 cvc_padload
Xshield_pad shield vdd 0 cvc_padload
Csensor sen 0 {cx}
Ccore_shield sen shield {cp1}
Cshield shield 0 {cp2}
.if (sen_extra > 0)
Csen_extra sen 0 {sen_extra}
.endif

* ADC INPUT
Cadc cds_out 0 2p

* DUT
Xdut vdd vddd 0 ibias sen shield cds_out exc_l exc_h rst sel1 sel2 sel3 park1 park2 park3 clamp cvc_channel

* GATE STRESS RECORD
* With stress=1 every node is saved and written out with the flattened device list, for cvc.stress. Rstress
* carries the flag into the control section, which cannot read a parameter.
.if (stress > 0.5)
.save all
.endif
Rstress stress_flag 0 {1 + stress}

* ANALYSIS
* The sign-off runs the core from its extraction, where the nets inside its switches are named xrst_ngate,
* xsel1_pgate and so on; core_drawn = 0 reads the schematic's names (xrst.ngate) instead. Rcore carries the
* choice into the control section.
.save v(cds_out) v(sample) v(phase0) v(phase1) v(xdut.out) v(xdut.xopen.vcl) v(clamp) vvdd#branch v(vdd)
.save v(ibias) i(Vbias_sense)
.save v(xdut.sum) v(xdut.xopen.r1) v(xdut.xopen.r2) v(sen) v(shield) v(xdut.xopen.vl) v(xdut.xopen.vh) v(xdut.xopen.vplus)
.save v(xdut.xopen.xpark1.ngate) v(xdut.xopen.xpark1.pgate) v(xdut.xopen.xpark2.ngate) v(xdut.xopen.xpark2.pgate) v(xdut.xopen.xpark3.ngate) v(xdut.xopen.xpark3.pgate) v(xdut.xopen.xplus_h.ngate) v(xdut.xopen.xplus_h.pgate) v(xdut.xopen.xplus_l.ngate) v(xdut.xopen.xplus_l.pgate) v(xdut.xopen.xshield_h.ngate) v(xdut.xopen.xshield_h.pgate) v(xdut.xopen.xshield_l.ngate) v(xdut.xopen.xshield_l.pgate)
.if (core_drawn > 0.5)
.save v(xdut.xopen.xcore.xrst_ngate) v(xdut.xopen.xcore.xrst_pgate) v(xdut.xopen.xcore.xsel1_ngate) v(xdut.xopen.xcore.xsel1_pgate) v(xdut.xopen.xcore.xsel2_ngate) v(xdut.xopen.xcore.xsel2_pgate) v(xdut.xopen.xcore.xsel3_ngate) v(xdut.xopen.xcore.xsel3_pgate)
.else
.save v(xdut.xopen.xcore.xrst.ngate) v(xdut.xopen.xcore.xrst.pgate) v(xdut.xopen.xcore.xsel1.ngate) v(xdut.xopen.xcore.xsel1.pgate) v(xdut.xopen.xcore.xsel2.ngate) v(xdut.xopen.xcore.xsel2.pgate) v(xdut.xopen.xcore.xsel3.ngate) v(xdut.xopen.xcore.xsel3.pgate)
.endif
Rcore core_flag 0 {1 + core_drawn}
* KLU factors the matrix in about half the time of the default solver here. This deck runs no .noise.
* The step is held to tmax. With 40 ns the step doubled along the op-amp's straight slew ramp after a + edge of the
* sensor period (C_p1 150 pF, C_p2 300 pF, C_x 17.5 pF) and the next step, 22 ns, crossed the end of the ramp:
* Newton diverged, PSP103 took the log of a negative number at a bulk node of the diverged solution, and since
* ngspice starts each retry from its last iterate, every retry failed with NaN down to the minimum step
* (doc/failures.rst). 20 ns stopped the same way at 17.4 pF.
.options klu
.tran 5n {stop_time} 0 {tmax}
.control
run
let r1u1 = @c.xdut.xopen.xrefs.xc1.c1[capacitance]
let r1u2 = @c.xdut.xopen.xrefs.xc2.c1[capacitance]
let r2u1 = @c.xdut.xopen.xrefs.xc3.c1[capacitance]
let r2u2 = @c.xdut.xopen.xrefs.xc4.c1[capacitance]
let r2u3 = @c.xdut.xopen.xrefs.xc5.c1[capacitance]
let r2u4 = @c.xdut.xopen.xrefs.xc6.c1[capacitance]
let r2u5 = @c.xdut.xopen.xrefs.xc7.c1[capacitance]
let r2u6 = @c.xdut.xopen.xrefs.xc8.c1[capacitance]
let r2u7 = @c.xdut.xopen.xrefs.xc9.c1[capacitance]
let r2u8 = @c.xdut.xopen.xrefs.xc10.c1[capacitance]
let r2u9 = @c.xdut.xopen.xrefs.xc11.c1[capacitance]
let r2u10 = @c.xdut.xopen.xrefs.xc12.c1[capacitance]
let r2u11 = @c.xdut.xopen.xrefs.xc13.c1[capacitance]
let r2u12 = @c.xdut.xopen.xrefs.xc14.c1[capacitance]
if @rcore[resistance] > 1.5
  let ngate_rst = v(xdut.xopen.xcore.xrst_ngate)
  let pgate_rst = v(xdut.xopen.xcore.xrst_pgate)
  let ngate_sel1 = v(xdut.xopen.xcore.xsel1_ngate)
  let pgate_sel1 = v(xdut.xopen.xcore.xsel1_pgate)
  let ngate_sel2 = v(xdut.xopen.xcore.xsel2_ngate)
  let pgate_sel2 = v(xdut.xopen.xcore.xsel2_pgate)
  let ngate_sel3 = v(xdut.xopen.xcore.xsel3_ngate)
  let pgate_sel3 = v(xdut.xopen.xcore.xsel3_pgate)
else
  let ngate_rst = v(xdut.xopen.xcore.xrst.ngate)
  let pgate_rst = v(xdut.xopen.xcore.xrst.pgate)
  let ngate_sel1 = v(xdut.xopen.xcore.xsel1.ngate)
  let pgate_sel1 = v(xdut.xopen.xcore.xsel1.pgate)
  let ngate_sel2 = v(xdut.xopen.xcore.xsel2.ngate)
  let pgate_sel2 = v(xdut.xopen.xcore.xsel2.pgate)
  let ngate_sel3 = v(xdut.xopen.xcore.xsel3.ngate)
  let pgate_sel3 = v(xdut.xopen.xcore.xsel3.pgate)
end
* A switch counts as conducting once the gate-source voltage of either device passes 0.5 V, measured from
* the switch's own terminals: the NMOS gate against the lower one, the PMOS gate against the higher one.
let low_rst = (v(xdut.sum) lt v(xdut.out))*v(xdut.sum) + (v(xdut.sum) ge v(xdut.out))*v(xdut.out)
let high_rst = (v(xdut.sum) lt v(xdut.out))*v(xdut.out) + (v(xdut.sum) ge v(xdut.out))*v(xdut.sum)
let on_rst = (ngate_rst - low_rst gt 0.5) or (high_rst - pgate_rst gt 0.5)
let low_sel1 = (v(xdut.xopen.r1) lt v(xdut.sum))*v(xdut.xopen.r1) + (v(xdut.xopen.r1) ge v(xdut.sum))*v(xdut.sum)
let high_sel1 = (v(xdut.xopen.r1) lt v(xdut.sum))*v(xdut.sum) + (v(xdut.xopen.r1) ge v(xdut.sum))*v(xdut.xopen.r1)
let on_sel1 = (ngate_sel1 - low_sel1 gt 0.5) or (high_sel1 - pgate_sel1 gt 0.5)
let low_sel2 = (v(xdut.xopen.r2) lt v(xdut.sum))*v(xdut.xopen.r2) + (v(xdut.xopen.r2) ge v(xdut.sum))*v(xdut.sum)
let high_sel2 = (v(xdut.xopen.r2) lt v(xdut.sum))*v(xdut.sum) + (v(xdut.xopen.r2) ge v(xdut.sum))*v(xdut.xopen.r2)
let on_sel2 = (ngate_sel2 - low_sel2 gt 0.5) or (high_sel2 - pgate_sel2 gt 0.5)
let low_sel3 = (v(sen) lt v(xdut.sum))*v(sen) + (v(sen) ge v(xdut.sum))*v(xdut.sum)
let high_sel3 = (v(sen) lt v(xdut.sum))*v(xdut.sum) + (v(sen) ge v(xdut.sum))*v(sen)
let on_sel3 = (ngate_sel3 - low_sel3 gt 0.5) or (high_sel3 - pgate_sel3 gt 0.5)
let low_park1 = (v(xdut.xopen.r1) lt v(shield))*v(xdut.xopen.r1) + (v(xdut.xopen.r1) ge v(shield))*v(shield)
let high_park1 = (v(xdut.xopen.r1) lt v(shield))*v(shield) + (v(xdut.xopen.r1) ge v(shield))*v(xdut.xopen.r1)
let on_park1 = (v(xdut.xopen.xpark1.ngate) - low_park1 gt 0.5) or (high_park1 - v(xdut.xopen.xpark1.pgate) gt 0.5)
let low_park2 = (v(xdut.xopen.r2) lt v(shield))*v(xdut.xopen.r2) + (v(xdut.xopen.r2) ge v(shield))*v(shield)
let high_park2 = (v(xdut.xopen.r2) lt v(shield))*v(shield) + (v(xdut.xopen.r2) ge v(shield))*v(xdut.xopen.r2)
let on_park2 = (v(xdut.xopen.xpark2.ngate) - low_park2 gt 0.5) or (high_park2 - v(xdut.xopen.xpark2.pgate) gt 0.5)
let low_park3 = (v(sen) lt v(shield))*v(sen) + (v(sen) ge v(shield))*v(shield)
let high_park3 = (v(sen) lt v(shield))*v(shield) + (v(sen) ge v(shield))*v(sen)
let on_park3 = (v(xdut.xopen.xpark3.ngate) - low_park3 gt 0.5) or (high_park3 - v(xdut.xopen.xpark3.pgate) gt 0.5)
let low_plus_h = (v(xdut.xopen.vh) lt v(xdut.xopen.vplus))*v(xdut.xopen.vh) + (v(xdut.xopen.vh) ge v(xdut.xopen.vplus))*v(xdut.xopen.vplus)
let high_plus_h = (v(xdut.xopen.vh) lt v(xdut.xopen.vplus))*v(xdut.xopen.vplus) + (v(xdut.xopen.vh) ge v(xdut.xopen.vplus))*v(xdut.xopen.vh)
let on_plus_h = (v(xdut.xopen.xplus_h.ngate) - low_plus_h gt 0.5) or (high_plus_h - v(xdut.xopen.xplus_h.pgate) gt 0.5)
let low_plus_l = (v(xdut.xopen.vl) lt v(xdut.xopen.vplus))*v(xdut.xopen.vl) + (v(xdut.xopen.vl) ge v(xdut.xopen.vplus))*v(xdut.xopen.vplus)
let high_plus_l = (v(xdut.xopen.vl) lt v(xdut.xopen.vplus))*v(xdut.xopen.vplus) + (v(xdut.xopen.vl) ge v(xdut.xopen.vplus))*v(xdut.xopen.vl)
let on_plus_l = (v(xdut.xopen.xplus_l.ngate) - low_plus_l gt 0.5) or (high_plus_l - v(xdut.xopen.xplus_l.pgate) gt 0.5)
let low_shield_h = (v(xdut.xopen.vh) lt v(shield))*v(xdut.xopen.vh) + (v(xdut.xopen.vh) ge v(shield))*v(shield)
let high_shield_h = (v(xdut.xopen.vh) lt v(shield))*v(shield) + (v(xdut.xopen.vh) ge v(shield))*v(xdut.xopen.vh)
let on_shield_h = (v(xdut.xopen.xshield_h.ngate) - low_shield_h gt 0.5) or (high_shield_h - v(xdut.xopen.xshield_h.pgate) gt 0.5)
let low_shield_l = (v(xdut.xopen.vl) lt v(shield))*v(xdut.xopen.vl) + (v(xdut.xopen.vl) ge v(shield))*v(shield)
let high_shield_l = (v(xdut.xopen.vl) lt v(shield))*v(shield) + (v(xdut.xopen.vl) ge v(shield))*v(xdut.xopen.vl)
let on_shield_l = (v(xdut.xopen.xshield_l.ngate) - low_shield_l gt 0.5) or (high_shield_l - v(xdut.xopen.xshield_l.pgate) gt 0.5)
let overlap = (on_plus_l and on_plus_h) or (on_shield_l and on_shield_h) or (on_park1 and on_sel1) or (on_park2 and on_sel2) or (on_park3 and on_sel3) or (on_rst and (on_sel1 or on_sel2 or on_sel3))
meas tran overlap_time integ overlap
let overlap_ns = overlap_time*1e9
print overlap_ns
let sensor = @csensor[capacitance]
print sensor r1u1 r1u2 r2u1 r2u2 r2u3 r2u4 r2u5 r2u6 r2u7 r2u8 r2u9 r2u10 r2u11 r2u12 > units.txt
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata channel.txt v(cds_out) v(sample) v(phase0) v(phase1) v(xdut.out) v(xdut.xopen.vcl) v(clamp) i(Vvdd) v(vdd) v(ibias) i(Vbias_sense)
if @rstress[resistance] > 1.5
  listing expand > devices.txt
  write stress.raw all
end
.endc
.end
