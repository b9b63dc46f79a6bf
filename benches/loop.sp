llashieldcvc charge amplifier loop gain, broken between the core's out and fb

* MODELS FOR RUNS BY HAND
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.include sg13g2_stdcell.spice

* BLOCKS
* The channel's own cells and wiring: the loop is broken only at the core's out and fb pins, which
* cvc_channel_open brings out and cvc_channel joins.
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
* follower = 0 measures the charge amplifier with the sensor selected, follower = 1 the reset follower
* (rst closed, no input selected, every input parked). The control section runs both.
.param vdd=3.3 vddd=1.2 cx=30p cp1=300p cp2=150p follower=0 check=0 step_mv=1

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}

* CONTROLS
* Each control through a kit buffer as the sequencer drives it. Step 1 of a period: V+ and the shield at
* V_H, the CDS clamp closed.
Vexc_l exc_l_logic 0 0
Vexc_h exc_h_logic 0 {vddd}
Vrst rst_logic 0 {vddd*follower}
Vsel1 sel1_logic 0 0
Vsel2 sel2_logic 0 0
Vsel3 sel3_logic 0 {vddd*(1 - follower)}
Vpark1 park1_logic 0 {vddd}
Vpark2 park2_logic 0 {vddd}
Vpark3 park3_logic 0 {vddd*follower}
Vclamp clamp_logic 0 {vddd}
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

* CHANNEL
* Vbias_sense reads the bias current that the operating point actually carries.
Ibias vdd ibias_source 10u
Vbias_sense ibias_source ibias 0
Rbias vdd ibias 50meg
Xdut vdd vddd 0 ibias sen shield cds exc_l exc_h rst sel1 sel2 sel3 park1 park2 park3 clamp out fb sum cvc_channel_open
* With the sensor selected and rst open, 1 Gohm from fb to the summing node sets the operating point; it is
* open at every frequency measured.
Rbias_point fb sum 1g

* OUTSIDE THE CHIP
Xsensor_pad sen vdd 0 cvc_padload
Xshield_pad shield vdd 0 cvc_padload
Csensor sen 0 {cx}
Ccore_shield sen shield {cp1}
Cshield shield 0 {cp2}
Cadc cds 0 2p

* LOOP PROBES
Vprobe fb probe_step dc 0 ac 1
Iprobe 0 out dc 0 ac 0

* STEP CHECK
* With check = 1 the selected loop, closed, also takes a 1 mV step in series at the break, and out answers
* with the step response of T/(1 + T). Its overshoot is an independent check of the probe. Rcheck carries the
* flag into the control section, which cannot read a parameter.
Vstep probe_step out dc 0 pwl(0 0 0.5u 0 0.501u {step_mv*1m})
Rcheck check_flag 0 {1 + check}

* ANALYSIS
.save v(out) v(fb) i(Vprobe) v(ibias) i(Vbias_sense)
* Every AC analysis keeps its operating point as a plot of its own, for the bias check.
.options keepopinfo
.control
foreach mode 0 1
  alterparam follower = $mode
  reset
  unset plot_v
  unset plot_i

  * After a transient operating point ngspice keeps each ESD diode's last transient conductance (its
  * capacitance over the time step) as its small-signal conductance, so the pads' junction capacitance is
  * zeroed, as in the level buffer's loop bench.
  altermod diodevdd_mod cj0=0
  altermod diodevss_mod cj0=0

  * OPERATING POINT AND INJECTIONS
  * Newton, gmin and source stepping all fail on the switch latches, so each point comes from a 10 us
  * transient from zero. Its ramp must stay at 0: optran's ramp scales only the current sources, and nothing
  * holds the factor at 1 afterwards, so a 5 us ramp left ibias at zero for the AC analysis. At some points the
  * first step of 20 ns ends in NaN, so the step is halved and the point retried.
  * The operating point that each AC analysis keeps (keepopinfo) is checked before any figure: the bias
  * current within 1 % of 10 uA and the reference diode between 0.65 and 0.95 V (0.72 V at ff, 85 C to
  * 0.88 V at ss, -20 C). A point outside either window prints no margin. The constant frequency of length 1
  * tells a failed analysis from a real one.
  setplot const
  let frequency = 0
  let biased = 0
  set bias_step = none
  foreach step 20n 10n 5n
    if biased = 0
      alter Vprobe acmag = 1
      alter Iprobe acmag = 0
      optran 0 0 0 $step 10u 0
      ac dec 20 100 100meg
      if length(frequency) > 1
        set plot_v = $curplot
        let voltage_ratio = -v(out)/v(fb)
        setplot previous
        set op_plot = $curplot
        setplot const
        let bias_ua = 1e6*{$op_plot}.vbias_sense#branch
        let ibias_v = {$op_plot}.ibias
        if bias_ua > 9.9
          if bias_ua < 10.1
            if ibias_v > 0.65
              if ibias_v < 0.95
                let biased = 1
                set bias_step = $step
              end
            end
          end
        end
      end
    end
  end
  setplot const
  if $mode = 0
    let bias_selected_ua = bias_ua
    let ibias_selected_v = ibias_v
  else
    let bias_reset_ua = bias_ua
    let ibias_reset_v = ibias_v
  end

  * Current into the driving side, from the same operating point.
  if biased = 1
    alter Vprobe acmag = 0
    alter Iprobe acmag = 1
    optran 0 0 0 $bias_step 10u 0
    ac dec 20 100 100meg
    if length(frequency) > 1
      let current_ratio = -(1 + i(Vprobe))/i(Vprobe)
      set plot_i = $curplot
    end
  end

  * UNITY CROSSING
  * Found by interpolation on the vectors, so that no stale measure can feed pm_deg.
  if $?plot_i
    if $?plot_v
      let loop = ({$plot_v}.voltage_ratio*current_ratio - 1)/({$plot_v}.voltage_ratio + current_ratio + 2)
      let magnitude = mag(loop)
      let phase = 180/pi*cph(loop)
      let f = real(frequency)
      set wr_singlescale
      set wr_vecnames
      if $mode = 0
        wrdata loop_gain_selected.txt magnitude phase
      else
        wrdata loop_gain_reset.txt magnitude phase
      end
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
        let margin = 180 + crossing_phase
        let ugf_mhz = ugf/1e6
        if $mode = 0
          set pm_selected = "$&margin"
          set ugf_selected = "$&ugf_mhz"
        else
          set pm_reset = "$&margin"
          set ugf_reset = "$&ugf_mhz"
        end
      end
    end
  end

  * STEP
  * The transient operating point leaves out drifting by a few mV/us, so the same transient is run again
  * without the step, and cvc.runs takes the difference of the two.
  if @rcheck[resistance] > 1.5
    if $mode = 0
      if biased = 1
        set wr_singlescale
        set wr_vecnames
        optran 0 0 0 $bias_step 10u 0
        tran 1n 4u 0 2n
        wrdata step_selected.txt v(out)
        alterparam step_mv = 0
        reset
        altermod diodevdd_mod cj0=0
        altermod diodevss_mod cj0=0
        optran 0 0 0 $bias_step 10u 0
        tran 1n 4u 0 2n
        wrdata step_reference.txt v(out)
        setplot const
      end
    end
  end
end

* Both crossings must be found, or pm_deg is not printed and the row gets no value.
setplot const
print bias_selected_ua ibias_selected_v bias_reset_ua ibias_reset_v
if $?pm_selected
  if $?pm_reset
    let pm_selected_deg = $pm_selected
    let pm_reset_deg = $pm_reset
    let ugf_selected_mhz = $ugf_selected
    let ugf_reset_mhz = $ugf_reset
    let pm_deg = pm_selected_deg
    if pm_reset_deg < pm_selected_deg
      let pm_deg = pm_reset_deg
    end
    print pm_selected_deg pm_reset_deg ugf_selected_mhz ugf_reset_mhz pm_deg
  end
end
.endc
.end
