* Ring-phase TDC

* Differential sense-amplifier flop
.subckt tdc_flop clk inp inn q qb vdd vss
* 6 fins lvt: fires the pair within a few ps of the fref_d edge
Xtail tail clk vss vss nfet_lvt nfin=6
* 3 fins lvt: the pair decides from a mid-rail crossing at ss
Xinp xp inp tail vss nfet_lvt nfin=3
Xinn xn inn tail vss nfet_lvt nfin=3
* 2 fins lvt: regenerates within 100 ps from 10 mV at ss
Xlatchnp outp outn xp vss nfet_lvt nfin=2
Xlatchnn outn outp xn vss nfet_lvt nfin=2
* 1 fin: holds the resolved side high
Xlatchpp outp outn vdd vdd pfet_lvt nfin=1
Xlatchpn outn outp vdd vdd pfet_lvt nfin=1
* 1 fin: restores the outputs within the low half of fref_d
Xresetp outp clk vdd vdd pfet nfin=1
Xresetn outn clk vdd vdd pfet nfin=1

* Hold the decision while the sense amplifier precharges
* 3 fins lvt series: pulls the falling output through 0.75 fF of load
Xsetn1 q outp mq vss nfet_lvt nfin=3
Xsetn2 mq qb vss vss nfet_lvt nfin=3
* 2 fins lvt: the rising output gates the falling one, so it comes first
Xsetp1 q outp vdd vdd pfet_lvt nfin=2
* 1 fin: keeper of the latch
Xsetp2 q qb vdd vdd pfet_lvt nfin=1
Xrstn1 qb outn mqb vss nfet_lvt nfin=3
Xrstn2 mqb q vss vss nfet_lvt nfin=3
Xrstp1 qb outn vdd vdd pfet_lvt nfin=2
Xrstp2 qb q vdd vdd pfet_lvt nfin=1

* Internal nets
Ctail tail vss {0.15f*cap_scale*wire_scale}
Cxp xp vss {0.15f*cap_scale*wire_scale}
Cxn xn vss {0.15f*cap_scale*wire_scale}
Coutp outp vss {0.15f*cap_scale*wire_scale}
Coutn outn vss {0.15f*cap_scale*wire_scale}
Cmq mq vss {0.15f*cap_scale*wire_scale}
Cmqb mqb vss {0.15f*cap_scale*wire_scale}
.ends tdc_flop

.subckt tdc fref dither0 dither1 p0 p1 p2 p3 p4 p5 p6 p7 lsb lsb_fall fref_d
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q_lsb q_lsb_fall vdd vss

* Dither delay
* 2 fins: sets the dither step together with the switched capacitors
Xdin1 fref_n fref vss vss nfet nfin=2
Xdip1 fref_n fref vdd vdd pfet nfin=2
* Switch the bottom plates to ground so that the full swing of fref_n loads them.
* 2 fins: switch for one step
Xdsw0 plate0 dither0 vss vss nfet nfin=2
* 4 fins: switch for two steps
Xdsw1 plate1 dither1 vss vss nfet nfin=4
* The delay grows faster than the switched capacitance, so the single step
* carries more than half of the double one.
Cdither0 fref_n plate0 {1.0f*cap_scale}
Cdither1 fref_n plate1 {1.75f*cap_scale}
Cplate0 plate0 vss {0.15f*cap_scale*wire_scale}
Cplate1 plate1 vss {0.15f*cap_scale*wire_scale}
Cfref_n fref_n vss {0.15f*cap_scale*wire_scale}

* Clock buffer
* 2 fins: restores the slow dither edge
Xbn2 fref_b fref_n vss vss nfet nfin=2
Xbp2 fref_b fref_n vdd vdd pfet nfin=2
* 4 fins: taper into the last stage
Xbn3 fref_c fref_b vss vss nfet nfin=4
Xbp3 fref_c fref_b vdd vdd pfet nfin=4
* 16 fins: 16 ps edge (20 to 80%) into ten flops, 5 fF of wire and the retimer
Xbn4 fref_d fref_c vss vss nfet nfin=16
Xbp4 fref_d fref_c vdd vdd pfet nfin=16
Cfref_b fref_b vss {0.15f*cap_scale*wire_scale}
Cfref_c fref_c vss {0.15f*cap_scale*wire_scale}
* Clock net across the flop row
Cfref_d fref_d vss {2f*cap_scale*wire_scale}

* Phase paths
* Pass paths are one 2-fin inverter and blend paths two 1-fin inverters with tied
* outputs, so every ring phase sees 4 nfet and 4 pfet fins and every path drives alike.
Xpass0n n0 p0 vss vss nfet nfin=2
Xpass0p n0 p0 vdd vdd pfet nfin=2
Xpass1n n2 p1 vss vss nfet nfin=2
Xpass1p n2 p1 vdd vdd pfet nfin=2
Xpass2n n4 p2 vss vss nfet nfin=2
Xpass2p n4 p2 vdd vdd pfet nfin=2
Xpass3n n6 p3 vss vss nfet nfin=2
Xpass3p n6 p3 vdd vdd pfet nfin=2
Xpass4n n8 p4 vss vss nfet nfin=2
Xpass4p n8 p4 vdd vdd pfet nfin=2
Xpass5n n10 p5 vss vss nfet nfin=2
Xpass5p n10 p5 vdd vdd pfet nfin=2
Xpass6n n12 p6 vss vss nfet nfin=2
Xpass6p n12 p6 vdd vdd pfet nfin=2
Xpass7n n14 p7 vss vss nfet nfin=2
Xpass7p n14 p7 vdd vdd pfet nfin=2

* Blend paths
Xblend1an n1 p0 vss vss nfet nfin=1
Xblend1ap n1 p0 vdd vdd pfet nfin=1
Xblend1bn n1 p1 vss vss nfet nfin=1
Xblend1bp n1 p1 vdd vdd pfet nfin=1
Xblend3an n3 p1 vss vss nfet nfin=1
Xblend3ap n3 p1 vdd vdd pfet nfin=1
Xblend3bn n3 p2 vss vss nfet nfin=1
Xblend3bp n3 p2 vdd vdd pfet nfin=1
Xblend5an n5 p2 vss vss nfet nfin=1
Xblend5ap n5 p2 vdd vdd pfet nfin=1
Xblend5bn n5 p3 vss vss nfet nfin=1
Xblend5bp n5 p3 vdd vdd pfet nfin=1
Xblend7an n7 p3 vss vss nfet nfin=1
Xblend7ap n7 p3 vdd vdd pfet nfin=1
Xblend7bn n7 p4 vss vss nfet nfin=1
Xblend7bp n7 p4 vdd vdd pfet nfin=1
Xblend9an n9 p4 vss vss nfet nfin=1
Xblend9ap n9 p4 vdd vdd pfet nfin=1
Xblend9bn n9 p5 vss vss nfet nfin=1
Xblend9bp n9 p5 vdd vdd pfet nfin=1
Xblend11an n11 p5 vss vss nfet nfin=1
Xblend11ap n11 p5 vdd vdd pfet nfin=1
Xblend11bn n11 p6 vss vss nfet nfin=1
Xblend11bp n11 p6 vdd vdd pfet nfin=1
Xblend13an n13 p6 vss vss nfet nfin=1
Xblend13ap n13 p6 vdd vdd pfet nfin=1
Xblend13bn n13 p7 vss vss nfet nfin=1
Xblend13bp n13 p7 vdd vdd pfet nfin=1
Xblend15an n15 p7 vss vss nfet nfin=1
Xblend15ap n15 p7 vdd vdd pfet nfin=1
Xblend15bn n15 p0 vss vss nfet nfin=1
Xblend15bp n15 p0 vdd vdd pfet nfin=1

* Path outputs
Cn0 n0 vss {0.15f*cap_scale*wire_scale}
Cn1 n1 vss {0.15f*cap_scale*wire_scale}
Cn2 n2 vss {0.15f*cap_scale*wire_scale}
Cn3 n3 vss {0.15f*cap_scale*wire_scale}
Cn4 n4 vss {0.15f*cap_scale*wire_scale}
Cn5 n5 vss {0.15f*cap_scale*wire_scale}
Cn6 n6 vss {0.15f*cap_scale*wire_scale}
Cn7 n7 vss {0.15f*cap_scale*wire_scale}
Cn8 n8 vss {0.15f*cap_scale*wire_scale}
Cn9 n9 vss {0.15f*cap_scale*wire_scale}
Cn10 n10 vss {0.15f*cap_scale*wire_scale}
Cn11 n11 vss {0.15f*cap_scale*wire_scale}
Cn12 n12 vss {0.15f*cap_scale*wire_scale}
Cn13 n13 vss {0.15f*cap_scale*wire_scale}
Cn14 n14 vss {0.15f*cap_scale*wire_scale}
Cn15 n15 vss {0.15f*cap_scale*wire_scale}

* Phase flops
* The paths invert, so the inverted copy of phi_(j+8) goes to the positive input
* to make q_j high while phi_j is high.
Xflop0 fref_d n8 n0 q0 q8 vdd vss tdc_flop
Xflop1 fref_d n9 n1 q1 q9 vdd vss tdc_flop
Xflop2 fref_d n10 n2 q2 q10 vdd vss tdc_flop
Xflop3 fref_d n11 n3 q3 q11 vdd vss tdc_flop
Xflop4 fref_d n12 n4 q4 q12 vdd vss tdc_flop
Xflop5 fref_d n13 n5 q5 q13 vdd vss tdc_flop
Xflop6 fref_d n14 n6 q6 q14 vdd vss tdc_flop
Xflop7 fref_d n15 n7 q7 q15 vdd vss tdc_flop

* Parity flops
* 1 fin: local inverted copy of each parity bit
Xlsbn lsb_n lsb vss vss nfet nfin=1
Xlsbp lsb_n lsb vdd vdd pfet nfin=1
Xlsbfn lsb_fall_n lsb_fall vss vss nfet nfin=1
Xlsbfp lsb_fall_n lsb_fall vdd vdd pfet nfin=1
Clsb_n lsb_n vss {0.15f*cap_scale*wire_scale}
Clsb_fall_n lsb_fall_n vss {0.15f*cap_scale*wire_scale}
Xflop_lsb fref_d lsb lsb_n q_lsb q_lsb_n vdd vss tdc_flop
Xflop_lsb_fall fref_d lsb_fall lsb_fall_n q_lsb_fall q_lsb_fall_n vdd vss tdc_flop
Cq_lsb_n q_lsb_n vss {0.15f*cap_scale*wire_scale}
Cq_lsb_fall_n q_lsb_fall_n vss {0.15f*cap_scale*wire_scale}
.ends tdc
