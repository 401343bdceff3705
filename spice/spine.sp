* Clock spine

.subckt spine clk_in leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 leaf9 leaf10 leaf11 leaf12 leaf13 leaf14 leaf15 vdd vss

* Input stage
* Every stage is slvt and wide because the duty error from 15 mV of threshold
* mismatch scales with the edge time, and fins cost no simulation time.
Xinputn root_in clk_in vss vss nfet_slvt nfin=48  $ 48 fins: drives the trunk driver gate with a fast edge
Xinputp root_in clk_in vdd vdd pfet_slvt nfin=60  $ 60 fins: matches the n edge
Croot_in root_in vss {0.15f*cap_scale*wire_scale}

* Trunk, 200 um
Xtrunkn trunk_start root_in vss vss nfet_slvt nfin=128  $ 128 fins: drives the 200 um trunk (40 fF, 400 ohm) with a fast edge
Xtrunkp trunk_start root_in vdd vdd pfet_slvt nfin=160  $ 160 fins: matches the n edge
Rtrunk trunk_start trunk_end {400*res_scale}
Ctrunka trunk_start vss {20f*cap_scale*wire_scale}
Ctrunkb trunk_end vss {20f*cap_scale*wire_scale}

* Level 1, two 100 um branches
Xsplit1n h_mid trunk_end vss vss nfet_slvt nfin=128  $ 128 fins: drives two 100 um branches (40 fF) with a fast edge
Xsplit1p h_mid trunk_end vdd vdd pfet_slvt nfin=160  $ 160 fins: matches the n edge
Rh_l h_mid h_l {200*res_scale}
Ch_la h_mid vss {10f*cap_scale*wire_scale}
Ch_lb h_l vss {10f*cap_scale*wire_scale}
Rh_r h_mid h_r {200*res_scale}
Ch_ra h_mid vss {10f*cap_scale*wire_scale}
Ch_rb h_r vss {10f*cap_scale*wire_scale}

* Level 2, four 100 um branches
Xsplit2ln v_l h_l vss vss nfet_slvt nfin=128  $ 128 fins: drives two 100 um branches (40 fF) with a fast edge
Xsplit2lp v_l h_l vdd vdd pfet_slvt nfin=160  $ 160 fins: matches the n edge
Rv_ld v_l v_ld {200*res_scale}
Cv_lda v_l vss {10f*cap_scale*wire_scale}
Cv_ldb v_ld vss {10f*cap_scale*wire_scale}
Rv_lu v_l v_lu {200*res_scale}
Cv_lua v_l vss {10f*cap_scale*wire_scale}
Cv_lub v_lu vss {10f*cap_scale*wire_scale}
Xsplit2rn v_r h_r vss vss nfet_slvt nfin=128  $ 128 fins: drives two 100 um branches (40 fF) with a fast edge
Xsplit2rp v_r h_r vdd vdd pfet_slvt nfin=160  $ 160 fins: matches the n edge
Rv_rd v_r v_rd {200*res_scale}
Cv_rda v_r vss {10f*cap_scale*wire_scale}
Cv_rdb v_rd vss {10f*cap_scale*wire_scale}
Rv_ru v_r v_ru {200*res_scale}
Cv_rua v_r vss {10f*cap_scale*wire_scale}
Cv_rub v_ru vss {10f*cap_scale*wire_scale}

* Level 3, eight 50 um branches
Xsplit3ldn x_ld v_ld vss vss nfet_slvt nfin=96  $ 96 fins: drives two 50 um branches (20 fF) with a fast edge
Xsplit3ldp x_ld v_ld vdd vdd pfet_slvt nfin=120  $ 120 fins: matches the n edge
Rx_ldi x_ld x_ldi {100*res_scale}
Cx_ldia x_ld vss {5f*cap_scale*wire_scale}
Cx_ldib x_ldi vss {5f*cap_scale*wire_scale}
Rx_ldo x_ld x_ldo {100*res_scale}
Cx_ldoa x_ld vss {5f*cap_scale*wire_scale}
Cx_ldob x_ldo vss {5f*cap_scale*wire_scale}
Xsplit3lun x_lu v_lu vss vss nfet_slvt nfin=96  $ 96 fins: drives two 50 um branches (20 fF) with a fast edge
Xsplit3lup x_lu v_lu vdd vdd pfet_slvt nfin=120  $ 120 fins: matches the n edge
Rx_lui x_lu x_lui {100*res_scale}
Cx_luia x_lu vss {5f*cap_scale*wire_scale}
Cx_luib x_lui vss {5f*cap_scale*wire_scale}
Rx_luo x_lu x_luo {100*res_scale}
Cx_luoa x_lu vss {5f*cap_scale*wire_scale}
Cx_luob x_luo vss {5f*cap_scale*wire_scale}
Xsplit3rdn x_rd v_rd vss vss nfet_slvt nfin=96  $ 96 fins: drives two 50 um branches (20 fF) with a fast edge
Xsplit3rdp x_rd v_rd vdd vdd pfet_slvt nfin=120  $ 120 fins: matches the n edge
Rx_rdi x_rd x_rdi {100*res_scale}
Cx_rdia x_rd vss {5f*cap_scale*wire_scale}
Cx_rdib x_rdi vss {5f*cap_scale*wire_scale}
Rx_rdo x_rd x_rdo {100*res_scale}
Cx_rdoa x_rd vss {5f*cap_scale*wire_scale}
Cx_rdob x_rdo vss {5f*cap_scale*wire_scale}
Xsplit3run x_ru v_ru vss vss nfet_slvt nfin=96  $ 96 fins: drives two 50 um branches (20 fF) with a fast edge
Xsplit3rup x_ru v_ru vdd vdd pfet_slvt nfin=120  $ 120 fins: matches the n edge
Rx_rui x_ru x_rui {100*res_scale}
Cx_ruia x_ru vss {5f*cap_scale*wire_scale}
Cx_ruib x_rui vss {5f*cap_scale*wire_scale}
Rx_ruo x_ru x_ruo {100*res_scale}
Cx_ruoa x_ru vss {5f*cap_scale*wire_scale}
Cx_ruob x_ruo vss {5f*cap_scale*wire_scale}

* Level 4, sixteen 50 um leaf wires
Xsplit4ldin y_ldi x_ldi vss vss nfet_slvt nfin=96  $ 96 fins: drives two 50 um leaf wires and 4 fF of leaves
Xsplit4ldip y_ldi x_ldi vdd vdd pfet_slvt nfin=120  $ 120 fins: matches the n edge
Rleaf0 y_ldi leaf0 {100*res_scale}
Cleaf0a y_ldi vss {5f*cap_scale*wire_scale}
Cleaf0b leaf0 vss {5f*cap_scale*wire_scale}
Rleaf1 y_ldi leaf1 {100*res_scale}
Cleaf1a y_ldi vss {5f*cap_scale*wire_scale}
Cleaf1b leaf1 vss {5f*cap_scale*wire_scale}
Xsplit4ldon y_ldo x_ldo vss vss nfet_slvt nfin=96  $ 96 fins: drives two 50 um leaf wires and 4 fF of leaves
Xsplit4ldop y_ldo x_ldo vdd vdd pfet_slvt nfin=120  $ 120 fins: matches the n edge
Rleaf2 y_ldo leaf2 {100*res_scale}
Cleaf2a y_ldo vss {5f*cap_scale*wire_scale}
Cleaf2b leaf2 vss {5f*cap_scale*wire_scale}
Rleaf3 y_ldo leaf3 {100*res_scale}
Cleaf3a y_ldo vss {5f*cap_scale*wire_scale}
Cleaf3b leaf3 vss {5f*cap_scale*wire_scale}
Xsplit4luin y_lui x_lui vss vss nfet_slvt nfin=96  $ 96 fins: drives two 50 um leaf wires and 4 fF of leaves
Xsplit4luip y_lui x_lui vdd vdd pfet_slvt nfin=120  $ 120 fins: matches the n edge
Rleaf4 y_lui leaf4 {100*res_scale}
Cleaf4a y_lui vss {5f*cap_scale*wire_scale}
Cleaf4b leaf4 vss {5f*cap_scale*wire_scale}
Rleaf5 y_lui leaf5 {100*res_scale}
Cleaf5a y_lui vss {5f*cap_scale*wire_scale}
Cleaf5b leaf5 vss {5f*cap_scale*wire_scale}
Xsplit4luon y_luo x_luo vss vss nfet_slvt nfin=96  $ 96 fins: drives two 50 um leaf wires and 4 fF of leaves
Xsplit4luop y_luo x_luo vdd vdd pfet_slvt nfin=120  $ 120 fins: matches the n edge
Rleaf6 y_luo leaf6 {100*res_scale}
Cleaf6a y_luo vss {5f*cap_scale*wire_scale}
Cleaf6b leaf6 vss {5f*cap_scale*wire_scale}
Rleaf7 y_luo leaf7 {100*res_scale}
Cleaf7a y_luo vss {5f*cap_scale*wire_scale}
Cleaf7b leaf7 vss {5f*cap_scale*wire_scale}
Xsplit4rdin y_rdi x_rdi vss vss nfet_slvt nfin=96  $ 96 fins: drives two 50 um leaf wires and 4 fF of leaves
Xsplit4rdip y_rdi x_rdi vdd vdd pfet_slvt nfin=120  $ 120 fins: matches the n edge
Rleaf8 y_rdi leaf8 {100*res_scale}
Cleaf8a y_rdi vss {5f*cap_scale*wire_scale}
Cleaf8b leaf8 vss {5f*cap_scale*wire_scale}
Rleaf9 y_rdi leaf9 {100*res_scale}
Cleaf9a y_rdi vss {5f*cap_scale*wire_scale}
Cleaf9b leaf9 vss {5f*cap_scale*wire_scale}
Xsplit4rdon y_rdo x_rdo vss vss nfet_slvt nfin=96  $ 96 fins: drives two 50 um leaf wires and 4 fF of leaves
Xsplit4rdop y_rdo x_rdo vdd vdd pfet_slvt nfin=120  $ 120 fins: matches the n edge
Rleaf10 y_rdo leaf10 {100*res_scale}
Cleaf10a y_rdo vss {5f*cap_scale*wire_scale}
Cleaf10b leaf10 vss {5f*cap_scale*wire_scale}
Rleaf11 y_rdo leaf11 {100*res_scale}
Cleaf11a y_rdo vss {5f*cap_scale*wire_scale}
Cleaf11b leaf11 vss {5f*cap_scale*wire_scale}
Xsplit4ruin y_rui x_rui vss vss nfet_slvt nfin=96  $ 96 fins: drives two 50 um leaf wires and 4 fF of leaves
Xsplit4ruip y_rui x_rui vdd vdd pfet_slvt nfin=120  $ 120 fins: matches the n edge
Rleaf12 y_rui leaf12 {100*res_scale}
Cleaf12a y_rui vss {5f*cap_scale*wire_scale}
Cleaf12b leaf12 vss {5f*cap_scale*wire_scale}
Rleaf13 y_rui leaf13 {100*res_scale}
Cleaf13a y_rui vss {5f*cap_scale*wire_scale}
Cleaf13b leaf13 vss {5f*cap_scale*wire_scale}
Xsplit4ruon y_ruo x_ruo vss vss nfet_slvt nfin=96  $ 96 fins: drives two 50 um leaf wires and 4 fF of leaves
Xsplit4ruop y_ruo x_ruo vdd vdd pfet_slvt nfin=120  $ 120 fins: matches the n edge
Rleaf14 y_ruo leaf14 {100*res_scale}
Cleaf14a y_ruo vss {5f*cap_scale*wire_scale}
Cleaf14b leaf14 vss {5f*cap_scale*wire_scale}
Rleaf15 y_ruo leaf15 {100*res_scale}
Cleaf15a y_ruo vss {5f*cap_scale*wire_scale}
Cleaf15b leaf15 vss {5f*cap_scale*wire_scale}

.ends spine
