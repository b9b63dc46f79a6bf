Transmission-gate switches, on resistance, timing, gate stress, idle current and power-up

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/cvc_gatesupply.spice
.include ../spice/cvc_switch_l.spice
.include ../spice/cvc_switch_s.spice

.param vdd=3.3 vddd=1.2
.param ramp=10u lead=20u

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vsupply_l vdd vdd_l 0
Vlogic_l vddd vddd_l 0
Vsupply_s vdd vdd_s 0
Vlogic_s vddd vddd_s 0
Vground ground 0 0

* GATE SUPPLY
* Every switch on VDD shares one gate supply, as in the channel, so the drive
* kicks of all of them add up on vdrv.
Vbias vdd vdd_bias 0
Xgates vdrv por ready vddd vdd_bias 0 cvc_gatesupply
Vdrive_l vdrv vdrv_l 0
Vdrive_s vdrv vdrv_s 0

* ENABLE
* Closed from 0.1 to 1.1 us with a at 0.6 V, then from 3 to 4 us with a at 1.5 V.
Venable enable_src 0 PWL(0 0 100n 0 101n {vddd} 1100n {vddd} 1101n 0 3000n 0 3001n {vddd} 4000n {vddd} 4001n 0)
Renable enable_src enable 100
Xbuffer_l en_l enable vddd 0 sg13g2_buf_1
Xbuffer_s en_s enable vddd 0 sg13g2_buf_1

* DUT
Xl a_l b_l en_l vdd_l vddd_l 0 vdrv_l por ready cvc_switch_l
Xs a_s b_s en_s vdd_s vddd_s 0 vdrv_s por ready cvc_switch_s

* LOAD
* The level buffer output is modelled as 100 ohm, and b carries the charge
* injection capacitor of each use. The 1 Gohm resistors only start b at the
* level of a, and move it by less than 0.1 fC in the injection window.
Vlevel level 0 PWL(0 0.6 2u 0.6 2.1u 1.5)
Rlevel_l level a_l 100
Rlevel_s level a_s 100
Cload_l b_l 0 50p
Cload_s b_s 0 8p
Rstart_l level b_l 1g
Rstart_s level b_s 1g

* TERMINAL EXTREMES
* A second pair switches on the same enable with a and b at the ends of the
* range, 0.3 V and VDD - 0.3 V. The two ends sit apart while the switch is open
* and together while it is closed, first low and then high, which gives each
* device of the transmission gate its largest gate voltage. b is held through
* 10 kohm (large) or 100 kohm (small) so that the closed switch pulls it to a.
Vnear near 0 PWL(0 0.3 2u 0.3 2.1u {vdd-0.3})
Vfar far 0 PWL(0 {vdd-0.3} 2u {vdd-0.3} 2.1u 0.3)
Xbuffer_le en_le enable vddd 0 sg13g2_buf_1
Xbuffer_se en_se enable vddd 0 sg13g2_buf_1
Xle a_le b_le en_le vdd vddd 0 vdrv por ready cvc_switch_l
Xse a_se b_se en_se vdd vddd 0 vdrv por ready cvc_switch_s
Rnear_l near a_le 100
Rnear_s near a_se 100
Rfar_l far b_le 10k
Rfar_s far b_se 100k
Cfar_l b_le 0 50p
Cfar_s b_se 0 8p

* VDDD DOWN
* VDD is up and VDDD is held at 0, with 1 V between the terminals. These two
* have a gate supply of their own, whose por stays up because VDDD is down.
Vlogic_0 vddd_0 0 0
Xgates_0 vdrv_0 por_0 ready_0 vddd_0 vdd 0 cvc_gatesupply
Xbuffer_l0 en_l0 ground vddd_0 0 sg13g2_buf_1
Xbuffer_s0 en_s0 ground vddd_0 0 sg13g2_buf_1
Xl0 a_l0 b_l0 en_l0 vdd vddd_0 0 vdrv_0 por_0 ready_0 cvc_switch_l
Xs0 a_s0 b_s0 en_s0 vdd vddd_0 0 vdrv_0 por_0 ready_0 cvc_switch_s
Vhigh_l0 a_l0 0 {0.2*vdd + 1}
Vhigh_s0 a_s0 0 {0.2*vdd + 1}
Vlow_l0 b_l0 0 {0.2*vdd}
Vlow_s0 b_s0 0 {0.2*vdd}

* ON RESISTANCE
* Both ends are held by sources 10 mV apart and swept together.
Xbuffer_rl en_rl vddd vddd 0 sg13g2_buf_1
Xbuffer_rs en_rs vddd vddd 0 sg13g2_buf_1
Xrl a_rl b_rl en_rl vdd vddd 0 vdrv por ready cvc_switch_l
Xrs a_rs b_rs en_rs vdd vddd 0 vdrv por ready cvc_switch_s
Vcommon common 0 1.5
Vron_l common a_rl 0
Vron_s common a_rs 0
Vdrop_l common b_rl 10m
Vdrop_s common b_rs 10m

* POWER-UP
* Order 1 brings VDD up 20 us ahead of VDDD, order 2 the reverse. The switch
* terminals come from VDD-powered buffers in the channel, so they follow VDD
* here and keep 1 V across the switch once VDD passes 1.25 V. The current is
* taken as the mean of what enters a and what leaves b, because the gate swing
* couples the same charge out of both ends. en is held low until both supplies
* are up, then raised to show that each switch still closes. Each order has its
* own gate supply, which comes up with its VDD and VDDD.
Vsupply_1 vdd_1 0 PWL(0 0 1u 0 {1u+ramp} {vdd})
Vlogic_1 vddd_1 0 PWL(0 0 {1u+lead} 0 {1u+lead+ramp} {vddd})
Vsupply_2 vdd_2 0 PWL(0 0 {1u+lead} 0 {1u+lead+ramp} {vdd})
Vlogic_2 vddd_2 0 PWL(0 0 1u 0 {1u+ramp} {vddd})
Xgates_1 vdrv_1 por_1 ready_1 vddd_1 vdd_1 0 cvc_gatesupply
Xgates_2 vdrv_2 por_2 ready_2 vddd_2 vdd_2 0 cvc_gatesupply
Vlate late_src 0 PWL(0 0 45u 0 45.001u {vddd})
Rlate late_src late 100
Xbuffer_l1 en_l1 late vddd_1 0 sg13g2_buf_1
Xbuffer_s1 en_s1 late vddd_1 0 sg13g2_buf_1
Xbuffer_l2 en_l2 late vddd_2 0 sg13g2_buf_1
Xbuffer_s2 en_s2 late vddd_2 0 sg13g2_buf_1
Bhigh_1 high_1 0 V = min(V(vdd_1), 0.2*V(vdd_1) + 1)
Blow_1 low_1 0 V = 0.2*V(vdd_1)
Bhigh_2 high_2 0 V = min(V(vdd_2), 0.2*V(vdd_2) + 1)
Blow_2 low_2 0 V = 0.2*V(vdd_2)
Vidle_1 vdd_1 vdd_dut_1 0
Vidle_2 vdd_2 vdd_dut_2 0
Vidle_logic_1 vddd_1 vddd_dut_1 0
Vidle_logic_2 vddd_2 vddd_dut_2 0
Vidle_drive_1 vdrv_1 vdrv_dut_1 0
Vidle_drive_2 vdrv_2 vdrv_dut_2 0
Xl1 a_l1 b_l1 en_l1 vdd_dut_1 vddd_dut_1 0 vdrv_dut_1 por_1 ready_1 cvc_switch_l
Xs1 a_s1 b_s1 en_s1 vdd_dut_1 vddd_dut_1 0 vdrv_dut_1 por_1 ready_1 cvc_switch_s
Xl2 a_l2 b_l2 en_l2 vdd_dut_2 vddd_dut_2 0 vdrv_dut_2 por_2 ready_2 cvc_switch_l
Xs2 a_s2 b_s2 en_s2 vdd_dut_2 vddd_dut_2 0 vdrv_dut_2 por_2 ready_2 cvc_switch_s
Vfeed_l1 high_1 a_l1 0
Vfeed_s1 high_1 a_s1 0
Vfeed_l2 high_2 a_l2 0
Vfeed_s2 high_2 a_s2 0
Vpass_l1 b_l1 low_1 0
Vpass_s1 b_s1 low_1 0
Vpass_l2 b_l2 low_2 0
Vpass_s2 b_s2 low_2 0

* STARTING POINT
* Every cell that starts with VDD and VDDD up is given its latch state,
* because the operating point of all of them together failed without it. The
* latch swings between 0 and vdrv, taken here as 0.9 VDD. The cells with VDDD
* down are left to find their own state.
.nodeset v(vdrv)={0.9*vdd}
.nodeset v(xl.close_n)={0.9*vdd} v(xl.open_n)=0 v(xl.ngate)=0 v(xl.pgate)={0.9*vdd}
.nodeset v(xs.close_n)={0.9*vdd} v(xs.open_n)=0 v(xs.ngate)=0 v(xs.pgate)={0.9*vdd}
.nodeset v(xle.close_n)={0.9*vdd} v(xle.open_n)=0 v(xle.ngate)=0 v(xle.pgate)={0.9*vdd}
.nodeset v(xse.close_n)={0.9*vdd} v(xse.open_n)=0 v(xse.ngate)=0 v(xse.pgate)={0.9*vdd}
.nodeset v(xrl.open_n)={0.9*vdd} v(xrl.close_n)=0 v(xrl.pgate)=0 v(xrl.ngate)={0.9*vdd}
.nodeset v(xrs.open_n)={0.9*vdd} v(xrs.close_n)=0 v(xrs.pgate)=0 v(xrs.ngate)={0.9*vdd}

* ANALYSIS
.control

* VDDD DOWN, OPERATING POINT
op
let down_ngate_l = v(xl0.ngate)
let down_pgate_l = v(xl0.pgate)
let down_ngate_s = v(xs0.ngate)
let down_pgate_s = v(xs0.pgate)
let down_vdrv = v(vdrv_0)
let down_por = v(por_0)
let down_current = 1e9*max(abs(i(Vhigh_l0)), abs(i(Vhigh_s0)))
let vdrv_level = v(vdrv)
let bias = 1e6*abs(i(Vbias))
echo "vddd_down_ngate_l_v = $&down_ngate_l"
echo "vddd_down_pgate_l_v = $&down_pgate_l"
echo "vddd_down_ngate_s_v = $&down_ngate_s"
echo "vddd_down_pgate_s_v = $&down_pgate_s"
echo "vddd_down_vdrv_v = $&down_vdrv"
echo "vddd_down_por_v = $&down_por"
echo "vddd_down_current_na = $&down_current"
echo "vdrv_v = $&vdrv_level"
echo "bias_ua = $&bias"

* ON RESISTANCE
save i(Vron_l) i(Vron_s)
dc Vcommon 0.3 2.9 0.02
let ron_l = 0.01/abs(i(Vron_l))
let ron_s = 0.01/abs(i(Vron_s))
let ron_l_max = vecmax(ron_l)
let ron_s_max = vecmax(ron_s)
echo "ron_l_max_ohm = $&ron_l_max"
echo "ron_s_max_ohm = $&ron_s_max"

* TRANSIENT
* Every node of the stress instances is kept, because the largest gate,
* drain and source voltages are taken from them below.
set stressed = ( l le l0 l1 l2 s se s0 s1 s2 )
set logic = ( vddd_l vddd vddd_0 vddd_dut_1 vddd_dut_2 vddd_s vddd vddd_0 vddd_dut_1 vddd_dut_2 )
set drives = ( vdrv_l vdrv vdrv_0 vdrv_dut_1 vdrv_dut_2 vdrv_s vdrv vdrv_0 vdrv_dut_1 vdrv_dut_2 )
set resets = ( por por por_0 por_1 por_2 por por por_0 por_1 por_2 )
set readies = ( ready ready ready_0 ready_1 ready_2 ready ready ready_0 ready_1 ready_2 )
set inner = ( en_n close_foot close_n open_n ngate pgate )
save v(vdd) v(vddd) v(vddd_0) v(ground) v(vdrv) v(por) v(vdrv_0) v(por_0) v(vdrv_1) v(por_1) v(vdrv_2) v(por_2)
+ v(ready) v(ready_0) v(ready_1) v(ready_2)
+ v(vdd_dut_1) v(vddd_dut_1) v(vdrv_dut_1) v(vdd_dut_2) v(vddd_dut_2) v(vdrv_dut_2)
+ v(vdd_l) v(vddd_l) v(vdrv_l) v(vdd_s) v(vddd_s) v(vdrv_s)
+ i(Vsupply_l) i(Vlogic_l) i(Vdrive_l) i(Vsupply_s) i(Vlogic_s) i(Vdrive_s)
+ i(Vpass_l1) i(Vpass_s1) i(Vpass_l2) i(Vpass_s2)
+ i(Vfeed_l1) i(Vfeed_s1) i(Vfeed_l2) i(Vfeed_s2)
+ i(Vidle_1) i(Vidle_2) i(Vidle_logic_1) i(Vidle_logic_2) i(Vidle_drive_1) i(Vidle_drive_2)
foreach cell $stressed
  save v(a_{$cell}) v(b_{$cell}) v(en_{$cell})
  foreach node $inner
    save v(x{$cell}.{$node})
  end
end
tran 1n 60u 0 20n

let half_vddd = vecmax(v(vddd))/2
let half_vdrv = v(vdrv)[0]/2

* switching delay, the later of the two gates
let on_ln = 1
let on_lp = 1
let on_sn = 1
let on_sp = 1
let off_ln = 1
let off_lp = 1
let off_sn = 1
let off_sp = 1
meas tran on_ln trig v(en_l) val=$&half_vddd rise=1 targ v(xl.ngate) val=$&half_vdrv rise=1
meas tran on_lp trig v(en_l) val=$&half_vddd rise=1 targ v(xl.pgate) val=$&half_vdrv fall=1
meas tran on_sn trig v(en_s) val=$&half_vddd rise=1 targ v(xs.ngate) val=$&half_vdrv rise=1
meas tran on_sp trig v(en_s) val=$&half_vddd rise=1 targ v(xs.pgate) val=$&half_vdrv fall=1
meas tran off_ln trig v(en_l) val=$&half_vddd fall=1 targ v(xl.ngate) val=$&half_vdrv fall=1
meas tran off_lp trig v(en_l) val=$&half_vddd fall=1 targ v(xl.pgate) val=$&half_vdrv rise=1
meas tran off_sn trig v(en_s) val=$&half_vddd fall=1 targ v(xs.ngate) val=$&half_vdrv fall=1
meas tran off_sp trig v(en_s) val=$&half_vddd fall=1 targ v(xs.pgate) val=$&half_vdrv rise=1
let delay_on = 1e9*max(max(on_ln, on_lp), max(on_sn, on_sp))
let delay_off = 1e9*max(max(off_ln, off_lp), max(off_sn, off_sp))
echo "delay_on_ns = $&delay_on"
echo "delay_off_ns = $&delay_off"

* driver overlap
* Each gate driver is an inverter between vss and vdrv. Both of its devices
* count as on while its input, close_n or open_n, is more than 0.5 V above vss
* and more than 0.5 V below vdrv. The time is summed over the first close and
* open cycle.
let both_ln = (v(xl.close_n) gt 0.5) and (v(xl.close_n) lt v(vdrv_l) - 0.5)
let both_lp = (v(xl.open_n) gt 0.5) and (v(xl.open_n) lt v(vdrv_l) - 0.5)
let both_sn = (v(xs.close_n) gt 0.5) and (v(xs.close_n) lt v(vdrv_s) - 0.5)
let both_sp = (v(xs.open_n) gt 0.5) and (v(xs.open_n) lt v(vdrv_s) - 0.5)
let overlap_ln = 1
let overlap_lp = 1
let overlap_sn = 1
let overlap_sp = 1
meas tran overlap_ln integ both_ln from=0.05u to=1.95u
meas tran overlap_lp integ both_lp from=0.05u to=1.95u
meas tran overlap_sn integ both_sn from=0.05u to=1.95u
meas tran overlap_sp integ both_sp from=0.05u to=1.95u
let overlap_l = 1e9*max(overlap_ln, overlap_lp)
let overlap_s = 1e9*max(overlap_sn, overlap_sp)
echo "overlap_l_ns = $&overlap_l"
echo "overlap_s_ns = $&overlap_s"

* droop and kick of the shared vdrv
let vdrv_kick = 1e3*vecmax(abs(v(vdrv) - v(vdrv)[0]))
echo "vdrv_kick_mv = $&vdrv_kick"

* idle current of one large and one small switch, open then closed
let idle_open_1 = 1
let idle_open_2 = 1
let idle_closed_1 = 1
let idle_closed_2 = 1
let idle_logic_open_1 = 1
let idle_logic_open_2 = 1
let idle_logic_closed_1 = 1
let idle_logic_closed_2 = 1
let idle_drive_open_1 = 1
let idle_drive_open_2 = 1
let idle_drive_closed_1 = 1
let idle_drive_closed_2 = 1
meas tran idle_open_1 avg i(Vidle_1) from=38u to=44u
meas tran idle_open_2 avg i(Vidle_2) from=38u to=44u
meas tran idle_closed_1 avg i(Vidle_1) from=52u to=60u
meas tran idle_closed_2 avg i(Vidle_2) from=52u to=60u
meas tran idle_logic_open_1 avg i(Vidle_logic_1) from=38u to=44u
meas tran idle_logic_open_2 avg i(Vidle_logic_2) from=38u to=44u
meas tran idle_logic_closed_1 avg i(Vidle_logic_1) from=52u to=60u
meas tran idle_logic_closed_2 avg i(Vidle_logic_2) from=52u to=60u
meas tran idle_drive_open_1 avg i(Vidle_drive_1) from=38u to=44u
meas tran idle_drive_open_2 avg i(Vidle_drive_2) from=38u to=44u
meas tran idle_drive_closed_1 avg i(Vidle_drive_1) from=52u to=60u
meas tran idle_drive_closed_2 avg i(Vidle_drive_2) from=52u to=60u
let idle_open = max(abs(idle_open_1) + abs(idle_logic_open_1) + abs(idle_drive_open_1),
+ abs(idle_open_2) + abs(idle_logic_open_2) + abs(idle_drive_open_2))
let idle_closed = max(abs(idle_closed_1) + abs(idle_logic_closed_1) + abs(idle_drive_closed_1),
+ abs(idle_closed_2) + abs(idle_logic_closed_2) + abs(idle_drive_closed_2))
let idle = 1e9*max(idle_open, idle_closed)
echo "idle_na = $&idle"

* supply charge of one close and open cycle, from vdrv and VDD
let charge_l = 1
let charge_s = 1
let charge_drive_l = 1
let charge_drive_s = 1
meas tran charge_l integ i(Vsupply_l) from=0.05u to=1.95u
meas tran charge_s integ i(Vsupply_s) from=0.05u to=1.95u
meas tran charge_drive_l integ i(Vdrive_l) from=0.05u to=1.95u
meas tran charge_drive_s integ i(Vdrive_s) from=0.05u to=1.95u
let qdrive_l = 1e12*(charge_l + charge_drive_l)
let qdrive_s = 1e12*(charge_s + charge_drive_s)
echo "qdrive_l_pc = $&qdrive_l"
echo "qdrive_s_pc = $&qdrive_s"

* charge left on b at opening
let held_l1 = 0
let held_l2 = 0
let held_s1 = 0
let held_s2 = 0
let left_l1 = 1
let left_l2 = 1
let left_s1 = 1
let left_s2 = 1
meas tran held_l1 find v(b_l) at=1.09u
meas tran left_l1 find v(b_l) at=1.6u
meas tran held_l2 find v(b_l) at=3.99u
meas tran left_l2 find v(b_l) at=4.5u
meas tran held_s1 find v(b_s) at=1.09u
meas tran left_s1 find v(b_s) at=1.6u
meas tran held_s2 find v(b_s) at=3.99u
meas tran left_s2 find v(b_s) at=4.5u
let qinj_l_600 = 50e3*(left_l1 - held_l1)
let qinj_l_1500 = 50e3*(left_l2 - held_l2)
let qinj_s_600 = 8e3*(left_s1 - held_s1)
let qinj_s_1500 = 8e3*(left_s2 - held_s2)
echo "qinj_l_600mv_fc = $&qinj_l_600"
echo "qinj_l_1500mv_fc = $&qinj_l_1500"
echo "qinj_s_600mv_fc = $&qinj_s_600"
echo "qinj_s_1500mv_fc = $&qinj_s_1500"

* conduction during both power-up orders, then the closed current
let current_l1 = abs(i(Vfeed_l1) + i(Vpass_l1))/2
let current_s1 = abs(i(Vfeed_s1) + i(Vpass_s1))/2
let current_l2 = abs(i(Vfeed_l2) + i(Vpass_l2))/2
let current_s2 = abs(i(Vfeed_s2) + i(Vpass_s2))/2
let pass_l1 = 1
let pass_s1 = 1
let pass_l2 = 1
let pass_s2 = 1
meas tran pass_l1 max current_l1 from=0 to=44u
meas tran pass_s1 max current_s1 from=0 to=44u
meas tran pass_l2 max current_l2 from=0 to=44u
meas tran pass_s2 max current_s2 from=0 to=44u
let powerup = 1e6*max(max(pass_l1, pass_s1), max(pass_l2, pass_s2))
echo "powerup_ua = $&powerup"
let closed_l1 = 1e-12
let closed_s1 = 1e-12
let closed_l2 = 1e-12
let closed_s2 = 1e-12
meas tran closed_l1 find current_l1 at=55u
meas tran closed_s1 find current_s1 at=55u
meas tran closed_l2 find current_l2 at=55u
meas tran closed_s2 find current_s2 at=55u
let release_l = 1/min(closed_l1, closed_l2)
let release_s = 1/min(closed_s1, closed_s2)
echo "release_l_ohm = $&release_l"
echo "release_s_ohm = $&release_s"

* gate stress
* Each device of both cells is given as name, drain, gate and source. The
* largest |V_GS|, |V_GD| and |V_DS| of each over every stress instance and the
* whole run is printed, then the largest of all with the device that sets it.
* The time a gate spends more than 3.3 V from its source or drain is counted
* from 3.305 V, so that the ends of the terminal range, 3.300 V by design, do
* not count.
let steps = length(time)
let step = time[1,steps - 1] - time[0,steps - 2]
let over_l = 0
let over_s = 0
set over_l_worst = none
set over_s_worst = none
let stress_vgs_l = vector(14)*0
let stress_vgd_l = vector(14)*0
let stress_vds_l = vector(14)*0
let stress_vgs_s = vector(14)*0
let stress_vgd_s = vector(14)*0
let stress_vds_s = vector(14)*0
let vgs_max = 0
let vgd_max = 0
let vds_max = 0
set vgs_worst = none
set vgd_worst = none
set vds_worst = none
let instance = 1
foreach cell $stressed
  set x = x{$cell}
  set lv = $logic[$&instance]
  set dr = $drives[$&instance]
  set pr = $resets[$&instance]
  set rd = $readies[$&instance]
  set table = ( xm1 {$x}.en_n en_{$cell} ground xm2 {$x}.en_n en_{$cell} $lv
  + xm3 {$x}.close_foot en_{$cell} ground xm4 {$x}.open_n {$x}.en_n ground
  + xm5 {$x}.close_n {$x}.open_n $dr xm6 {$x}.open_n {$x}.close_n $dr
  + xm7 {$x}.open_n $pr ground
  + xm8 {$x}.ngate {$x}.close_n $dr xm9 {$x}.ngate {$x}.close_n ground
  + xm10 {$x}.pgate {$x}.open_n $dr xm11 {$x}.pgate {$x}.open_n ground
  + xm12 a_{$cell} {$x}.ngate b_{$cell} xm13 a_{$cell} {$x}.pgate b_{$cell}
  + xm14 {$x}.close_n $rd {$x}.close_foot )
  let device = 0
  let word = 1
  repeat 14
    let drain = word + 1
    let gate = word + 2
    let source = word + 3
    let gate_source = abs(v($table[$&gate]) - v($table[$&source]))
    let gate_drain = abs(v($table[$&gate]) - v($table[$&drain]))
    let vgs = vecmax(gate_source)
    let vgd = vecmax(gate_drain)
    let vds = vecmax(abs(v($table[$&drain]) - v($table[$&source])))
    let over = (gate_source gt 3.305) or (gate_drain gt 3.305)
    let over_time = mean(over[0,steps - 2]*step)*(steps - 1)
    if instance <= 5
      let stress_vgs_l[device] = max(stress_vgs_l[device], vgs)
      let stress_vgd_l[device] = max(stress_vgd_l[device], vgd)
      let stress_vds_l[device] = max(stress_vds_l[device], vds)
      if over_time > over_l
        let over_l = over_time
        set over_l_worst = "{$x}.$table[$&word]"
      end
    else
      let stress_vgs_s[device] = max(stress_vgs_s[device], vgs)
      let stress_vgd_s[device] = max(stress_vgd_s[device], vgd)
      let stress_vds_s[device] = max(stress_vds_s[device], vds)
      if over_time > over_s
        let over_s = over_time
        set over_s_worst = "{$x}.$table[$&word]"
      end
    end
    if vgs > vgs_max
      let vgs_max = vgs
      set vgs_worst = "{$x}.$table[$&word]"
    end
    if vgd > vgd_max
      let vgd_max = vgd
      set vgd_worst = "{$x}.$table[$&word]"
    end
    if vds > vds_max
      let vds_max = vds
      set vds_worst = "{$x}.$table[$&word]"
    end
    let device = device + 1
    let word = word + 4
  end
  let instance = instance + 1
end
let device = 0
let number = 1
repeat 14
  let value = stress_vgs_l[device]
  echo "vgs_l_xm{$&number}_v = $&value"
  let value = stress_vgd_l[device]
  echo "vgd_l_xm{$&number}_v = $&value"
  let value = stress_vds_l[device]
  echo "vds_l_xm{$&number}_v = $&value"
  let value = stress_vgs_s[device]
  echo "vgs_s_xm{$&number}_v = $&value"
  let value = stress_vgd_s[device]
  echo "vgd_s_xm{$&number}_v = $&value"
  let value = stress_vds_s[device]
  echo "vds_s_xm{$&number}_v = $&value"
  let device = device + 1
  let number = number + 1
end
echo "vgs_max_v = $&vgs_max"
echo "vgd_max_v = $&vgd_max"
echo "vds_max_v = $&vds_max"
echo "largest V_GS on $vgs_worst, V_GD on $vgd_worst, V_DS on $vds_worst"
let over_l_ns = 1e9*over_l
let over_s_ns = 1e9*over_s
echo "over_l_ns = $&over_l_ns"
echo "over_s_ns = $&over_s_ns"
echo "longest time over 3.3 V on $over_l_worst and $over_s_worst"
.endc

.end
