* Reference retimer

* Rising-edge TSPC flop, output inverted
.subckt retimer_flop d clk qb vdd vss
* 1 fin: input stage on fref_d or the first flop
Xp1 first_stack d vdd vdd pfet nfin=1
Xp2 first clk first_stack vdd pfet nfin=1
Xn1 first d vss vss nfet nfin=1
* 1 fin: precharges one node
Xp3 second clk vdd vdd pfet nfin=1
* 2 fins: discharges the second stage ahead of the output to keep its glitch small
Xn2 second first second_stack vss nfet nfin=2
Xn3 second_stack clk vss vss nfet nfin=2
* 1 fin: output stage drives one input
Xp4 qb second vdd vdd pfet nfin=1
Xn4 qb clk out_stack vss nfet nfin=1
Xn5 out_stack second vss vss nfet nfin=1

* Internal nets, each with its wire and a 100 MOhm bleed to vss. The kit's OSDI model
* puts no conductance across its junctions, so a node between off devices leaves ngspice
* without an operating point at some corners. A dynamic node droops by about 15 mV/ns.
Cfirst_stack first_stack vss {0.15f*cap_scale*wire_scale}
Rfirst_stack first_stack vss {1e8*res_scale}
Cfirst first vss {0.15f*cap_scale*wire_scale}
Rfirst first vss {1e8*res_scale}
Csecond second vss {0.15f*cap_scale*wire_scale}
Rsecond second vss {1e8*res_scale}
Csecond_stack second_stack vss {0.15f*cap_scale*wire_scale}
Rsecond_stack second_stack vss {1e8*res_scale}
Cout_stack out_stack vss {0.15f*cap_scale*wire_scale}
Rout_stack out_stack vss {1e8*res_scale}
.ends retimer_flop

.subckt retimer fref_d ckv ckr vdd vss

* Two flops on ckv
Xfirst fref_d ckv sampled_b vdd vss retimer_flop
Xsecond sampled_b ckv settled vdd vss retimer_flop

* Clock driver
* 2 fins: a fan-out of three into the last stage
Xdrive1n settled_b settled vss vss nfet nfin=2
Xdrive1p settled_b settled vdd vdd pfet nfin=2
* 6 fins: 6 fF of logic clock and the counter's sample flops
Xdrive2n ckr settled_b vss vss nfet nfin=6
Xdrive2p ckr settled_b vdd vdd pfet nfin=6

* Internal nets, each with its wire and bleed
Csampled_b sampled_b vss {0.15f*cap_scale*wire_scale}
Rsampled_b sampled_b vss {1e8*res_scale}
Csettled settled vss {0.15f*cap_scale*wire_scale}
Rsettled settled vss {1e8*res_scale}
Csettled_b settled_b vss {0.15f*cap_scale*wire_scale}
Rsettled_b settled_b vss {1e8*res_scale}
.ends retimer
