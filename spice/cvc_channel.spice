.subckt cvc_channel vdd vddd vss ibias sen shield cds_out exc_l exc_h rst sel1 sel2 sel3 park1 park2 park3 clamp

* The channel is its open-loop view with the core's output closed onto C_f and the CDS. The stability
* bench breaks the loop at that join, so both run the same netlist.
Xopen vdd vddd vss ibias sen shield cds_out exc_l exc_h rst sel1 sel2 sel3 park1 park2 park3 clamp out out sum cvc_channel_open
.ends cvc_channel
