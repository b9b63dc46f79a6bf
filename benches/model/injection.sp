* Clamp switch injection onto the ADC node at three clamp levels

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Xgates vdrv por ready vddd vdd 0 cvc_gatesupply

* CONTROLS
Vcds_clamp clamp_source 0 pwl(0 {vddd} 1u {vddd} {1u + 2n} 0)
Rcds_clamp clamp_source clamp_in 1k
Xcds_clamp clamp clamp_in vddd 0 sg13g2_buf_1

* DUT
* Each op-amp side is a stiff source through 100 ohm, about the loop's output resistance at the edge.
Vlow low 0 {0.45*vdd - 0.2}
Vmid mid 0 {0.45*vdd}
Vhigh high 0 {0.45*vdd + 0.2}
Rlow_in low in_low 100
Rmid_in mid in_mid 100
Rhigh_in high in_high 100
Rlow_ref low ref_low 50
Rmid_ref mid ref_mid 50
Rhigh_ref high ref_high 50
Xcds_low in_low x_low ref_low clamp vdd vddd 0 vdrv por ready cvc_cds
Xcds_mid in_mid x_mid ref_mid clamp vdd vddd 0 vdrv por ready cvc_cds
Xcds_high in_high x_high ref_high clamp vdd vddd 0 vdrv por ready cvc_cds
Cadc_low x_low 0 2p
Cadc_mid x_mid 0 2p
Cadc_high x_high 0 2p

* ANALYSIS
.options klu
.save v(x_low) v(x_mid) v(x_high) v(low) v(mid) v(high)
.tran 1n 2u 0 20n
.control
run
meas tran before_low find v(x_low) at=0.9u
meas tran after_low find v(x_low) at=1.9u
meas tran before_mid find v(x_mid) at=0.9u
meas tran after_mid find v(x_mid) at=1.9u
meas tran before_high find v(x_high) at=0.9u
meas tran after_high find v(x_high) at=1.9u
let level_low = v(low)[0]
let level_mid = v(mid)[0]
let level_high = v(high)[0]
echo "injection $&level_low $&before_low $&after_low" > injection.txt
echo "injection $&level_mid $&before_mid $&after_mid" >> injection.txt
echo "injection $&level_high $&before_high $&after_high" >> injection.txt
.endc
