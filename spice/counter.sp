* DCO cycle counter

* Rising-edge TSPC flop, output inverted
.subckt counter_flop_rise d clk qb vdd vss up_fins=1 down_fins=1
* 2 fins series pull-up, 1 fin pull-down: sets the setup time of the count
Xp1 first_stack d vdd vdd pfet nfin=2
Xp2 first clk first_stack vdd pfet nfin=2
Xn1 first d vss vss nfet nfin=1
* 1 fin: precharges one node within the low half at 8 GHz
Xp3 second clk vdd vdd pfet nfin=1
* 2 fins: discharges the second stage ahead of the output to keep its glitch small
Xn2 second first second_stack vss nfet nfin=2
Xn3 second_stack clk vss vss nfet nfin=2
* up_fins and down_fins: output stage, set by its load
* Place the clocked device at the bottom so that out_stack precharges through Xn4 and
* takes no charge from a high qb when clk rises.
Xp4 qb second vdd vdd pfet nfin={up_fins}
Xn4 qb second out_stack vss nfet nfin={down_fins}
Xn5 out_stack clk vss vss nfet nfin={down_fins}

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
.ends counter_flop_rise

* Falling-edge TSPC flop, output inverted
.subckt counter_flop_fall d clk qb vdd vss out_fins=1
* 1 fin: input stage loads the count inverter lightly
Xp1 first d vdd vdd pfet nfin=1
Xn1 first clk first_stack vss nfet nfin=1
Xn2 first_stack d vss vss nfet nfin=1
* 1 fin: discharges one node within the high half at 8 GHz
Xn3 second clk vss vss nfet nfin=1
* 2 fins: charges the second stage ahead of the output to keep its glitch small
Xp2 second_stack clk vdd vdd pfet nfin=2
Xp3 second first second_stack vdd pfet nfin=2
* out_fins: output stage, set by its load
Xp4 qb clk out_stack vdd pfet nfin={out_fins}
Xp5 out_stack second vdd vdd pfet nfin={out_fins}
Xn4 qb second vss vss nfet nfin={out_fins}

* Internal nets, each with its wire and bleed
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
.ends counter_flop_fall

.subckt counter ckv ckr rv0 rv1 rv2 rv3 div16 lsb lsb_fall vdd vss

* Count flops hold the inverted count
* Bit 0 has a 3-fin output stage because count0_b feeds both carries and the lsb buffer.
Xcount0 count0_b ckv count0_b vdd vss counter_flop_rise up_fins=3 down_fins=3
Xcount1 next1 ckv count1_b vdd vss counter_flop_rise up_fins=2 down_fins=2
Xcount2 next2 ckv count2_b vdd vss counter_flop_rise up_fins=2 down_fins=2
Xcount3 next3 ckv count3_b vdd vss counter_flop_rise up_fins=2 down_fins=2

* True count, bit 3 is div16
* 1 fin: drives a flop input and a transmission gate each
Xtrue0n count0 count0_b vss vss nfet nfin=1
Xtrue0p count0 count0_b vdd vdd pfet nfin=1
Xtrue1n count1 count1_b vss vss nfet nfin=1
Xtrue1p count1 count1_b vdd vdd pfet nfin=1
Xtrue2n count2 count2_b vss vss nfet nfin=1
Xtrue2p count2 count2_b vdd vdd pfet nfin=1
* 2 fins: also drives div16 to the watchdog
Xtrue3n div16 count3_b vss vss nfet nfin=2
Xtrue3p div16 count3_b vdd vdd pfet nfin=2

* Carry into bit 2
* 2 fins series pull-up: a transmission gate and an inverter of load
Xcarry2n1 carry2 count0_b vss vss nfet nfin=1
Xcarry2n2 carry2 count1_b vss vss nfet nfin=1
Xcarry2p1 carry2_stack count0_b vdd vdd pfet nfin=2
Xcarry2p2 carry2 count1_b carry2_stack vdd pfet nfin=2
* 1 fin: one transmission gate of load
Xcarry2in carry2_b carry2 vss vss nfet nfin=1
Xcarry2ip carry2_b carry2 vdd vdd pfet nfin=1

* Carry into bit 3
* 3 fins series pull-up: this gate starts the slowest path of the counter
Xcarry3n1 carry3 count0_b vss vss nfet nfin=1
Xcarry3n2 carry3 count1_b vss vss nfet nfin=1
Xcarry3n3 carry3 count2_b vss vss nfet nfin=1
Xcarry3p1 carry3_stack1 count0_b vdd vdd pfet nfin=3
Xcarry3p2 carry3_stack2 count1_b carry3_stack1 vdd pfet nfin=3
Xcarry3p3 carry3 count2_b carry3_stack2 vdd pfet nfin=3
* 2 fins: one transmission gate of load, on the slowest path
Xcarry3in carry3_b carry3 vss vss nfet nfin=2
Xcarry3ip carry3_b carry3 vdd vdd pfet nfin=2

* Toggle bits 1 to 3 with transmission-gate XORs
* 1 fin: each passes to one flop input
Xxor1n1 next1 count0_b count1 vss nfet nfin=1
Xxor1p1 next1 count0 count1 vdd pfet nfin=1
Xxor1n2 next1 count0 count1_b vss nfet nfin=1
Xxor1p2 next1 count0_b count1_b vdd pfet nfin=1
Xxor2n1 next2 carry2_b count2 vss nfet nfin=1
Xxor2p1 next2 carry2 count2 vdd pfet nfin=1
Xxor2n2 next2 carry2 count2_b vss nfet nfin=1
Xxor2p2 next2 carry2_b count2_b vdd pfet nfin=1
Xxor3n1 next3 carry3_b div16 vss nfet nfin=1
Xxor3p1 next3 carry3 div16 vdd pfet nfin=1
Xxor3n2 next3 carry3 count3_b vss nfet nfin=1
Xxor3p2 next3 carry3_b count3_b vdd pfet nfin=1

* Falling-edge copies
Xhold0 count0 ckv hold0_b vdd vss counter_flop_fall
Xhold1 count1 ckv hold1_b vdd vss counter_flop_fall
Xhold2 count2 ckv hold2_b vdd vss counter_flop_fall
Xhold3 div16 ckv hold3_b vdd vss counter_flop_fall

* Sample the copies on ckr
* The output stages drive the logic inputs directly. A 1-fin pull-down keeps the
* glitch small on an rv bit that stays high, and rv has a whole ckr cycle to settle.
Xsample0 hold0_b ckr rv0 vdd vss counter_flop_rise up_fins=2 down_fins=1
Xsample1 hold1_b ckr rv1 vdd vss counter_flop_rise up_fins=2 down_fins=1
Xsample2 hold2_b ckr rv2 vdd vss counter_flop_rise up_fins=2 down_fins=1
Xsample3 hold3_b ckr rv3 vdd vss counter_flop_rise up_fins=2 down_fins=1

* Output buffers
* 2 fins: 1 fF of wire and a parity flop input, kept small to spare count0_b
Xlsbn lsb count0_b vss vss nfet nfin=2
Xlsbp lsb count0_b vdd vdd pfet nfin=2
* 3 fins: the same load from a node with little else to drive
Xlsb_falln lsb_fall hold0_b vss vss nfet nfin=3
Xlsb_fallp lsb_fall hold0_b vdd vdd pfet nfin=3

* Internal nets, each with its wire and bleed
Ccount0_b count0_b vss {0.15f*cap_scale*wire_scale}
Rcount0_b count0_b vss {1e8*res_scale}
Ccount1_b count1_b vss {0.15f*cap_scale*wire_scale}
Rcount1_b count1_b vss {1e8*res_scale}
Ccount2_b count2_b vss {0.15f*cap_scale*wire_scale}
Rcount2_b count2_b vss {1e8*res_scale}
Ccount3_b count3_b vss {0.15f*cap_scale*wire_scale}
Rcount3_b count3_b vss {1e8*res_scale}
Ccount0 count0 vss {0.15f*cap_scale*wire_scale}
Rcount0 count0 vss {1e8*res_scale}
Ccount1 count1 vss {0.15f*cap_scale*wire_scale}
Rcount1 count1 vss {1e8*res_scale}
Ccount2 count2 vss {0.15f*cap_scale*wire_scale}
Rcount2 count2 vss {1e8*res_scale}
Ccarry2_b carry2_b vss {0.15f*cap_scale*wire_scale}
Rcarry2_b carry2_b vss {1e8*res_scale}
Ccarry2_stack carry2_stack vss {0.15f*cap_scale*wire_scale}
Rcarry2_stack carry2_stack vss {1e8*res_scale}
Ccarry2 carry2 vss {0.15f*cap_scale*wire_scale}
Rcarry2 carry2 vss {1e8*res_scale}
Ccarry3 carry3 vss {0.15f*cap_scale*wire_scale}
Rcarry3 carry3 vss {1e8*res_scale}
Ccarry3_stack1 carry3_stack1 vss {0.15f*cap_scale*wire_scale}
Rcarry3_stack1 carry3_stack1 vss {1e8*res_scale}
Ccarry3_stack2 carry3_stack2 vss {0.15f*cap_scale*wire_scale}
Rcarry3_stack2 carry3_stack2 vss {1e8*res_scale}
Ccarry3_b carry3_b vss {0.15f*cap_scale*wire_scale}
Rcarry3_b carry3_b vss {1e8*res_scale}
Cnext1 next1 vss {0.15f*cap_scale*wire_scale}
Rnext1 next1 vss {1e8*res_scale}
Cnext2 next2 vss {0.15f*cap_scale*wire_scale}
Rnext2 next2 vss {1e8*res_scale}
Cnext3 next3 vss {0.15f*cap_scale*wire_scale}
Rnext3 next3 vss {1e8*res_scale}
Chold0_b hold0_b vss {0.15f*cap_scale*wire_scale}
Rhold0_b hold0_b vss {1e8*res_scale}
Chold1_b hold1_b vss {0.15f*cap_scale*wire_scale}
Rhold1_b hold1_b vss {1e8*res_scale}
Chold2_b hold2_b vss {0.15f*cap_scale*wire_scale}
Rhold2_b hold2_b vss {1e8*res_scale}
Chold3_b hold3_b vss {0.15f*cap_scale*wire_scale}
Rhold3_b hold3_b vss {1e8*res_scale}

* Bleed the sample flop outputs, whose wire is in the level above
Rrv0 rv0 vss {1e8*res_scale}
Rrv1 rv1 vss {1e8*res_scale}
Rrv2 rv2 vss {1e8*res_scale}
Rrv3 rv3 vss {1e8*res_scale}
.ends counter
