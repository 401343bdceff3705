* Glitch-free clock switch

.subckt clock_switch fref ckv sel force clk_out ack vdd vss

* Decode select
Xselbn sel_b sel vss vss nfet_lvt nfin=1  $ 1 fin: logic speed is ample
Xselbn2 sel_b force vss vss nfet_lvt nfin=1  $ 1 fin: logic speed is ample
Xselbp sel_b sel selbp_mid vdd pfet_lvt nfin=2  $ 2 fins: two in series
Xselbp2 selbp_mid force vdd vdd pfet_lvt nfin=2  $ 2 fins: two in series
Csel_b sel_b vss {0.15f*cap_scale*wire_scale}
Cselbp_mid selbp_mid vss {0.15f*cap_scale*wire_scale}

* Request the DCO once the reference side is off
Xdreqn dco_request sel_b vss vss nfet_lvt nfin=1  $ 1 fin: logic speed is ample
Xdreqn2 dco_request en_ref vss vss nfet_lvt nfin=1  $ 1 fin: logic speed is ample
Xdreqp dco_request sel_b dreqp_mid vdd pfet_lvt nfin=2  $ 2 fins: two in series
Xdreqp2 dreqp_mid en_ref vdd vdd pfet_lvt nfin=2  $ 2 fins: two in series
Cdco_request dco_request vss {0.15f*cap_scale*wire_scale}
Cdreqp_mid dreqp_mid vss {0.15f*cap_scale*wire_scale}

* Invert local clocks
Xckvbn ckv_b ckv vss vss nfet_lvt nfin=2  $ 2 fins: must beat the flop clock-to-q
Xckvbp ckv_b ckv vdd vdd pfet_lvt nfin=2  $ 2 fins: must beat the flop clock-to-q
Cckv_b ckv_b vss {0.15f*cap_scale*wire_scale}
Xfrefbn fref_b fref vss vss nfet_lvt nfin=2  $ 2 fins: also drives the clear window and the delay chain
Xfrefbp fref_b fref vdd vdd pfet_lvt nfin=2  $ 2 fins: also drives the clear window and the delay chain
Cfref_b fref_b vss {0.15f*cap_scale*wire_scale}

* Sample the request on rising ckv
Xdco1p dco_s1_mid dco_request vdd vdd pfet_lvt nfin=1  $ 1 fin: minimum input stage
Xdco1pc dco_s1 ckv dco_s1_mid vdd pfet_lvt nfin=1  $ 1 fin: minimum input stage
Xdco1n dco_s1 dco_request vss vss nfet_lvt nfin=1  $ 1 fin: minimum input stage
Xdco2p dco_s2 ckv vdd vdd pfet_lvt nfin=1  $ 1 fin: precharge within half a period
Xdco2n dco_s2 dco_s1 dco_s2_mid vss nfet_lvt nfin=2  $ 2 fins: evaluates within half a period at 7 GHz
Xdco2nc dco_s2_mid ckv vss vss nfet_lvt nfin=2  $ 2 fins: evaluates within half a period at 7 GHz
Xdco3p dco_q_b dco_s2 vdd vdd pfet_lvt nfin=2  $ 2 fins: drives the enable latch
Xdco3nc dco_q_b ckv dco_s3_mid vss nfet_lvt nfin=2  $ 2 fins: drives the enable latch
Xdco3n dco_s3_mid dco_s2 vss vss nfet_lvt nfin=2  $ 2 fins: drives the enable latch
Cdco_s1 dco_s1 vss {0.15f*cap_scale*wire_scale}
Cdco_s1_mid dco_s1_mid vss {0.15f*cap_scale*wire_scale}
Cdco_s2 dco_s2 vss {0.15f*cap_scale*wire_scale}
Cdco_s2_mid dco_s2_mid vss {0.15f*cap_scale*wire_scale}
Cdco_q_b dco_q_b vss {0.15f*cap_scale*wire_scale}
Cdco_s3_mid dco_s3_mid vss {0.15f*cap_scale*wire_scale}

* Hold the flop output
* The last flop stage floats while its clock is low, which also leaves the
* operating point undefined, so a weak keeper pair makes it static. The kit
* has one gate length, so each keeper device is a stack of three 20 nm gates.
Xdcoholdn dco_q dco_q_b vss vss nfet_lvt nfin=1  $ 1 fin: drives only the keeper
Xdcoholdp dco_q dco_q_b vdd vdd pfet_lvt nfin=1  $ 1 fin: drives only the keeper
Xdcokeepn1 dco_q_b dco_q dcokeep_n1 vss nfet nfin=1  $ 1 fin, three in series: the flop overrides it
Xdcokeepn2 dcokeep_n1 dco_q dcokeep_n2 vss nfet nfin=1  $ 1 fin, three in series: the flop overrides it
Xdcokeepn3 dcokeep_n2 dco_q vss vss nfet nfin=1  $ 1 fin, three in series: the flop overrides it
Xdcokeepp1 dco_q_b dco_q dcokeep_p1 vdd pfet nfin=1  $ 1 fin, three in series: the flop overrides it
Xdcokeepp2 dcokeep_p1 dco_q dcokeep_p2 vdd pfet nfin=1  $ 1 fin, three in series: the flop overrides it
Xdcokeepp3 dcokeep_p2 dco_q vdd vdd pfet nfin=1  $ 1 fin, three in series: the flop overrides it
Cdco_q dco_q vss {0.15f*cap_scale*wire_scale}
Cdcokeep_n1 dcokeep_n1 vss {0.15f*cap_scale*wire_scale}
Cdcokeep_n2 dcokeep_n2 vss {0.15f*cap_scale*wire_scale}
Cdcokeep_p1 dcokeep_p1 vss {0.15f*cap_scale*wire_scale}
Cdcokeep_p2 dcokeep_p2 vss {0.15f*cap_scale*wire_scale}

* Pass the DCO enable while ckv is low
Xdcolp dcol_mid dco_q_b vdd vdd pfet_lvt nfin=2  $ 2 fins: drives ack, its keeper and the reference flop
Xdcolpc ack ckv dcol_mid vdd pfet_lvt nfin=2  $ 2 fins: drives ack, its keeper and the reference flop
Xdcolnc ack ckv_b dcol_nmid vss nfet_lvt nfin=2  $ 2 fins: drives ack, its keeper and the reference flop
Xdcoln dcol_nmid dco_q_b vss vss nfet_lvt nfin=2  $ 2 fins: drives ack, its keeper and the reference flop
Cdcol_mid dcol_mid vss {0.15f*cap_scale*wire_scale}
Cdcol_nmid dcol_nmid vss {0.15f*cap_scale*wire_scale}
Cack ack vss {0.15f*cap_scale*wire_scale}

* Keep the latch while ckv is high
* A floating ack would pick up the reference flop, whose input devices it
* drives, and carry it into the DCO gate.
Xackbn ack_b ack vss vss nfet_lvt nfin=1  $ 1 fin: drives the keeper and the gate copy
Xackbp ack_b ack vdd vdd pfet_lvt nfin=1  $ 1 fin: drives the keeper and the gate copy
Xackkeepp ackkeep_mid ack_b vdd vdd pfet nfin=1  $ 1 fin: keeper only
Xackkeeppc ack ckv_b ackkeep_mid vdd pfet nfin=1  $ 1 fin: keeper only
Xackkeepnc ack ckv ackkeep_nmid vss nfet nfin=1  $ 1 fin: keeper only
Xackkeepn ackkeep_nmid ack_b vss vss nfet nfin=1  $ 1 fin: keeper only
Cack_b ack_b vss {0.15f*cap_scale*wire_scale}
Cackkeep_mid ackkeep_mid vss {0.15f*cap_scale*wire_scale}
Cackkeep_nmid ackkeep_nmid vss {0.15f*cap_scale*wire_scale}

* Copy ack for the DCO gate
Xackgaten ack_gate ack_b vss vss nfet_lvt nfin=2  $ 2 fins: drives the 6-fin gate input
Xackgatep ack_gate ack_b vdd vdd pfet_lvt nfin=2  $ 2 fins: drives the 6-fin gate input
Cack_gate ack_gate vss {0.15f*cap_scale*wire_scale}

* Sample the reference release on rising fref
* The first stage is a NOR of sel, force and ack, so the reference side
* releases only after the DCO side has stopped and is held off by force.
Xref1p1 ref1_a sel vdd vdd pfet_lvt nfin=2  $ 2 fins: four in series
Xref1p2 ref1_b force ref1_a vdd pfet_lvt nfin=2  $ 2 fins: four in series
Xref1p3 ref1_c ack ref1_b vdd pfet_lvt nfin=2  $ 2 fins: four in series
Xref1pc ref_s1 fref ref1_c vdd pfet_lvt nfin=2  $ 2 fins: four in series
Xref1n1 ref_s1 sel vss vss nfet_lvt nfin=1  $ 1 fin: minimum input stage
Xref1n2 ref_s1 force vss vss nfet_lvt nfin=1  $ 1 fin: minimum input stage
Xref1n3 ref_s1 ack vss vss nfet_lvt nfin=1  $ 1 fin: minimum input stage
Xref2p ref_s2 fref vdd vdd pfet_lvt nfin=1  $ 1 fin: precharge within the reference phase
Xref2n ref_s2 ref_s1 ref_s2_mid vss nfet_lvt nfin=1  $ 1 fin: evaluation is not critical at 500 MHz
Xref2nc ref_s2_mid fref vss vss nfet_lvt nfin=1  $ 1 fin: evaluation is not critical at 500 MHz
Xref3p ref_q_b ref_s2 vdd vdd pfet_lvt nfin=2  $ 2 fins: overrides the keeper
Xref3nc ref_q_b fref ref_s3_mid vss nfet_lvt nfin=2  $ 2 fins: overrides the keeper
Xref3n ref_s3_mid ref_s2 vss vss nfet_lvt nfin=2  $ 2 fins: overrides the keeper
Cref1_a ref1_a vss {0.15f*cap_scale*wire_scale}
Cref1_b ref1_b vss {0.15f*cap_scale*wire_scale}
Cref1_c ref1_c vss {0.15f*cap_scale*wire_scale}
Cref_s1 ref_s1 vss {0.15f*cap_scale*wire_scale}
Cref_s2 ref_s2 vss {0.15f*cap_scale*wire_scale}
Cref_s2_mid ref_s2_mid vss {0.15f*cap_scale*wire_scale}
Cref_q_b ref_q_b vss {0.15f*cap_scale*wire_scale}
Cref_s3_mid ref_s3_mid vss {0.15f*cap_scale*wire_scale}

* Hold the flop output
Xrefholdn ref_q ref_q_b vss vss nfet_lvt nfin=1  $ 1 fin: drives only the keeper
Xrefholdp ref_q ref_q_b vdd vdd pfet_lvt nfin=1  $ 1 fin: drives only the keeper
Xrefkeepn1 ref_q_b ref_q refkeep_n1 vss nfet nfin=1  $ 1 fin, three in series: the flop overrides it
Xrefkeepn2 refkeep_n1 ref_q refkeep_n2 vss nfet nfin=1  $ 1 fin, three in series: the flop overrides it
Xrefkeepn3 refkeep_n2 ref_q vss vss nfet nfin=1  $ 1 fin, three in series: the flop overrides it
Xrefkeepp1 ref_q_b ref_q refkeep_p1 vdd pfet nfin=1  $ 1 fin, three in series: the flop overrides it
Xrefkeepp2 refkeep_p1 ref_q refkeep_p2 vdd pfet nfin=1  $ 1 fin, three in series: the flop overrides it
Xrefkeepp3 refkeep_p2 ref_q vdd vdd pfet nfin=1  $ 1 fin, three in series: the flop overrides it
Cref_q ref_q vss {0.15f*cap_scale*wire_scale}
Crefkeep_n1 refkeep_n1 vss {0.15f*cap_scale*wire_scale}
Crefkeep_n2 refkeep_n2 vss {0.15f*cap_scale*wire_scale}
Crefkeep_p1 refkeep_p1 vss {0.15f*cap_scale*wire_scale}
Crefkeep_p2 refkeep_p2 vss {0.15f*cap_scale*wire_scale}

* Pass the reference enable while fref is low
Xreflp refl_mid ref_q_b vdd vdd pfet_lvt nfin=1  $ 1 fin: drives one gate pair
Xreflpc ref_hold fref refl_mid vdd pfet_lvt nfin=1  $ 1 fin: drives one gate pair
Xreflnc ref_hold fref_b refl_nmid vss nfet_lvt nfin=1  $ 1 fin: drives one gate pair
Xrefln refl_nmid ref_q_b vss vss nfet_lvt nfin=1  $ 1 fin: drives one gate pair
Cref_hold ref_hold vss {0.15f*cap_scale*wire_scale}
Crefl_mid refl_mid vss {0.15f*cap_scale*wire_scale}
Crefl_nmid refl_nmid vss {0.15f*cap_scale*wire_scale}

* Clear the reference enable on force
* Force clears the enable only while fref is low or once fref has stayed high for a while, because
* a clear early in a reference pulse cuts it to a runt. The enable is static so that it holds
* while fref is stopped. The window devices are in the cell clear_window below.
Xenrefn en_ref ref_hold vss vss nfet_lvt nfin=1  $ 1 fin: drives two gates
Xenrefn2 en_ref force enref_nmid vss nfet_lvt nfin=2  $ 2 fins: two in series
Xenrefp en_ref ref_hold enref_mid vdd pfet_lvt nfin=2  $ 2 fins: two in series
Xenrefp2 enref_mid force vdd vdd pfet_lvt nfin=2  $ 2 fins: two in series
Xclear_window fref_b en_ref enref_mid enref_nmid vdd vss clear_window
Cen_ref en_ref vss {0.15f*cap_scale*wire_scale}
Cenref_mid enref_mid vss {0.15f*cap_scale*wire_scale}
Cenref_nmid enref_nmid vss {0.15f*cap_scale*wire_scale}

* Keep the latch while fref is high
Xkeepp keep_mid en_ref vdd vdd pfet nfin=1  $ 1 fin: keeper only
Xkeeppc ref_hold fref_b keep_mid vdd pfet nfin=1  $ 1 fin: keeper only
Xkeepnc ref_hold fref keep_nmid vss nfet nfin=1  $ 1 fin: keeper only
Xkeepn keep_nmid en_ref vss vss nfet nfin=1  $ 1 fin: keeper only
Ckeep_mid keep_mid vss {0.15f*cap_scale*wire_scale}
Ckeep_nmid keep_nmid vss {0.15f*cap_scale*wire_scale}

* Gate the DCO
* Each source has its own NAND, with the enable next to the output and the
* clock at the bottom of the stack, so an idle clock moves no node of the
* selected path.
Xgatean1 gate_a ack_gate gate_an vss nfet_slvt nfin=4  $ 4 fins: two in series, matched to the pull-up
Xgatean2 gate_an ckv vss vss nfet_slvt nfin=4  $ 4 fins: two in series, matched to the pull-up
Xgateap1 gate_a ckv vdd vdd pfet_slvt nfin=3  $ 3 fins: balances the two-high pull-down
Xgateap2 gate_a ack_gate vdd vdd pfet_slvt nfin=2  $ 2 fins: holds gate_a high with the DCO off
Cgate_a gate_a vss {0.15f*cap_scale*wire_scale}
Cgate_an gate_an vss {0.15f*cap_scale*wire_scale}

* Gate the reference
Xgatebn1 gate_b en_ref gate_bn vss nfet_lvt nfin=2  $ 2 fins: 500 MHz only
Xgatebn2 gate_bn fref vss vss nfet_lvt nfin=2  $ 2 fins: 500 MHz only
Xgatebp1 gate_b fref vdd vdd pfet_lvt nfin=1  $ 1 fin: 500 MHz only
Xgatebp2 gate_b en_ref vdd vdd pfet_lvt nfin=2  $ 2 fins: holds gate_b high with the reference off
Cgate_b gate_b vss {0.15f*cap_scale*wire_scale}
Cgate_bn gate_bn vss {0.15f*cap_scale*wire_scale}

* Buffer the gated reference
* Two stages keep the fref pull-up, whose strength differs between the fref
* levels, away from the merge, where the DCO edges would feel it.
Xrefpassn ref_pass gate_b vss vss nfet_lvt nfin=2  $ 2 fins: 500 MHz only
Xrefpassp ref_pass gate_b vdd vdd pfet_lvt nfin=2  $ 2 fins: 500 MHz only
Xrefpassbn ref_pass_b ref_pass vss vss nfet_lvt nfin=3  $ 3 fins: drives the 10-fin merge input
Xrefpassbp ref_pass_b ref_pass vdd vdd pfet_lvt nfin=3  $ 3 fins: drives the 10-fin merge input
Cref_pass ref_pass vss {0.15f*cap_scale*wire_scale}
Cref_pass_b ref_pass_b vss {0.15f*cap_scale*wire_scale}

* Merge the gated clocks
Xmergen1 merge gate_a merge_n vss nfet_slvt nfin=6  $ 6 fins: two in series, matched to the pull-up
Xmergen2 merge_n ref_pass_b vss vss nfet_slvt nfin=6  $ 6 fins: two in series, matched to the pull-up
Xmergep1 merge gate_a vdd vdd pfet_slvt nfin=4  $ 4 fins: drives the output predriver
Xmergep2 merge ref_pass_b vdd vdd pfet_slvt nfin=4  $ 4 fins: drives the output predriver
Cmerge merge vss {0.15f*cap_scale*wire_scale}
Cmerge_n merge_n vss {0.15f*cap_scale*wire_scale}

* Drive the trunk
Xpredrivern clk_out_b merge vss vss nfet_slvt nfin=12  $ 12 fins: fan-out of four into the output stage
Xpredriverp clk_out_b merge vdd vdd pfet_slvt nfin=15  $ 15 fins: matches the n edge
Cclk_out_b clk_out_b vss {0.15f*cap_scale*wire_scale}
Xoutn clk_out clk_out_b vss vss nfet_slvt nfin=47  $ 47 fins: drives the first 100 um of the trunk (20 fF) and the 288-fin trunk driver, and centres the path duty at ss against the 60-fin p
Xoutp clk_out clk_out_b vdd vdd pfet_slvt nfin=60  $ 60 fins: matches the n edge

.ends clock_switch


* Clear window of the reference enable
* The spine bench draws this cell's seeded mismatch after every other clock path device, so a
* seed keeps the offsets that it gave the path before the cell was added.
.subckt clear_window fref_b en_ref enref_mid enref_nmid vdd vss

* Delay fref for the stopped-high clear
* fref_late rises once fref has stayed high for about 200 ps at ff and -40 C (390 ps at ss and
* 125 C) and falls within 110 ps of fref falling, so it is low at every fref rise. Each slow
* device is a stack of four 20 nm gates loading a 40-fin gate capacitor.
Xlate1p1 late1_p1 fref_b vdd vdd pfet nfin=1  $ 1 fin, four in series: sets the delay
Xlate1p2 late1_p2 fref_b late1_p1 vdd pfet nfin=1  $ 1 fin, four in series: sets the delay
Xlate1p3 late1_p3 fref_b late1_p2 vdd pfet nfin=1  $ 1 fin, four in series: sets the delay
Xlate1p4 late1 fref_b late1_p3 vdd pfet nfin=1  $ 1 fin, four in series: sets the delay
Xlate1n late1 fref_b vss vss nfet_lvt nfin=1  $ 1 fin: resets the chain while fref is low
Xlate1cap vss late1 vss vss nfet nfin=40  $ 40 fins: gate capacitor that sets the delay
Xlate2n1 late2 late1 late2_n1 vss nfet nfin=1  $ 1 fin, four in series: sets the delay
Xlate2n2 late2_n1 late1 late2_n2 vss nfet nfin=1  $ 1 fin, four in series: sets the delay
Xlate2n3 late2_n2 late1 late2_n3 vss nfet nfin=1  $ 1 fin, four in series: sets the delay
Xlate2n4 late2_n3 late1 vss vss nfet nfin=1  $ 1 fin, four in series: sets the delay
Xlate2p late2 late1 vdd vdd pfet_lvt nfin=1  $ 1 fin: resets the chain while fref is low
Xlate2cap vdd late2 vdd vdd pfet nfin=40  $ 40 fins: gate capacitor that sets the delay
Xfreflaten fref_late late2 vss vss nfet_lvt nfin=1  $ 1 fin: drives one gate pair
Xfreflatep fref_late late2 vdd vdd pfet_lvt nfin=1  $ 1 fin: drives one gate pair
Clate1 late1 vss {0.15f*cap_scale*wire_scale}
Clate1_p1 late1_p1 vss {0.15f*cap_scale*wire_scale}
Clate1_p2 late1_p2 vss {0.15f*cap_scale*wire_scale}
Clate1_p3 late1_p3 vss {0.15f*cap_scale*wire_scale}
Clate2 late2 vss {0.15f*cap_scale*wire_scale}
Clate2_n1 late2_n1 vss {0.15f*cap_scale*wire_scale}
Clate2_n2 late2_n2 vss {0.15f*cap_scale*wire_scale}
Clate2_n3 late2_n3 vss {0.15f*cap_scale*wire_scale}
Cfref_late fref_late vss {0.15f*cap_scale*wire_scale}

* Open the clear while fref is low or late
* Once cleared, the enable holds itself low through en_ref_b until force falls. Early in a
* reference pulse the pull-up restores the enable instead, so it stays static there.
Xclearlow enref_nmid fref_b vss vss nfet_lvt nfin=2  $ 2 fins: two in series
Xclearlate enref_nmid fref_late vss vss nfet_lvt nfin=2  $ 2 fins: two in series
Xclearhold enref_nmid en_ref_b vss vss nfet_lvt nfin=1  $ 1 fin: holds the clear only
Xrestore1 enref_mid en_ref_b restore_1 vdd pfet_lvt nfin=2  $ 2 fins: four in series with the enable pull-up
Xrestore2 restore_1 fref_late restore_2 vdd pfet_lvt nfin=2  $ 2 fins: four in series with the enable pull-up
Xrestore3 restore_2 fref_b vdd vdd pfet_lvt nfin=2  $ 2 fins: four in series with the enable pull-up
Xenrefbn en_ref_b en_ref vss vss nfet_lvt nfin=1  $ 1 fin: drives one gate pair
Xenrefbp en_ref_b en_ref vdd vdd pfet_lvt nfin=1  $ 1 fin: drives one gate pair
Crestore_1 restore_1 vss {0.15f*cap_scale*wire_scale}
Crestore_2 restore_2 vss {0.15f*cap_scale*wire_scale}
Cen_ref_b en_ref_b vss {0.15f*cap_scale*wire_scale}

.ends clear_window
