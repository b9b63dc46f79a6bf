* CDS gain against the level of the ADC node, clamp open

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* CONTROLS
Voff off_source 0 0
Roff off_source off_in 1k
Xoff off off_in vddd 0 sg13g2_buf_1
Xgates vdrv por ready vddd vdd 0 cvc_gatesupply

* DUT
* The ADC node is held at each level through 1 Gohm, and the op-amp side stays 0.25 VDD below it, as
* where the clamp lets go. The gain is read at 100 kHz, far above the bias network's 16 Hz.
Vx x_source 0 1
Rx x_source x 1G noisy=0
Bin in_level 0 V=v(x_source) - {0.25*vdd}
Vac in_level in_ac dc 0 ac 1
Rin in_ac in 10 noisy=0
Vclamp vcl 0 {0.45*vdd}
Xcds in x vcl off vdd vddd 0 vdrv por ready cvc_cds
Cadc x 0 2p

* SWEEP
.control
foreach level 0.1 0.3 0.5 0.7 0.9 1.1 1.3 1.5 1.7 1.9 2.1 2.3 2.5 2.7 2.9 3.1 3.3 3.5
  alter Vx dc = $level
  ac lin 1 100k 100k
  let gain = real(v(x)/v(in))
  echo "gain $level $&gain" >> cds_cv.txt
end
let ccds = @c.xcds.xc1.c1[capacitance] + @c.xcds.xc2.c1[capacitance] + @c.xcds.xc3.c1[capacitance] + @c.xcds.xc4.c1[capacitance]
echo "ccds $&ccds" >> cds_cv.txt
.endc
