Level buffer loop gain, broken between out and fb

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.include sg13g2_stdcell.spice
.include ../spice/cvc_levelbuf.spice
.include ../spice/cvc_switch_l.spice
.include ../spice/cvc_switch_s.spice
.include ../spice/cvc_gatesupply.spice
.include ../spice/cvc_refs.spice
.include ../spice/cvc_padload.spice

.param vdd=3.3 vddd=1.2 level=0.45 cload=450p

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* BIAS
* 5 uA into a copy of the bias bank's reference diode.
* Vbias_sense reads the bias current that the operating point actually carries.
Ibias vdd bias_source 5u
Vbias_sense bias_source vbuf 0
XMB vbuf vbuf 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LEVEL TAP
* The divider and filter cap of cvc_levelgen, tap 4 for V_L and tap 9 for V_H.
.param units={floor(20*level + 0.5)}
XR1 tap1 0 0 rppd w=1u l=63u
XR2 tap2 tap1 0 rppd w=1u l=63u
XR3 tap3 tap2 0 rppd w=1u l=63u
XR4 tap4 tap3 0 rppd w=1u l=63u
XR5 tap5 tap4 0 rppd w=1u l=63u
XR6 tap6 tap5 0 rppd w=1u l=63u
XR7 tap7 tap6 0 rppd w=1u l=63u
XR8 tap8 tap7 0 rppd w=1u l=63u
XR9 tap9 tap8 0 rppd w=1u l=63u
XR10 tap10 tap9 0 rppd w=1u l=63u
XR11 tap11 tap10 0 rppd w=1u l=63u
XR12 tap12 tap11 0 rppd w=1u l=63u
XR13 tap13 tap12 0 rppd w=1u l=63u
XR14 tap14 tap13 0 rppd w=1u l=63u
XR15 tap15 tap14 0 rppd w=1u l=63u
XR16 tap16 tap15 0 rppd w=1u l=63u
XR17 tap17 tap16 0 rppd w=1u l=63u
XR18 tap18 tap17 0 rppd w=1u l=63u
XR19 tap19 tap18 0 rppd w=1u l=63u
XR20 vdd tap19 0 rppd w=1u l=63u
.if (units == 4)
Vtap in tap4 0
.else
Vtap in tap9 0
.endif
XCF in 0 cap_cmim w=115.5u l=115.5u

* DUT
XDUT in fb out vbuf vdd 0 cvc_levelbuf

* LOOP PROBE
* Series voltage in the first run, current into out in the second (Tian).
Vprobe out fb dc 0 ac 1
Iprobe 0 out dc 0 ac 0

* CASCODE BIAS
Xgates vdrv por ready vddd vdd 0 cvc_gatesupply

* SHIELD SWITCH
Renable vddd enable_in 1k
Xdriver enable enable_in vddd 0 sg13g2_buf_1
Xswitch out shield enable vdd vddd 0 vdrv por ready cvc_switch_l

* OTHER LEVEL
* The second shield switch is open, and only its junctions load the bus.
Vother other_level 0 {(level < 0.3 ? 0.45 : 0.2)*vdd}
Rhold_enable 0 hold_in 1k
Xhold_driver hold hold_in vddd 0 sg13g2_buf_1
Xhold other_level shield hold vdd vddd 0 vdrv por ready cvc_switch_l

* LEAD
.if (cload > 0)
Cload shield 0 {cload}
.endif

* SHIELD PIN AND BUS
Xshield_pad shield vdd 0 cvc_padload
XCW1 shield 0 cparasitic c=670f ; bus wiring and sensor-sleeve plates, estimated

* PARKED REFERENCES
Xrefs r1 r2 0 cvc_refs
Xpad1 r1 vdd 0 cvc_padload
Xpad2 r2 vdd 0 cvc_padload
Rpark_enable vddd park_in 1k
Xpark1_driver park1 park_in vddd 0 sg13g2_buf_1
Xpark2_driver park2 park_in vddd 0 sg13g2_buf_1
Xpark1 r1 shield park1 vdd vddd 0 vdrv por ready cvc_switch_s
Xpark2 r2 shield park2 vdd vddd 0 vdrv por ready cvc_switch_s

* ANALYSIS
.save v(out) v(fb) i(Vprobe) v(vbuf) i(Vbias_sense)
* Every AC analysis keeps its operating point as a plot of its own, for the bias check.
.options keepopinfo
.control

* OPERATING POINT
* Newton and the stepping methods fail on the switch latches, whose cascode midpoints are held only by
* leakage, so the point comes from a 100 us transient from zero. Its steps stay at 10 ns, because longer ones
* fail at the first time point.
optran 0 0 0 10n 100u 0

* After such a point ngspice keeps each ESD diode's last transient conductance (its capacitance over the time
* step) as its small-signal conductance, which added up to 1.2 deg at 1.5 nF. The junction capacitance is
* zeroed for that reason, and the 40 fF a pad that it leaves out moves pm_deg by less than 0.03 deg.
altermod diodevdd_mod cj0=0
altermod diodevss_mod cj0=0

* LOOP GAIN
* The operating point that the first AC analysis keeps (keepopinfo) is checked before any figure: the bias
* current within 1 % of 5 uA and the reference diode between 0.80 and 1.05 V (0.85 V at ff, 85 C to 0.99 V
* at ss, -20 C). A point outside either window prints no margin.
ac dec 40 100 1g
set ac_plot = $curplot
let voltage_ratio = -v(out)/v(fb)
setplot previous
set op_plot = $curplot
setplot const
let bias_ua = 1e6*{$op_plot}.vbias_sense#branch
let vbuf_v = {$op_plot}.vbuf
print bias_ua vbuf_v
let biased = 0
if bias_ua > 4.95
  if bias_ua < 5.05
    if vbuf_v > 0.8
      if vbuf_v < 1.05
        let biased = 1
      end
    end
  end
end

if biased = 1
  alter Vprobe acmag = 0
  alter Iprobe acmag = 1
  ac dec 40 100 1g
  let current_ratio = (1 - i(Vprobe))/i(Vprobe)
  let loop = ({$ac_plot}.voltage_ratio*current_ratio - 1)/({$ac_plot}.voltage_ratio + current_ratio + 2)

  * UNITY CROSSING
  * Found by interpolation on the vectors, so that no stale measure can feed pm_deg.
  let magnitude = mag(loop)
  let phase = 180/pi*cph(loop)
  let f = real(frequency)
  let count = length(magnitude)
  let k = 1
  let found = 0
  while k < count
    if found = 0
      if magnitude[k] < 1
        if magnitude[k-1] >= 1
          let r = ln(magnitude[k-1])/(ln(magnitude[k-1]) - ln(magnitude[k]))
          let ugf = exp(ln(f[k-1]) + r*(ln(f[k]) - ln(f[k-1])))
          let crossing_phase = phase[k-1] + r*(phase[k] - phase[k-1])
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  if found = 1
    let pm_deg = 180 + crossing_phase
    let ugf_khz = ugf/1e3
    print pm_deg ugf_khz
  end
end
.endc
.end
