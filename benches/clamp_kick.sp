llashieldcvc clamp kick at release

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

* PARAMETERS
.param vdd=3.3 vddd=1.2 cx=30p cp1=300p cp2=150p
* The clamp closes late because ngspice falls back on its transient op at some corners (fast among them).
* That start leaves the level taps a few mV off, and they settle through their 20 pF filters for up to 25 us
* (ff_wcs_high), which an earlier step reads as residue.
.param kick=1 close_at=30u hold=1.6u kicked={0.45*vdd + kick}

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Ibias vdd ibias_source 10u
Vbias_sense ibias_source ibias 0
Rbias_source vdd ibias 50meg

* CONTROLS
* Step R in short: reset with the sensor parked, then select it, all at V_H. The clamp then pulls cds_out
* by the parameter kick and opens after the hold time, as in every step. Each control reaches the channel
* through a kit buffer, as from the sequencer.
Vhigh high_source 0 {vddd}
Vlow low_source 0 0
Vrst rst_source 0 pwl(0 {vddd} 1u {vddd} 1.002u 0)
Vpark3 park3_source 0 pwl(0 {vddd} 1.1u {vddd} 1.102u 0)
Vsel3 sel3_source 0 pwl(0 0 1.2u 0 1.202u {vddd})
Vclamp clamp_source 0 pwl(0 0 {close_at} 0 {close_at + 2n} {vddd} {close_at + hold} {vddd} {close_at + hold + 2n} 0)
Rhigh high_source high_in 1k
Rlow low_source low_in 1k
Rrst rst_source rst_in 1k
Rpark3 park3_source park3_in 1k
Rsel3 sel3_source sel3_in 1k
Rclamp clamp_source clamp_in 1k
Xhigh high high_in vddd 0 sg13g2_buf_1
Xlow low low_in vddd 0 sg13g2_buf_1
Xrst rst rst_in vddd 0 sg13g2_buf_1
Xpark3 park3 park3_in vddd 0 sg13g2_buf_1
Xsel3 sel3 sel3_in vddd 0 sg13g2_buf_1
Xclamp clamp clamp_in vddd 0 sg13g2_buf_1

* DUT
* The references stay parked and unselected.
Xdut vdd vddd 0 ibias sen shield cds_out low high rst low low sel3 high high park3 clamp out out sum cvc_channel_open

* KICK
* cds_out is held at V_H plus the kick through 1 kohm until 1 us before the clamp closes, then floats as after
* a step. A source is used in place of .ic, because ngspice drops .ic when it falls back on its transient op.
* Held, cds_out no longer floats in the operating point, which then converges at slow and ss_hot.
Bkick cds_out 0 I = time < {close_at - 1u} ? (V(cds_out) - kicked)*1m : 0

* SENSOR, LEAD AND ADC
Xsensor_pad sen vdd 0 cvc_padload
Xshield_pad shield vdd 0 cvc_padload
Csensor sen 0 {cx}
Ccore_shield sen shield {cp1}
Cshield shield 0 {cp2}
Cadc cds_out 0 2p

* STARTING POINT
.nodeset v(xdut.vl)={0.2*vdd} v(xdut.vh)={0.45*vdd} v(xdut.vcl)={0.45*vdd} v(xdut.vplus)={0.45*vdd}
+ v(shield)={0.45*vdd} v(sen)={0.45*vdd} v(xdut.r1)={0.45*vdd} v(xdut.r2)={0.45*vdd}
+ v(out)={0.45*vdd} v(sum)={0.45*vdd}

* ANALYSIS
* Vbias_sense reads the bias current that the run carries. Before any figure the run is checked just
* before the clamp closes: the bias current within 1 % of 10 uA and the reference diode between 0.65 and
* 0.95 V (0.72 V at ff, 85 C to 0.88 V at ss, -20 C). A run outside either window prints no residue.
.save v(out) v(cds_out) v(xdut.vcl) v(ibias) i(Vbias_sense)
* Rclose and Rhold carry the clamp's times, in microseconds, into the control section.
Rclose close_flag 0 {close_at*1e6}
Rhold hold_flag 0 {hold*1e6}
.tran 2n {close_at + hold + 6u} 0 20n
.control
run
let close_before = @rclose[resistance]*1e-6 - 0.1e-6
let open_at = close_before + 0.1e-6 + @rhold[resistance]*1e-6
let open_before = open_at - 0.1e-6
let end_at = open_at + 5.9e-6
meas tran bias_current find i(Vbias_sense) at=$&close_before
meas tran ibias_v find v(ibias) at=$&close_before
let bias_ua = 1e6*bias_current
print bias_ua ibias_v
let biased = 0
if bias_ua > 9.9
  if bias_ua < 10.1
    if ibias_v > 0.65
      if ibias_v < 0.95
        let biased = 1
      end
    end
  end
end
if biased = 1
  meas tran out_before find v(out) at=$&close_before
  meas tran cds_before find v(cds_out) at=$&close_before
  meas tran cds_after find v(cds_out) at=$&open_before
  meas tran out_release find v(out) at=$&open_at
  meas tran out_final find v(out) at=$&end_at
  let step_v = cds_before - cds_after

  * Leakage drifts the output slowly and linearly, so the residue is taken from the line through the levels
  * before the kick and at the end.
  let drift_line = out_before + (out_final - out_before)*(open_at - close_before)/(end_at - close_before)
  let residue_ratio = abs(out_release - drift_line)/abs(step_v)
  print step_v residue_ratio
end
.endc
.end
