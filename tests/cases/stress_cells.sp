Gate stress test case: an inverter at 3.6 V, a source follower and a 1.2 V inverter
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt

.subckt inverter in out vdd vss
XN out in vss vss sg13_hv_nmos w=1u l=0.6u
XP out in vdd vdd sg13_hv_pmos w=2u l=0.5u
.ends

* INVERTER
* The input is above 3.3 V from 20 to 60 ns, so each device holds 3.6 V for 40 ns, less its edges.
Vhigh vdd 0 3.6
Vin in 0 pwl(0 0 10n 0 20n 3.6 60n 3.6 70n 0 100n 0)
Xinv in out vdd 0 inverter

* FOLLOWER
* Drain at 2.5 V, gate up to 2 V: the gate-drain voltage peaks at 2.5 V with the gate at 0, the
* gate-source voltage stays near one threshold.
Vdrain drain 0 2.5
Xfollow drain in_low follow 0 sg13_hv_nmos w=1u l=0.6u
Rfollow follow 0 100k
Vin_low in_low 0 pwl(0 0 30n 2 100n 2)

* 1.2 V INVERTER
Vlogic vlogic 0 1.2
Vin_lv in_lv 0 pwl(0 0 30n 1.2 100n 1.2)
XNL out_lv in_lv 0 0 sg13_lv_nmos w=1u l=0.13u
XPL out_lv in_lv vlogic vlogic sg13_lv_pmos w=2u l=0.13u

.tran 0.1n 100n 0 0.5n
.control
run
listing expand > devices.txt
write stress.raw all
.endc
.end
