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
Xfrefbn fref_b fref vss vss nfet_lvt nfin=1  $ 1 fin: 500 MHz only
Xfrefbp fref_b fref vdd vdd pfet_lvt nfin=1  $ 1 fin: 500 MHz only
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
* operating point undefined, so a weak keeper pair makes it static.
Xdcoholdn dco_q dco_q_b vss vss nfet_lvt nfin=1  $ 1 fin: drives only the keeper
Xdcoholdp dco_q dco_q_b vdd vdd pfet_lvt nfin=1  $ 1 fin: drives only the keeper
Xdcokeepn dco_q_b dco_q vss vss nfet nfin=1 l=60n  $ 1 fin, long: the flop overrides it
Xdcokeepp dco_q_b dco_q vdd vdd pfet nfin=1 l=60n  $ 1 fin, long: the flop overrides it
Cdco_q dco_q vss {0.15f*cap_scale*wire_scale}

* Pass the DCO enable while ckv is low
Xdcolp dcol_mid dco_q_b vdd vdd pfet_lvt nfin=2  $ 2 fins: drives the gate, the reference flop and ack
Xdcolpc ack ckv dcol_mid vdd pfet_lvt nfin=2  $ 2 fins: drives the gate, the reference flop and ack
Xdcolnc ack ckv_b dcol_nmid vss nfet_lvt nfin=2  $ 2 fins: drives the gate, the reference flop and ack
Xdcoln dcol_nmid dco_q_b vss vss nfet_lvt nfin=2  $ 2 fins: drives the gate, the reference flop and ack
Cdcol_mid dcol_mid vss {0.15f*cap_scale*wire_scale}
Cdcol_nmid dcol_nmid vss {0.15f*cap_scale*wire_scale}
Cack ack vss {0.15f*cap_scale*wire_scale}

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
Xrefkeepn ref_q_b ref_q vss vss nfet nfin=1 l=60n  $ 1 fin, long: the flop overrides it
Xrefkeepp ref_q_b ref_q vdd vdd pfet nfin=1 l=60n  $ 1 fin, long: the flop overrides it
Cref_q ref_q vss {0.15f*cap_scale*wire_scale}

* Pass the reference enable while fref is low
Xreflp refl_mid ref_q_b vdd vdd pfet_lvt nfin=1  $ 1 fin: drives one gate pair
Xreflpc ref_hold fref refl_mid vdd pfet_lvt nfin=1  $ 1 fin: drives one gate pair
Xreflnc ref_hold fref_b refl_nmid vss nfet_lvt nfin=1  $ 1 fin: drives one gate pair
Xrefln refl_nmid ref_q_b vss vss nfet_lvt nfin=1  $ 1 fin: drives one gate pair
Cref_hold ref_hold vss {0.15f*cap_scale*wire_scale}
Crefl_mid refl_mid vss {0.15f*cap_scale*wire_scale}
Crefl_nmid refl_nmid vss {0.15f*cap_scale*wire_scale}

* Clear the reference enable on force
* The enable is static so that it holds while fref is stopped.
Xenrefn en_ref ref_hold vss vss nfet_lvt nfin=1  $ 1 fin: drives two gates
Xenrefn2 en_ref force vss vss nfet_lvt nfin=1  $ 1 fin: drives two gates
Xenrefp en_ref ref_hold enref_mid vdd pfet_lvt nfin=2  $ 2 fins: two in series
Xenrefp2 enref_mid force vdd vdd pfet_lvt nfin=2  $ 2 fins: two in series
Cen_ref en_ref vss {0.15f*cap_scale*wire_scale}
Cenref_mid enref_mid vss {0.15f*cap_scale*wire_scale}

* Keep the latch while fref is high
Xkeepp keep_mid en_ref vdd vdd pfet nfin=1  $ 1 fin: keeper only
Xkeeppc ref_hold fref_b keep_mid vdd pfet nfin=1  $ 1 fin: keeper only
Xkeepnc ref_hold fref keep_nmid vss nfet nfin=1  $ 1 fin: keeper only
Xkeepn keep_nmid en_ref vss vss nfet nfin=1  $ 1 fin: keeper only
Ckeep_mid keep_mid vss {0.15f*cap_scale*wire_scale}
Ckeep_nmid keep_nmid vss {0.15f*cap_scale*wire_scale}

* Gate and merge the clocks
Xgaten1 gate_b ckv gate_n1 vss nfet_lvt nfin=4  $ 4 fins: two in series, matched to the pull-up
Xgaten2 gate_n1 ack vss vss nfet_lvt nfin=4  $ 4 fins: two in series, matched to the pull-up
Xgaten3 gate_b fref gate_n3 vss nfet_lvt nfin=6  $ 6 fins: two in series, sets the reference duty
Xgaten4 gate_n3 en_ref vss vss nfet_lvt nfin=6  $ 6 fins: two in series, sets the reference duty
Xgatep1 gate_b ckv gate_p vdd pfet_lvt nfin=5  $ 5 fins: balances the ckv edges against the pull-down
Xgatep2 gate_b ack gate_p vdd pfet_lvt nfin=5  $ 5 fins: balances the ckv edges against the pull-down
Xgatep3 gate_p fref vdd vdd pfet_lvt nfin=6  $ 6 fins: in series with every pull-up
Xgatep4 gate_p en_ref vdd vdd pfet_lvt nfin=6  $ 6 fins: in series with every pull-up
Cgate_b gate_b vss {0.15f*cap_scale*wire_scale}
Cgate_n1 gate_n1 vss {0.15f*cap_scale*wire_scale}
Cgate_n3 gate_n3 vss {0.15f*cap_scale*wire_scale}
Cgate_p gate_p vss {0.15f*cap_scale*wire_scale}

* Drive the spine input
Xoutn clk_out gate_b vss vss nfet_slvt nfin=16  $ 16 fins: drives the 108-fin spine input and its wire
Xoutp clk_out gate_b vdd vdd pfet_slvt nfin=20  $ 20 fins: matches the n edge

.ends clock_switch
