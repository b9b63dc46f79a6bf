llashieldcvc switch states with VDD up and VDDD held at zero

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

* NO LEAKAGE STAND-IN
* The sign-off's 1 Tohm shunt on every node is made negligible, so that only the devices' own leakage sets
* the nodes that float while the switches are open.
.option rshunt=1e30

.param vdd=3.3 vddd=1.2 cx=10p cp1=300p cp2=150p core_drawn=1

* SUPPLIES
* VDDD stays at zero, so the sequencer's output cells give zero on every control.
Vvdd vdd 0 {vdd}
Vvddd vddd 0 0
Ibias vdd ibias 10u
Rbias_source vdd ibias 50meg

* CONTROLS
Rlow_source 0 low_in 1k
Xlow low low_in vddd 0 sg13g2_buf_1

* DUT
Xdut vdd vddd 0 ibias sen shield cds_out low low low low low low low low low low cvc_channel
Xsensor_pad sen vdd 0 cvc_padload
Xshield_pad shield vdd 0 cvc_padload
Csensor sen 0 {cx}
Ccore_shield sen shield {cp1}
Cshield shield 0 {cp2}
Cadc cds_out 0 2p

* STARTING POINT
* Three class-AB buffers failed gmin stepping from zero at some corners, so the levels start near their values.
.nodeset v(xdut.xopen.vl)={0.2*vdd} v(xdut.xopen.vh)={0.45*vdd} v(xdut.xopen.vcl)={0.45*vdd}
+ v(xdut.out)={0.2*vdd} v(xdut.sum)={0.2*vdd}

* ANALYSIS
* A switch counts as open while its NMOS gate is below 0.3 V and its PMOS gate within 0.3 V of vdrv, the
* drivers' rail. The figures are the highest NMOS gate and the lowest PMOS gate, below vdrv, over the twelve
* switches. The sign-off runs the core from its extraction, where the gates of its switches are named
* xrst_ngate and so on; core_drawn = 0 reads the schematic's names (xrst.ngate) instead. Rcore carries the
* choice into the control section. float_max_v is the highest of the nodes that the open switches leave to
* float. Gmin and source stepping fail here at every corner, and ngspice reaches the point by its transient
* op, a ramp of every source from zero. That is VDD coming up with VDDD held at zero, the case checked.
Rcore core_flag 0 {1 + core_drawn}
.control
op
let ngate = vector(12)
let pgate = vector(12)
let ngate[0] = v(xdut.xopen.xplus_l.ngate)
let pgate[0] = v(xdut.xopen.xplus_l.pgate)
let ngate[1] = v(xdut.xopen.xplus_h.ngate)
let pgate[1] = v(xdut.xopen.xplus_h.pgate)
let ngate[2] = v(xdut.xopen.xshield_l.ngate)
let pgate[2] = v(xdut.xopen.xshield_l.pgate)
let ngate[3] = v(xdut.xopen.xshield_h.ngate)
let pgate[3] = v(xdut.xopen.xshield_h.pgate)
let ngate[4] = v(xdut.xopen.xpark1.ngate)
let pgate[4] = v(xdut.xopen.xpark1.pgate)
let ngate[5] = v(xdut.xopen.xpark2.ngate)
let pgate[5] = v(xdut.xopen.xpark2.pgate)
let ngate[6] = v(xdut.xopen.xpark3.ngate)
let pgate[6] = v(xdut.xopen.xpark3.pgate)
if @rcore[resistance] > 1.5
  let ngate[7] = v(xdut.xopen.xcore.xrst_ngate)
  let pgate[7] = v(xdut.xopen.xcore.xrst_pgate)
  let ngate[8] = v(xdut.xopen.xcore.xsel1_ngate)
  let pgate[8] = v(xdut.xopen.xcore.xsel1_pgate)
  let ngate[9] = v(xdut.xopen.xcore.xsel2_ngate)
  let pgate[9] = v(xdut.xopen.xcore.xsel2_pgate)
  let ngate[10] = v(xdut.xopen.xcore.xsel3_ngate)
  let pgate[10] = v(xdut.xopen.xcore.xsel3_pgate)
else
  let ngate[7] = v(xdut.xopen.xcore.xrst.ngate)
  let pgate[7] = v(xdut.xopen.xcore.xrst.pgate)
  let ngate[8] = v(xdut.xopen.xcore.xsel1.ngate)
  let pgate[8] = v(xdut.xopen.xcore.xsel1.pgate)
  let ngate[9] = v(xdut.xopen.xcore.xsel2.ngate)
  let pgate[9] = v(xdut.xopen.xcore.xsel2.pgate)
  let ngate[10] = v(xdut.xopen.xcore.xsel3.ngate)
  let pgate[10] = v(xdut.xopen.xcore.xsel3.pgate)
end
let ngate[11] = v(xdut.xopen.xcds.xclamp.ngate)
let pgate[11] = v(xdut.xopen.xcds.xclamp.pgate)
let vdrv_v = v(xdut.xopen.vdrv)
let por_v = v(xdut.xopen.por)
let ngate_max_v = vecmax(ngate)
let pgate_margin_v = vdrv_v - vecmin(pgate)
let closed = 12*mean((ngate gt 0.3) or (pgate lt vdrv_v - 0.3))
let vdd_current_ua = -1e6*i(vvdd)
let float_v = vector(8)
let float_v[0] = v(xdut.xopen.vplus)
let float_v[1] = v(xdut.sum)
let float_v[2] = v(xdut.out)
let float_v[3] = v(cds_out)
let float_v[4] = v(shield)
let float_v[5] = v(sen)
let float_v[6] = v(xdut.xopen.r1)
let float_v[7] = v(xdut.xopen.r2)
let float_max_v = vecmax(float_v)
print vdrv_v por_v ngate_max_v pgate_margin_v closed vdd_current_ua float_max_v
print float_v
.endc
.end
