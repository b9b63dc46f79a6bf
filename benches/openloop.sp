Open-loop gain and common-mode offset shift of cvc_opamp, reached through cvc_core
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/cvc_opamp.spice
.include ../spice/cvc_bias.spice
.include ../spice/cvc_switch_l.spice
.include ../spice/cvc_switch_s.spice
.include ../spice/cvc_gatesupply.spice
.include ../spice/cvc_core.spice
.param vdd=3.3 vddd=1.2 vo=1.35

* SUPPLIES
Vdd vdd 0 {vdd}
Vamp vdd vdd_amp 0
Vddd vddd 0 {vddd}

* BIAS CURRENT
* Vbias_sense reads the bias current that the operating point actually carries.
Ibias vdd ibias_source 10u
Vbias_sense ibias_source ibias 0
Rbias vdd ibias 50Meg
Cbias vdd ibias 3p

* DUT
* The op-amp is reached through the core, with rst and the three transfer switches held open. Both ends of
* every switch sit on inm, so that a latch that settles closed during the operating point search cannot
* break the servo loop, while their junctions still load the summing node as in the channel.
Xbias ibias vbn vbp vcn vcp vbuf vdd 0 cvc_bias
Xgates vdrv por ready vddd vdd 0 cvc_gatesupply
Xcore inp inm out inm inm inm inm open open open open vbn vbp vcn vcp vdrv por ready vdd_amp vddd 0 cvc_core
Ropen_source 0 open_in 1k
Xopen open open_in vddd 0 sg13g2_buf_1

* INPUTS
* The common mode steps from V_L to V_H as level goes from 0 to 1.
Vlevel level 0 1
Bcm cm 0 V={vdd}*(0.2+0.25*v(level))
Vdiff cm inp_drive dc 0 ac 1
Rinp inp_drive inp 1k

* OUTPUT SERVO
* The integrator holds out at vo and crosses over below 0.1 mHz, so the loop is open from 10 mHz up.
* It adds 1/1000 of its state to inm, so servo reads the offset times 1000. Rservo limits
* the DC loop gain, so that the operating point converges, and leaves out within 0.2 mV of vo.
Vref ref 0 {vo}
Gservo 0 servo out ref 1e-4
Cservo servo 0 1000
Rservo servo 0 1e7
.nodeset v(out)={vo} v(servo)=0
Einm inm_drive cm servo 0 1e-3
Rinm inm_drive inm 100

* LOAD
XCF inm out cap_cmim w=182.6u l=182.6u
XCCDS out cds cap_cmim w=73u l=73u
Cadc cds 0 2p
Vclamp clamp 0 {0.45*vdd}
Rbleed cds clamp 1G

* ANALYSIS
* ngspice falls back on a transient operating point when Newton fails, without saying so in the results, so
* the first point is checked before any figure: the bias current within 1 % of 10 uA and the reference diode
* between 0.65 and 0.95 V (0.72 V at ff, 85 C to 0.88 V at ss, -20 C).
.control
save v(out) v(inp) v(inm) v(servo) i(Vamp) v(ibias) i(Vbias_sense)
op
let idd_ua = i(Vamp)*1e6
let bias_ua = 1e6*i(Vbias_sense)
let ibias_v = v(ibias)
echo "idd_ua = $&idd_ua"
echo "bias_ua = $&bias_ua"
echo "ibias_v = $&ibias_v"
set servo_high = "$&v(servo)"
if bias_ua > 9.9
  if bias_ua < 10.1
    if ibias_v > 0.65
      if ibias_v < 0.95
        set biased
      end
    end
  end
end

if $?biased
  alter Vlevel dc = 0
  op
  let dvos_uv = ($servo_high - v(servo))*1e3
  echo "dvos_uv = $&dvos_uv"

  * Gain is out over the differential input, taken at 10 mHz at V_L and at V_H, and the lower one
  * is printed. GBW is the gain-frequency product at 100 kHz.
  ac dec 20 0.01 1e9
  let gain = db(v(out)/(v(inp)-v(inm)))
  let gain_dc = gain[0]
  set gain_low = "$&gain_dc"
  alter Vlevel dc = 1
  ac dec 20 0.01 1e9
  let gain = db(v(out)/(v(inp)-v(inm)))
  meas ac gain_100k find gain at=100k
  let gbw_mhz = 0.1*10^(gain_100k/20)
  echo "gbw_mhz = $&gbw_mhz"
  let gain_high = gain[0]
  let gain_db = (gain_high + $gain_low - abs(gain_high - $gain_low))/2
  echo "gain_db = $&gain_db"
end
.endc
.end
