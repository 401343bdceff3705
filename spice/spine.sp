* Clock spine

.subckt spine clk_in leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 leaf8 leaf9 leaf10 leaf11 leaf12 leaf13 leaf14 leaf15 vdd vss

* Trunk, 200 um with its driver at the midpoint
* The switch output drives the first 100 um. No stage then sits at the far end of the
* whole 200 um, whose slow edge would turn threshold mismatch into duty error.
Rtrunk_in clk_in trunk_mid {200*res_scale}
Ctrunk_ina clk_in vss {10f*cap_scale*wire_scale}
Ctrunk_inb trunk_mid vss {10f*cap_scale*wire_scale}
Xtrunkn trunk_start trunk_mid vss vss nfet_slvt nfin=128  $ 128 fins: drives the last 100 um (20 fF) and the 432-fin level 1 driver
Xtrunkp trunk_start trunk_mid vdd vdd pfet_slvt nfin=160  $ 160 fins: matches the n edge
Rtrunk trunk_start trunk_end {200*res_scale}
Ctrunka trunk_start vss {10f*cap_scale*wire_scale}
Ctrunkb trunk_end vss {10f*cap_scale*wire_scale}

* Level 1, two 100 um branches
Xsplit1n h_mid trunk_end vss vss nfet_slvt nfin=192  $ 192 fins: drives two 100 um branches (40 fF) and both level 2 gates
Xsplit1p h_mid trunk_end vdd vdd pfet_slvt nfin=240  $ 240 fins: matches the n edge
Rh_l h_mid h_l {200*res_scale}
Ch_la h_mid vss {10f*cap_scale*wire_scale}
Ch_lb h_l vss {10f*cap_scale*wire_scale}
Rh_r h_mid h_r {200*res_scale}
Ch_ra h_mid vss {10f*cap_scale*wire_scale}
Ch_rb h_r vss {10f*cap_scale*wire_scale}

* Level 2, four 100 um branches
Xsplit2ln v_l h_l vss vss nfet_slvt nfin=256  $ 256 fins: drives two 100 um branches (40 fF), the tie and two level 3 gates
Xsplit2lp v_l h_l vdd vdd pfet_slvt nfin=320  $ 320 fins: matches the n edge
Rv_ld v_l v_ld {200*res_scale}
Cv_lda v_l vss {10f*cap_scale*wire_scale}
Cv_ldb v_ld vss {10f*cap_scale*wire_scale}
Rv_lu v_l v_lu {200*res_scale}
Cv_lua v_l vss {10f*cap_scale*wire_scale}
Cv_lub v_lu vss {10f*cap_scale*wire_scale}
Xsplit2rn v_r h_r vss vss nfet_slvt nfin=256  $ 256 fins: drives two 100 um branches (40 fF), the tie and two level 3 gates
Xsplit2rp v_r h_r vdd vdd pfet_slvt nfin=320  $ 320 fins: matches the n edge
Rv_rd v_r v_rd {200*res_scale}
Cv_rda v_r vss {10f*cap_scale*wire_scale}
Cv_rdb v_rd vss {10f*cap_scale*wire_scale}
Rv_ru v_r v_ru {200*res_scale}
Cv_rua v_r vss {10f*cap_scale*wire_scale}
Cv_rub v_ru vss {10f*cap_scale*wire_scale}

* Tie both level 2 outputs along the level 1 branches, 200 um
Rv_tie v_l v_r {400*res_scale}
Cv_tiea v_l vss {20f*cap_scale*wire_scale}
Cv_tieb v_r vss {20f*cap_scale*wire_scale}

* Level 3, eight 50 um branches and sixteen 50 um leaf wires
* Each level 3 driver drives its two branches and four leaf wires directly. The leaves
* have no driver of their own, so every path has two inverting stages fewer.
Xsplit3ldn x_ld v_ld vss vss nfet_slvt nfin=192  $ 192 fins: drives 300 um of branch and leaf wire (60 fF), four leaves and the mesh
Xsplit3ldp x_ld v_ld vdd vdd pfet_slvt nfin=240  $ 240 fins: matches the n edge
Rx_ldi x_ld x_ldi {100*res_scale}
Cx_ldia x_ld vss {5f*cap_scale*wire_scale}
Cx_ldib x_ldi vss {5f*cap_scale*wire_scale}
Rx_ldo x_ld x_ldo {100*res_scale}
Cx_ldoa x_ld vss {5f*cap_scale*wire_scale}
Cx_ldob x_ldo vss {5f*cap_scale*wire_scale}
Xsplit3lun x_lu v_lu vss vss nfet_slvt nfin=192  $ 192 fins: drives 300 um of branch and leaf wire (60 fF), four leaves and the mesh
Xsplit3lup x_lu v_lu vdd vdd pfet_slvt nfin=240  $ 240 fins: matches the n edge
Rx_lui x_lu x_lui {100*res_scale}
Cx_luia x_lu vss {5f*cap_scale*wire_scale}
Cx_luib x_lui vss {5f*cap_scale*wire_scale}
Rx_luo x_lu x_luo {100*res_scale}
Cx_luoa x_lu vss {5f*cap_scale*wire_scale}
Cx_luob x_luo vss {5f*cap_scale*wire_scale}
Xsplit3rdn x_rd v_rd vss vss nfet_slvt nfin=192  $ 192 fins: drives 300 um of branch and leaf wire (60 fF), four leaves and the mesh
Xsplit3rdp x_rd v_rd vdd vdd pfet_slvt nfin=240  $ 240 fins: matches the n edge
Rx_rdi x_rd x_rdi {100*res_scale}
Cx_rdia x_rd vss {5f*cap_scale*wire_scale}
Cx_rdib x_rdi vss {5f*cap_scale*wire_scale}
Rx_rdo x_rd x_rdo {100*res_scale}
Cx_rdoa x_rd vss {5f*cap_scale*wire_scale}
Cx_rdob x_rdo vss {5f*cap_scale*wire_scale}
Xsplit3run x_ru v_ru vss vss nfet_slvt nfin=192  $ 192 fins: drives 300 um of branch and leaf wire (60 fF), four leaves and the mesh
Xsplit3rup x_ru v_ru vdd vdd pfet_slvt nfin=240  $ 240 fins: matches the n edge
Rx_rui x_ru x_rui {100*res_scale}
Cx_ruia x_ru vss {5f*cap_scale*wire_scale}
Cx_ruib x_rui vss {5f*cap_scale*wire_scale}
Rx_ruo x_ru x_ruo {100*res_scale}
Cx_ruoa x_ru vss {5f*cap_scale*wire_scale}
Cx_ruob x_ruo vss {5f*cap_scale*wire_scale}

* Tie the level 3 outputs across each row, 200 um
Rx_dtie x_ld x_rd {400*res_scale}
Cx_dtiea x_ld vss {20f*cap_scale*wire_scale}
Cx_dtieb x_rd vss {20f*cap_scale*wire_scale}
Rx_utie x_lu x_ru {400*res_scale}
Cx_utiea x_lu vss {20f*cap_scale*wire_scale}
Cx_utieb x_ru vss {20f*cap_scale*wire_scale}

* Tie the level 3 outputs of each column along the level 2 branches, 200 um
Rx_ltie x_ld x_lu {400*res_scale}
Cx_ltiea x_ld vss {20f*cap_scale*wire_scale}
Cx_ltieb x_lu vss {20f*cap_scale*wire_scale}
Rx_rtie x_rd x_ru {400*res_scale}
Cx_rtiea x_rd vss {20f*cap_scale*wire_scale}
Cx_rtieb x_ru vss {20f*cap_scale*wire_scale}

* Leaf wires
Rleaf0 x_ldi leaf0 {100*res_scale}
Cleaf0a x_ldi vss {5f*cap_scale*wire_scale}
Cleaf0b leaf0 vss {5f*cap_scale*wire_scale}
Rleaf1 x_ldi leaf1 {100*res_scale}
Cleaf1a x_ldi vss {5f*cap_scale*wire_scale}
Cleaf1b leaf1 vss {5f*cap_scale*wire_scale}
Rleaf2 x_ldo leaf2 {100*res_scale}
Cleaf2a x_ldo vss {5f*cap_scale*wire_scale}
Cleaf2b leaf2 vss {5f*cap_scale*wire_scale}
Rleaf3 x_ldo leaf3 {100*res_scale}
Cleaf3a x_ldo vss {5f*cap_scale*wire_scale}
Cleaf3b leaf3 vss {5f*cap_scale*wire_scale}
Rleaf4 x_lui leaf4 {100*res_scale}
Cleaf4a x_lui vss {5f*cap_scale*wire_scale}
Cleaf4b leaf4 vss {5f*cap_scale*wire_scale}
Rleaf5 x_lui leaf5 {100*res_scale}
Cleaf5a x_lui vss {5f*cap_scale*wire_scale}
Cleaf5b leaf5 vss {5f*cap_scale*wire_scale}
Rleaf6 x_luo leaf6 {100*res_scale}
Cleaf6a x_luo vss {5f*cap_scale*wire_scale}
Cleaf6b leaf6 vss {5f*cap_scale*wire_scale}
Rleaf7 x_luo leaf7 {100*res_scale}
Cleaf7a x_luo vss {5f*cap_scale*wire_scale}
Cleaf7b leaf7 vss {5f*cap_scale*wire_scale}
Rleaf8 x_rdi leaf8 {100*res_scale}
Cleaf8a x_rdi vss {5f*cap_scale*wire_scale}
Cleaf8b leaf8 vss {5f*cap_scale*wire_scale}
Rleaf9 x_rdi leaf9 {100*res_scale}
Cleaf9a x_rdi vss {5f*cap_scale*wire_scale}
Cleaf9b leaf9 vss {5f*cap_scale*wire_scale}
Rleaf10 x_rdo leaf10 {100*res_scale}
Cleaf10a x_rdo vss {5f*cap_scale*wire_scale}
Cleaf10b leaf10 vss {5f*cap_scale*wire_scale}
Rleaf11 x_rdo leaf11 {100*res_scale}
Cleaf11a x_rdo vss {5f*cap_scale*wire_scale}
Cleaf11b leaf11 vss {5f*cap_scale*wire_scale}
Rleaf12 x_rui leaf12 {100*res_scale}
Cleaf12a x_rui vss {5f*cap_scale*wire_scale}
Cleaf12b leaf12 vss {5f*cap_scale*wire_scale}
Rleaf13 x_rui leaf13 {100*res_scale}
Cleaf13a x_rui vss {5f*cap_scale*wire_scale}
Cleaf13b leaf13 vss {5f*cap_scale*wire_scale}
Rleaf14 x_ruo leaf14 {100*res_scale}
Cleaf14a x_ruo vss {5f*cap_scale*wire_scale}
Cleaf14b leaf14 vss {5f*cap_scale*wire_scale}
Rleaf15 x_ruo leaf15 {100*res_scale}
Cleaf15a x_ruo vss {5f*cap_scale*wire_scale}
Cleaf15b leaf15 vss {5f*cap_scale*wire_scale}

* Mesh rows
* The leaf wire roots of each row are tied at their 100 um pitch, and the inner leaves of
* the two rows across their 100 um gap, so the level 2 and level 3 mismatch averages over
* the drivers instead of reaching single leaves.
Rrow_do_l x_ldo x_ldi {200*res_scale}
Crow_do_la x_ldo vss {10f*cap_scale*wire_scale}
Crow_do_lb x_ldi vss {10f*cap_scale*wire_scale}
Rrow_dmid x_ldi x_rdi {200*res_scale}
Crow_dmida x_ldi vss {10f*cap_scale*wire_scale}
Crow_dmidb x_rdi vss {10f*cap_scale*wire_scale}
Rrow_do_r x_rdi x_rdo {200*res_scale}
Crow_do_ra x_rdi vss {10f*cap_scale*wire_scale}
Crow_do_rb x_rdo vss {10f*cap_scale*wire_scale}
Rrow_uo_l x_luo x_lui {200*res_scale}
Crow_uo_la x_luo vss {10f*cap_scale*wire_scale}
Crow_uo_lb x_lui vss {10f*cap_scale*wire_scale}
Rrow_umid x_lui x_rui {200*res_scale}
Crow_umida x_lui vss {10f*cap_scale*wire_scale}
Crow_umidb x_rui vss {10f*cap_scale*wire_scale}
Rrow_uo_r x_rui x_ruo {200*res_scale}
Crow_uo_ra x_rui vss {10f*cap_scale*wire_scale}
Crow_uo_rb x_ruo vss {10f*cap_scale*wire_scale}

* Mesh columns
Rcol_li leaf1 leaf5 {200*res_scale}
Ccol_lia leaf1 vss {10f*cap_scale*wire_scale}
Ccol_lib leaf5 vss {10f*cap_scale*wire_scale}
Rcol_lo leaf3 leaf7 {200*res_scale}
Ccol_loa leaf3 vss {10f*cap_scale*wire_scale}
Ccol_lob leaf7 vss {10f*cap_scale*wire_scale}
Rcol_ri leaf9 leaf13 {200*res_scale}
Ccol_ria leaf9 vss {10f*cap_scale*wire_scale}
Ccol_rib leaf13 vss {10f*cap_scale*wire_scale}
Rcol_ro leaf11 leaf15 {200*res_scale}
Ccol_roa leaf11 vss {10f*cap_scale*wire_scale}
Ccol_rob leaf15 vss {10f*cap_scale*wire_scale}

.ends spine
