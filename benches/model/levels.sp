* Level generator noise at its three outputs, and the levels' supply sensitivity

* SUPPLIES
Vdd vdd vdd_step {vdd} ac 1
Vstep vdd_step 0 0
* Vbias_sense reads the bias current that the operating point carries, for the bias check of cvc.blocks.
Ibias vdd ibias_source 10u
Vbias_sense ibias_source ibias 0
Rbias vdd ibias 50Meg

* DUT
* vl and vh each drive the shield bus (C_p2, about 35 pF of parked references and the pad) and V+, and vcl
* drives the ADC node through the clamp.
Xbias ibias vbn vbp vcn vcp vbuf vdd 0 cvc_bias
Xlevels vl vh vcl vbuf vdd 0 cvc_levelgen
Cload_low vl 0 {cp2 + 37p}
Cload_high vh 0 {cp2 + 37p}
Cload_clamp vcl 0 10p

* ANALYSIS
* KLU is left off, because it breaks .noise.
.control
op
let low = v(vl)
let high = v(vh)
let clamp = v(vcl)
let bias_current = i(Vbias_sense)
let bias_diode = v(ibias)
echo "levels $&low $&high $&clamp" > levels.txt
echo "bias $&bias_current $&bias_diode" >> levels.txt
alter Vstep dc = 0.01
op
let low = v(vl)
let high = v(vh)
let clamp = v(vcl)
echo "levels_up $&low $&high $&clamp" >> levels.txt
alter Vstep dc = 0
set wr_singlescale
set wr_vecnames
option numdgt=7
noise v(vh) Vdd dec 10 0.1 100meg
setplot previous
wrdata noise_high.txt onoise_spectrum
noise v(vl) Vdd dec 10 0.1 100meg
setplot previous
wrdata noise_low.txt onoise_spectrum
noise v(vcl) Vdd dec 10 0.1 100meg
setplot previous
wrdata noise_clamp.txt onoise_spectrum
.endc
