* heist-tile top level

* The level above the cells: wires with their loads, leaf loads, the tile supply
* and the kit inverters that carry the logic's outputs to the blocks. Zero-volt
* sources are ammeters on each block's supply and carry no signal.

.subckt heist_tile fref lo_cb0 lo_cb1 lo_cb2 lo_cb3 lo_cb4 lo_fb0 lo_fb1 lo_fb2 lo_fb3 lo_fb4 lo_fb5
+ lo_fb6 lo_dither0 lo_dither1 lo_sel lo_force ckr q0 q1 q2 q3 q4 q5
+ q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q_lsb q_lsb_fall
+ rv0 rv1 rv2 rv3 div16 ack vdd_in vss

* tile supply
Rsupply vdd_in vdd_tile {0.5*res_scale}
Cdecap vdd_tile vss {20p*cap_scale}
Vi_dco vdd_tile vdd_dco 0
Vi_tdc vdd_tile vdd_tdc 0
Vi_counter vdd_tile vdd_counter 0
Vi_retimer vdd_tile vdd_retimer 0
Vi_switch vdd_tile vdd_switch 0
Vi_spine vdd_tile vdd_spine 0
Vi_logic vdd_tile vdd_logic 0

* logic outputs through kit inverters
* The logic drives the complement of each control bit into a kit inverter.
Xdrive_cb0 vss vdd_logic lo_cb0 cb0 INVx1_ASAP7_75t_R
Clo_cb0 lo_cb0 vss {0.15f*cap_scale*wire_scale}
Ccb0 cb0 vss {2f*cap_scale*wire_scale}
Xdrive_cb1 vss vdd_logic lo_cb1 cb1 INVx1_ASAP7_75t_R
Clo_cb1 lo_cb1 vss {0.15f*cap_scale*wire_scale}
Ccb1 cb1 vss {2f*cap_scale*wire_scale}
Xdrive_cb2 vss vdd_logic lo_cb2 cb2 INVx1_ASAP7_75t_R
Clo_cb2 lo_cb2 vss {0.15f*cap_scale*wire_scale}
Ccb2 cb2 vss {2f*cap_scale*wire_scale}
Xdrive_cb3 vss vdd_logic lo_cb3 cb3 INVx1_ASAP7_75t_R
Clo_cb3 lo_cb3 vss {0.15f*cap_scale*wire_scale}
Ccb3 cb3 vss {2f*cap_scale*wire_scale}
Xdrive_cb4 vss vdd_logic lo_cb4 cb4 INVx1_ASAP7_75t_R
Clo_cb4 lo_cb4 vss {0.15f*cap_scale*wire_scale}
Ccb4 cb4 vss {2f*cap_scale*wire_scale}
Xdrive_fb0 vss vdd_logic lo_fb0 fb0 INVx1_ASAP7_75t_R
Clo_fb0 lo_fb0 vss {0.15f*cap_scale*wire_scale}
Cfb0 fb0 vss {2f*cap_scale*wire_scale}
Xdrive_fb1 vss vdd_logic lo_fb1 fb1 INVx1_ASAP7_75t_R
Clo_fb1 lo_fb1 vss {0.15f*cap_scale*wire_scale}
Cfb1 fb1 vss {2f*cap_scale*wire_scale}
Xdrive_fb2 vss vdd_logic lo_fb2 fb2 INVx1_ASAP7_75t_R
Clo_fb2 lo_fb2 vss {0.15f*cap_scale*wire_scale}
Cfb2 fb2 vss {2f*cap_scale*wire_scale}
Xdrive_fb3 vss vdd_logic lo_fb3 fb3 INVx1_ASAP7_75t_R
Clo_fb3 lo_fb3 vss {0.15f*cap_scale*wire_scale}
Cfb3 fb3 vss {2f*cap_scale*wire_scale}
Xdrive_fb4 vss vdd_logic lo_fb4 fb4 INVx1_ASAP7_75t_R
Clo_fb4 lo_fb4 vss {0.15f*cap_scale*wire_scale}
Cfb4 fb4 vss {2f*cap_scale*wire_scale}
Xdrive_fb5 vss vdd_logic lo_fb5 fb5 INVx1_ASAP7_75t_R
Clo_fb5 lo_fb5 vss {0.15f*cap_scale*wire_scale}
Cfb5 fb5 vss {2f*cap_scale*wire_scale}
Xdrive_fb6 vss vdd_logic lo_fb6 fb6 INVx1_ASAP7_75t_R
Clo_fb6 lo_fb6 vss {0.15f*cap_scale*wire_scale}
Cfb6 fb6 vss {2f*cap_scale*wire_scale}
Xdrive_dither0 vss vdd_logic lo_dither0 dither0 INVx1_ASAP7_75t_R
Clo_dither0 lo_dither0 vss {0.15f*cap_scale*wire_scale}
Cdither0 dither0 vss {2f*cap_scale*wire_scale}
Xdrive_dither1 vss vdd_logic lo_dither1 dither1 INVx1_ASAP7_75t_R
Clo_dither1 lo_dither1 vss {0.15f*cap_scale*wire_scale}
Cdither1 dither1 vss {2f*cap_scale*wire_scale}
Xdrive_sel vss vdd_logic lo_sel sel INVx1_ASAP7_75t_R
Clo_sel lo_sel vss {0.15f*cap_scale*wire_scale}
Csel sel vss {2f*cap_scale*wire_scale}
Xdrive_force vss vdd_logic lo_force force INVx1_ASAP7_75t_R
Clo_force lo_force vss {0.15f*cap_scale*wire_scale}
Cforce force vss {2f*cap_scale*wire_scale}

* blocks
Xdco cb0 cb1 cb2 cb3 cb4 fb0 fb1 fb2 fb3 fb4 fb5 fb6 p0 p1 p2 p3 p4 p5 p6 p7 ckv vdd_dco vss dco
Xtdc fref dither0 dither1 p0 p1 p2 p3 p4 p5 p6 p7 lsb lsb_fall fref_d q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q_lsb q_lsb_fall vdd_tdc vss tdc
Xretimer fref_d ckv ckr vdd_retimer vss retimer
Xcounter ckv ckr rv0 rv1 rv2 rv3 div16 lsb lsb_fall vdd_counter vss counter
Xswitch fref ckv sel force clk_spine ack vdd_switch vss clock_switch
Xspine clk_spine leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 leaf9 leaf10 leaf11 leaf12 leaf13 leaf14 leaf15 vdd_spine vss spine

* wire loads
Cp0 p0 vss {1f*cap_scale*wire_scale}
Cp1 p1 vss {1f*cap_scale*wire_scale}
Cp2 p2 vss {1f*cap_scale*wire_scale}
Cp3 p3 vss {1f*cap_scale*wire_scale}
Cp4 p4 vss {1f*cap_scale*wire_scale}
Cp5 p5 vss {1f*cap_scale*wire_scale}
Cp6 p6 vss {1f*cap_scale*wire_scale}
Cp7 p7 vss {1f*cap_scale*wire_scale}
* ckv runs to counter, retimer and switch, 2 fF each
Cckv ckv vss {6f*cap_scale*wire_scale}
Cfref fref vss {5f*cap_scale*wire_scale}
Cfref_d fref_d vss {5f*cap_scale*wire_scale}
Clsb lsb vss {1f*cap_scale*wire_scale}
Clsb_fall lsb_fall vss {1f*cap_scale*wire_scale}
Cclk_spine clk_spine vss {0.15f*cap_scale*wire_scale}

* logic inputs: local wire and a kit flip-flop input each
Cw_ckr ckr vss {2f*cap_scale*wire_scale}
Cin_ckr ckr vss {4f*cap_scale}
Cw_q0 q0 vss {0.15f*cap_scale*wire_scale}
Cin_q0 q0 vss {0.6f*cap_scale}
Cw_q1 q1 vss {0.15f*cap_scale*wire_scale}
Cin_q1 q1 vss {0.6f*cap_scale}
Cw_q2 q2 vss {0.15f*cap_scale*wire_scale}
Cin_q2 q2 vss {0.6f*cap_scale}
Cw_q3 q3 vss {0.15f*cap_scale*wire_scale}
Cin_q3 q3 vss {0.6f*cap_scale}
Cw_q4 q4 vss {0.15f*cap_scale*wire_scale}
Cin_q4 q4 vss {0.6f*cap_scale}
Cw_q5 q5 vss {0.15f*cap_scale*wire_scale}
Cin_q5 q5 vss {0.6f*cap_scale}
Cw_q6 q6 vss {0.15f*cap_scale*wire_scale}
Cin_q6 q6 vss {0.6f*cap_scale}
Cw_q7 q7 vss {0.15f*cap_scale*wire_scale}
Cin_q7 q7 vss {0.6f*cap_scale}
Cw_q8 q8 vss {0.15f*cap_scale*wire_scale}
Cin_q8 q8 vss {0.6f*cap_scale}
Cw_q9 q9 vss {0.15f*cap_scale*wire_scale}
Cin_q9 q9 vss {0.6f*cap_scale}
Cw_q10 q10 vss {0.15f*cap_scale*wire_scale}
Cin_q10 q10 vss {0.6f*cap_scale}
Cw_q11 q11 vss {0.15f*cap_scale*wire_scale}
Cin_q11 q11 vss {0.6f*cap_scale}
Cw_q12 q12 vss {0.15f*cap_scale*wire_scale}
Cin_q12 q12 vss {0.6f*cap_scale}
Cw_q13 q13 vss {0.15f*cap_scale*wire_scale}
Cin_q13 q13 vss {0.6f*cap_scale}
Cw_q14 q14 vss {0.15f*cap_scale*wire_scale}
Cin_q14 q14 vss {0.6f*cap_scale}
Cw_q15 q15 vss {0.15f*cap_scale*wire_scale}
Cin_q15 q15 vss {0.6f*cap_scale}
Cw_q_lsb q_lsb vss {0.15f*cap_scale*wire_scale}
Cin_q_lsb q_lsb vss {0.6f*cap_scale}
Cw_q_lsb_fall q_lsb_fall vss {0.15f*cap_scale*wire_scale}
Cin_q_lsb_fall q_lsb_fall vss {0.6f*cap_scale}
Cw_rv0 rv0 vss {0.15f*cap_scale*wire_scale}
Cin_rv0 rv0 vss {0.6f*cap_scale}
Cw_rv1 rv1 vss {0.15f*cap_scale*wire_scale}
Cin_rv1 rv1 vss {0.6f*cap_scale}
Cw_rv2 rv2 vss {0.15f*cap_scale*wire_scale}
Cin_rv2 rv2 vss {0.6f*cap_scale}
Cw_rv3 rv3 vss {0.15f*cap_scale*wire_scale}
Cin_rv3 rv3 vss {0.6f*cap_scale}
Cw_div16 div16 vss {0.15f*cap_scale*wire_scale}
Cin_div16 div16 vss {0.6f*cap_scale}
Cw_ack ack vss {0.15f*cap_scale*wire_scale}
Cin_ack ack vss {0.6f*cap_scale}

* leaf loads
Cleaf0 leaf0 vss {2f*cap_scale}
Cleaf1 leaf1 vss {2f*cap_scale}
Cleaf2 leaf2 vss {2f*cap_scale}
Cleaf3 leaf3 vss {2f*cap_scale}
Cleaf4 leaf4 vss {2f*cap_scale}
Cleaf5 leaf5 vss {2f*cap_scale}
Cleaf6 leaf6 vss {2f*cap_scale}
Cleaf7 leaf7 vss {2f*cap_scale}
Cleaf8 leaf8 vss {2f*cap_scale}
Cleaf9 leaf9 vss {2f*cap_scale}
Cleaf10 leaf10 vss {2f*cap_scale}
Cleaf11 leaf11 vss {2f*cap_scale}
Cleaf12 leaf12 vss {2f*cap_scale}
Cleaf13 leaf13 vss {2f*cap_scale}
Cleaf14 leaf14 vss {2f*cap_scale}
Cleaf15 leaf15 vss {2f*cap_scale}
.ends
