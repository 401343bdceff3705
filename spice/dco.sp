* Ring DCO

.subckt dco cb0 cb1 cb2 cb3 cb4 fb0 fb1 fb2 fb3 fb4 fb5 fb6 p0 p1 p2 p3 p4 p5 p6 p7 ckv
+ vdd vss

* ring stages
* Each inverter drives the phase that rises 5T/8 after its input, so the eight inverters
* form four differential stages with the crossing in the loop.
Xstage_n0 p5 p0 vss vss nfet nfin=16  $ 16 fins: top band near 7 GHz at tt
Xstage_p0 p5 p0 vdd vdd pfet nfin=16  $ 16 fins: pull-up as strong as the pull-down
Xstage_n1 p6 p1 vss vss nfet nfin=16  $ 16 fins: top band near 7 GHz at tt
Xstage_p1 p6 p1 vdd vdd pfet nfin=16  $ 16 fins: pull-up as strong as the pull-down
Xstage_n2 p7 p2 vss vss nfet nfin=16  $ 16 fins: top band near 7 GHz at tt
Xstage_p2 p7 p2 vdd vdd pfet nfin=16  $ 16 fins: pull-up as strong as the pull-down
Xstage_n3 p0 p3 vss vss nfet nfin=16  $ 16 fins: top band near 7 GHz at tt
Xstage_p3 p0 p3 vdd vdd pfet nfin=16  $ 16 fins: pull-up as strong as the pull-down
Xstage_n4 p1 p4 vss vss nfet nfin=16  $ 16 fins: top band near 7 GHz at tt
Xstage_p4 p1 p4 vdd vdd pfet nfin=16  $ 16 fins: pull-up as strong as the pull-down
Xstage_n5 p2 p5 vss vss nfet nfin=16  $ 16 fins: top band near 7 GHz at tt
Xstage_p5 p2 p5 vdd vdd pfet nfin=16  $ 16 fins: pull-up as strong as the pull-down
Xstage_n6 p3 p6 vss vss nfet nfin=16  $ 16 fins: top band near 7 GHz at tt
Xstage_p6 p3 p6 vdd vdd pfet nfin=16  $ 16 fins: pull-up as strong as the pull-down
Xstage_n7 p4 p7 vss vss nfet nfin=16  $ 16 fins: top band near 7 GHz at tt
Xstage_p7 p4 p7 vdd vdd pfet nfin=16  $ 16 fins: pull-up as strong as the pull-down

* cross-coupled pairs
* Nearly as strong as a stage, so the ring leaves the latched common-mode state from
* any start, also at ff and -40 C with every bank bit low.
Xlatch_n0 p4 p0 vss vss nfet nfin=14  $ 14 fins: holds p0 against p4
Xlatch_p0 p4 p0 vdd vdd pfet nfin=14  $ 14 fins: holds p0 against p4
Xlatch_n1 p5 p1 vss vss nfet nfin=14  $ 14 fins: holds p1 against p5
Xlatch_p1 p5 p1 vdd vdd pfet nfin=14  $ 14 fins: holds p1 against p5
Xlatch_n2 p6 p2 vss vss nfet nfin=14  $ 14 fins: holds p2 against p6
Xlatch_p2 p6 p2 vdd vdd pfet nfin=14  $ 14 fins: holds p2 against p6
Xlatch_n3 p7 p3 vss vss nfet nfin=14  $ 14 fins: holds p3 against p7
Xlatch_p3 p7 p3 vdd vdd pfet nfin=14  $ 14 fins: holds p3 against p7
Xlatch_n4 p0 p4 vss vss nfet nfin=14  $ 14 fins: holds p4 against p0
Xlatch_p4 p0 p4 vdd vdd pfet nfin=14  $ 14 fins: holds p4 against p0
Xlatch_n5 p1 p5 vss vss nfet nfin=14  $ 14 fins: holds p5 against p1
Xlatch_p5 p1 p5 vdd vdd pfet nfin=14  $ 14 fins: holds p5 against p1
Xlatch_n6 p2 p6 vss vss nfet nfin=14  $ 14 fins: holds p6 against p2
Xlatch_p6 p2 p6 vdd vdd pfet nfin=14  $ 14 fins: holds p6 against p2
Xlatch_n7 p3 p7 vss vss nfet nfin=14  $ 14 fins: holds p7 against p3
Xlatch_p7 p3 p7 vdd vdd pfet nfin=14  $ 14 fins: holds p7 against p3

* coarse bank
* Ideal capacitors behind nfet switches on every phase. Each bit is sized with its own
* switch and the 0.15 fF on its node, so the switched steps stay binary.
Ccoarse0_0 p0 coarse0_0 {2.68f*cap_scale}  $ 2.68 fF: weight 1 after its switch and node
Xcoarse0_0 coarse0_0 cb0 vss vss nfet nfin=3  $ 3 fins: one for each 0.9 fF keeps the switch fast
Ccoarse0_1 p1 coarse0_1 {2.68f*cap_scale}  $ 2.68 fF: weight 1 after its switch and node
Xcoarse0_1 coarse0_1 cb0 vss vss nfet nfin=3  $ 3 fins: one for each 0.9 fF keeps the switch fast
Ccoarse0_2 p2 coarse0_2 {2.68f*cap_scale}  $ 2.68 fF: weight 1 after its switch and node
Xcoarse0_2 coarse0_2 cb0 vss vss nfet nfin=3  $ 3 fins: one for each 0.9 fF keeps the switch fast
Ccoarse0_3 p3 coarse0_3 {2.68f*cap_scale}  $ 2.68 fF: weight 1 after its switch and node
Xcoarse0_3 coarse0_3 cb0 vss vss nfet nfin=3  $ 3 fins: one for each 0.9 fF keeps the switch fast
Ccoarse0_4 p4 coarse0_4 {2.68f*cap_scale}  $ 2.68 fF: weight 1 after its switch and node
Xcoarse0_4 coarse0_4 cb0 vss vss nfet nfin=3  $ 3 fins: one for each 0.9 fF keeps the switch fast
Ccoarse0_5 p5 coarse0_5 {2.68f*cap_scale}  $ 2.68 fF: weight 1 after its switch and node
Xcoarse0_5 coarse0_5 cb0 vss vss nfet nfin=3  $ 3 fins: one for each 0.9 fF keeps the switch fast
Ccoarse0_6 p6 coarse0_6 {2.68f*cap_scale}  $ 2.68 fF: weight 1 after its switch and node
Xcoarse0_6 coarse0_6 cb0 vss vss nfet nfin=3  $ 3 fins: one for each 0.9 fF keeps the switch fast
Ccoarse0_7 p7 coarse0_7 {2.68f*cap_scale}  $ 2.68 fF: weight 1 after its switch and node
Xcoarse0_7 coarse0_7 cb0 vss vss nfet nfin=3  $ 3 fins: one for each 0.9 fF keeps the switch fast
Ccoarse1_0 p0 coarse1_0 {5.23f*cap_scale}  $ 5.23 fF: weight 2 after its switch and node
Xcoarse1_0 coarse1_0 cb1 vss vss nfet nfin=6  $ 6 fins: one for each 0.9 fF keeps the switch fast
Ccoarse1_1 p1 coarse1_1 {5.23f*cap_scale}  $ 5.23 fF: weight 2 after its switch and node
Xcoarse1_1 coarse1_1 cb1 vss vss nfet nfin=6  $ 6 fins: one for each 0.9 fF keeps the switch fast
Ccoarse1_2 p2 coarse1_2 {5.23f*cap_scale}  $ 5.23 fF: weight 2 after its switch and node
Xcoarse1_2 coarse1_2 cb1 vss vss nfet nfin=6  $ 6 fins: one for each 0.9 fF keeps the switch fast
Ccoarse1_3 p3 coarse1_3 {5.23f*cap_scale}  $ 5.23 fF: weight 2 after its switch and node
Xcoarse1_3 coarse1_3 cb1 vss vss nfet nfin=6  $ 6 fins: one for each 0.9 fF keeps the switch fast
Ccoarse1_4 p4 coarse1_4 {5.23f*cap_scale}  $ 5.23 fF: weight 2 after its switch and node
Xcoarse1_4 coarse1_4 cb1 vss vss nfet nfin=6  $ 6 fins: one for each 0.9 fF keeps the switch fast
Ccoarse1_5 p5 coarse1_5 {5.23f*cap_scale}  $ 5.23 fF: weight 2 after its switch and node
Xcoarse1_5 coarse1_5 cb1 vss vss nfet nfin=6  $ 6 fins: one for each 0.9 fF keeps the switch fast
Ccoarse1_6 p6 coarse1_6 {5.23f*cap_scale}  $ 5.23 fF: weight 2 after its switch and node
Xcoarse1_6 coarse1_6 cb1 vss vss nfet nfin=6  $ 6 fins: one for each 0.9 fF keeps the switch fast
Ccoarse1_7 p7 coarse1_7 {5.23f*cap_scale}  $ 5.23 fF: weight 2 after its switch and node
Xcoarse1_7 coarse1_7 cb1 vss vss nfet nfin=6  $ 6 fins: one for each 0.9 fF keeps the switch fast
Ccoarse2_0 p0 coarse2_0 {10.33f*cap_scale}  $ 10.33 fF: weight 4 after its switch and node
Xcoarse2_0 coarse2_0 cb2 vss vss nfet nfin=12  $ 12 fins: one for each 0.9 fF keeps the switch fast
Ccoarse2_1 p1 coarse2_1 {10.33f*cap_scale}  $ 10.33 fF: weight 4 after its switch and node
Xcoarse2_1 coarse2_1 cb2 vss vss nfet nfin=12  $ 12 fins: one for each 0.9 fF keeps the switch fast
Ccoarse2_2 p2 coarse2_2 {10.33f*cap_scale}  $ 10.33 fF: weight 4 after its switch and node
Xcoarse2_2 coarse2_2 cb2 vss vss nfet nfin=12  $ 12 fins: one for each 0.9 fF keeps the switch fast
Ccoarse2_3 p3 coarse2_3 {10.33f*cap_scale}  $ 10.33 fF: weight 4 after its switch and node
Xcoarse2_3 coarse2_3 cb2 vss vss nfet nfin=12  $ 12 fins: one for each 0.9 fF keeps the switch fast
Ccoarse2_4 p4 coarse2_4 {10.33f*cap_scale}  $ 10.33 fF: weight 4 after its switch and node
Xcoarse2_4 coarse2_4 cb2 vss vss nfet nfin=12  $ 12 fins: one for each 0.9 fF keeps the switch fast
Ccoarse2_5 p5 coarse2_5 {10.33f*cap_scale}  $ 10.33 fF: weight 4 after its switch and node
Xcoarse2_5 coarse2_5 cb2 vss vss nfet nfin=12  $ 12 fins: one for each 0.9 fF keeps the switch fast
Ccoarse2_6 p6 coarse2_6 {10.33f*cap_scale}  $ 10.33 fF: weight 4 after its switch and node
Xcoarse2_6 coarse2_6 cb2 vss vss nfet nfin=12  $ 12 fins: one for each 0.9 fF keeps the switch fast
Ccoarse2_7 p7 coarse2_7 {10.33f*cap_scale}  $ 10.33 fF: weight 4 after its switch and node
Xcoarse2_7 coarse2_7 cb2 vss vss nfet nfin=12  $ 12 fins: one for each 0.9 fF keeps the switch fast
Ccoarse3_0 p0 coarse3_0 {20.5f*cap_scale}  $ 20.5 fF: weight 8 after its switch and node
Xcoarse3_0 coarse3_0 cb3 vss vss nfet nfin=24  $ 24 fins: one for each 0.9 fF keeps the switch fast
Ccoarse3_1 p1 coarse3_1 {20.5f*cap_scale}  $ 20.5 fF: weight 8 after its switch and node
Xcoarse3_1 coarse3_1 cb3 vss vss nfet nfin=24  $ 24 fins: one for each 0.9 fF keeps the switch fast
Ccoarse3_2 p2 coarse3_2 {20.5f*cap_scale}  $ 20.5 fF: weight 8 after its switch and node
Xcoarse3_2 coarse3_2 cb3 vss vss nfet nfin=24  $ 24 fins: one for each 0.9 fF keeps the switch fast
Ccoarse3_3 p3 coarse3_3 {20.5f*cap_scale}  $ 20.5 fF: weight 8 after its switch and node
Xcoarse3_3 coarse3_3 cb3 vss vss nfet nfin=24  $ 24 fins: one for each 0.9 fF keeps the switch fast
Ccoarse3_4 p4 coarse3_4 {20.5f*cap_scale}  $ 20.5 fF: weight 8 after its switch and node
Xcoarse3_4 coarse3_4 cb3 vss vss nfet nfin=24  $ 24 fins: one for each 0.9 fF keeps the switch fast
Ccoarse3_5 p5 coarse3_5 {20.5f*cap_scale}  $ 20.5 fF: weight 8 after its switch and node
Xcoarse3_5 coarse3_5 cb3 vss vss nfet nfin=24  $ 24 fins: one for each 0.9 fF keeps the switch fast
Ccoarse3_6 p6 coarse3_6 {20.5f*cap_scale}  $ 20.5 fF: weight 8 after its switch and node
Xcoarse3_6 coarse3_6 cb3 vss vss nfet nfin=24  $ 24 fins: one for each 0.9 fF keeps the switch fast
Ccoarse3_7 p7 coarse3_7 {20.5f*cap_scale}  $ 20.5 fF: weight 8 after its switch and node
Xcoarse3_7 coarse3_7 cb3 vss vss nfet nfin=24  $ 24 fins: one for each 0.9 fF keeps the switch fast
Ccoarse4_0 p0 coarse4_0 {40.85f*cap_scale}  $ 40.85 fF: weight 16 after its switch and node
Xcoarse4_0 coarse4_0 cb4 vss vss nfet nfin=48  $ 48 fins: one for each 0.9 fF keeps the switch fast
Ccoarse4_1 p1 coarse4_1 {40.85f*cap_scale}  $ 40.85 fF: weight 16 after its switch and node
Xcoarse4_1 coarse4_1 cb4 vss vss nfet nfin=48  $ 48 fins: one for each 0.9 fF keeps the switch fast
Ccoarse4_2 p2 coarse4_2 {40.85f*cap_scale}  $ 40.85 fF: weight 16 after its switch and node
Xcoarse4_2 coarse4_2 cb4 vss vss nfet nfin=48  $ 48 fins: one for each 0.9 fF keeps the switch fast
Ccoarse4_3 p3 coarse4_3 {40.85f*cap_scale}  $ 40.85 fF: weight 16 after its switch and node
Xcoarse4_3 coarse4_3 cb4 vss vss nfet nfin=48  $ 48 fins: one for each 0.9 fF keeps the switch fast
Ccoarse4_4 p4 coarse4_4 {40.85f*cap_scale}  $ 40.85 fF: weight 16 after its switch and node
Xcoarse4_4 coarse4_4 cb4 vss vss nfet nfin=48  $ 48 fins: one for each 0.9 fF keeps the switch fast
Ccoarse4_5 p5 coarse4_5 {40.85f*cap_scale}  $ 40.85 fF: weight 16 after its switch and node
Xcoarse4_5 coarse4_5 cb4 vss vss nfet nfin=48  $ 48 fins: one for each 0.9 fF keeps the switch fast
Ccoarse4_6 p6 coarse4_6 {40.85f*cap_scale}  $ 40.85 fF: weight 16 after its switch and node
Xcoarse4_6 coarse4_6 cb4 vss vss nfet nfin=48  $ 48 fins: one for each 0.9 fF keeps the switch fast
Ccoarse4_7 p7 coarse4_7 {40.85f*cap_scale}  $ 40.85 fF: weight 16 after its switch and node
Xcoarse4_7 coarse4_7 cb4 vss vss nfet nfin=48  $ 48 fins: one for each 0.9 fF keeps the switch fast

* fine bank
* The three smallest bits sit on one, two and four phases, the rest on every phase.
* A fine cell is small against its switch and node, so its capacitor is larger than
* its weight alone would give.
Cfine0_6 p6 fine0_6 {0.331f*cap_scale}  $ 0.331 fF: weight 1 after its switch and node
Xfine0_6 fine0_6 fb0 vss vss nfet nfin=1  $ 1 fin: the smallest switch
Cfine1_0 p0 fine1_0 {0.331f*cap_scale}  $ 0.331 fF: weight 2 after its switch and node
Xfine1_0 fine1_0 fb1 vss vss nfet nfin=1  $ 1 fin: the smallest switch
Cfine1_4 p4 fine1_4 {0.331f*cap_scale}  $ 0.331 fF: weight 2 after its switch and node
Xfine1_4 fine1_4 fb1 vss vss nfet nfin=1  $ 1 fin: the smallest switch
Cfine2_1 p1 fine2_1 {0.331f*cap_scale}  $ 0.331 fF: weight 4 after its switch and node
Xfine2_1 fine2_1 fb2 vss vss nfet nfin=1  $ 1 fin: the smallest switch
Cfine2_3 p3 fine2_3 {0.331f*cap_scale}  $ 0.331 fF: weight 4 after its switch and node
Xfine2_3 fine2_3 fb2 vss vss nfet nfin=1  $ 1 fin: the smallest switch
Cfine2_5 p5 fine2_5 {0.331f*cap_scale}  $ 0.331 fF: weight 4 after its switch and node
Xfine2_5 fine2_5 fb2 vss vss nfet nfin=1  $ 1 fin: the smallest switch
Cfine2_7 p7 fine2_7 {0.331f*cap_scale}  $ 0.331 fF: weight 4 after its switch and node
Xfine2_7 fine2_7 fb2 vss vss nfet nfin=1  $ 1 fin: the smallest switch
Cfine3_0 p0 fine3_0 {0.331f*cap_scale}  $ 0.331 fF: weight 8 after its switch and node
Xfine3_0 fine3_0 fb3 vss vss nfet nfin=1  $ 1 fin: the smallest switch
Cfine3_1 p1 fine3_1 {0.331f*cap_scale}  $ 0.331 fF: weight 8 after its switch and node
Xfine3_1 fine3_1 fb3 vss vss nfet nfin=1  $ 1 fin: the smallest switch
Cfine3_2 p2 fine3_2 {0.331f*cap_scale}  $ 0.331 fF: weight 8 after its switch and node
Xfine3_2 fine3_2 fb3 vss vss nfet nfin=1  $ 1 fin: the smallest switch
Cfine3_3 p3 fine3_3 {0.331f*cap_scale}  $ 0.331 fF: weight 8 after its switch and node
Xfine3_3 fine3_3 fb3 vss vss nfet nfin=1  $ 1 fin: the smallest switch
Cfine3_4 p4 fine3_4 {0.331f*cap_scale}  $ 0.331 fF: weight 8 after its switch and node
Xfine3_4 fine3_4 fb3 vss vss nfet nfin=1  $ 1 fin: the smallest switch
Cfine3_5 p5 fine3_5 {0.331f*cap_scale}  $ 0.331 fF: weight 8 after its switch and node
Xfine3_5 fine3_5 fb3 vss vss nfet nfin=1  $ 1 fin: the smallest switch
Cfine3_6 p6 fine3_6 {0.331f*cap_scale}  $ 0.331 fF: weight 8 after its switch and node
Xfine3_6 fine3_6 fb3 vss vss nfet nfin=1  $ 1 fin: the smallest switch
Cfine3_7 p7 fine3_7 {0.331f*cap_scale}  $ 0.331 fF: weight 8 after its switch and node
Xfine3_7 fine3_7 fb3 vss vss nfet nfin=1  $ 1 fin: the smallest switch
Cfine4_0 p0 fine4_0 {0.587f*cap_scale}  $ 0.587 fF: weight 16 after its switch and node
Xfine4_0 fine4_0 fb4 vss vss nfet nfin=2  $ 2 fins: 2 unit cells in one
Cfine4_1 p1 fine4_1 {0.587f*cap_scale}  $ 0.587 fF: weight 16 after its switch and node
Xfine4_1 fine4_1 fb4 vss vss nfet nfin=2  $ 2 fins: 2 unit cells in one
Cfine4_2 p2 fine4_2 {0.587f*cap_scale}  $ 0.587 fF: weight 16 after its switch and node
Xfine4_2 fine4_2 fb4 vss vss nfet nfin=2  $ 2 fins: 2 unit cells in one
Cfine4_3 p3 fine4_3 {0.587f*cap_scale}  $ 0.587 fF: weight 16 after its switch and node
Xfine4_3 fine4_3 fb4 vss vss nfet nfin=2  $ 2 fins: 2 unit cells in one
Cfine4_4 p4 fine4_4 {0.587f*cap_scale}  $ 0.587 fF: weight 16 after its switch and node
Xfine4_4 fine4_4 fb4 vss vss nfet nfin=2  $ 2 fins: 2 unit cells in one
Cfine4_5 p5 fine4_5 {0.587f*cap_scale}  $ 0.587 fF: weight 16 after its switch and node
Xfine4_5 fine4_5 fb4 vss vss nfet nfin=2  $ 2 fins: 2 unit cells in one
Cfine4_6 p6 fine4_6 {0.587f*cap_scale}  $ 0.587 fF: weight 16 after its switch and node
Xfine4_6 fine4_6 fb4 vss vss nfet nfin=2  $ 2 fins: 2 unit cells in one
Cfine4_7 p7 fine4_7 {0.587f*cap_scale}  $ 0.587 fF: weight 16 after its switch and node
Xfine4_7 fine4_7 fb4 vss vss nfet nfin=2  $ 2 fins: 2 unit cells in one
Cfine5_0 p0 fine5_0 {1.083f*cap_scale}  $ 1.083 fF: weight 32 after its switch and node
Xfine5_0 fine5_0 fb5 vss vss nfet nfin=4  $ 4 fins: 4 unit cells in one
Cfine5_1 p1 fine5_1 {1.083f*cap_scale}  $ 1.083 fF: weight 32 after its switch and node
Xfine5_1 fine5_1 fb5 vss vss nfet nfin=4  $ 4 fins: 4 unit cells in one
Cfine5_2 p2 fine5_2 {1.083f*cap_scale}  $ 1.083 fF: weight 32 after its switch and node
Xfine5_2 fine5_2 fb5 vss vss nfet nfin=4  $ 4 fins: 4 unit cells in one
Cfine5_3 p3 fine5_3 {1.083f*cap_scale}  $ 1.083 fF: weight 32 after its switch and node
Xfine5_3 fine5_3 fb5 vss vss nfet nfin=4  $ 4 fins: 4 unit cells in one
Cfine5_4 p4 fine5_4 {1.083f*cap_scale}  $ 1.083 fF: weight 32 after its switch and node
Xfine5_4 fine5_4 fb5 vss vss nfet nfin=4  $ 4 fins: 4 unit cells in one
Cfine5_5 p5 fine5_5 {1.083f*cap_scale}  $ 1.083 fF: weight 32 after its switch and node
Xfine5_5 fine5_5 fb5 vss vss nfet nfin=4  $ 4 fins: 4 unit cells in one
Cfine5_6 p6 fine5_6 {1.083f*cap_scale}  $ 1.083 fF: weight 32 after its switch and node
Xfine5_6 fine5_6 fb5 vss vss nfet nfin=4  $ 4 fins: 4 unit cells in one
Cfine5_7 p7 fine5_7 {1.083f*cap_scale}  $ 1.083 fF: weight 32 after its switch and node
Xfine5_7 fine5_7 fb5 vss vss nfet nfin=4  $ 4 fins: 4 unit cells in one
Cfine6_0 p0 fine6_0 {2.064f*cap_scale}  $ 2.064 fF: weight 64 after its switch and node
Xfine6_0 fine6_0 fb6 vss vss nfet nfin=8  $ 8 fins: 8 unit cells in one
Cfine6_1 p1 fine6_1 {2.064f*cap_scale}  $ 2.064 fF: weight 64 after its switch and node
Xfine6_1 fine6_1 fb6 vss vss nfet nfin=8  $ 8 fins: 8 unit cells in one
Cfine6_2 p2 fine6_2 {2.064f*cap_scale}  $ 2.064 fF: weight 64 after its switch and node
Xfine6_2 fine6_2 fb6 vss vss nfet nfin=8  $ 8 fins: 8 unit cells in one
Cfine6_3 p3 fine6_3 {2.064f*cap_scale}  $ 2.064 fF: weight 64 after its switch and node
Xfine6_3 fine6_3 fb6 vss vss nfet nfin=8  $ 8 fins: 8 unit cells in one
Cfine6_4 p4 fine6_4 {2.064f*cap_scale}  $ 2.064 fF: weight 64 after its switch and node
Xfine6_4 fine6_4 fb6 vss vss nfet nfin=8  $ 8 fins: 8 unit cells in one
Cfine6_5 p5 fine6_5 {2.064f*cap_scale}  $ 2.064 fF: weight 64 after its switch and node
Xfine6_5 fine6_5 fb6 vss vss nfet nfin=8  $ 8 fins: 8 unit cells in one
Cfine6_6 p6 fine6_6 {2.064f*cap_scale}  $ 2.064 fF: weight 64 after its switch and node
Xfine6_6 fine6_6 fb6 vss vss nfet nfin=8  $ 8 fins: 8 unit cells in one
Cfine6_7 p7 fine6_7 {2.064f*cap_scale}  $ 2.064 fF: weight 64 after its switch and node
Xfine6_7 fine6_7 fb6 vss vss nfet nfin=8  $ 8 fins: 8 unit cells in one

* ckv buffer
* p0 and p4 drive two buffer halves with cross-coupled keepers, so the output edges
* follow the crossings of the complementary phases and the duty stays at 50% when
* the pull-up to pull-down ratio moves with the corner. nb drives ckv, na a dummy.
* The stages after the first are slvt, because the duty error from threshold mismatch
* grows with the edge time, which rvt at ss and 125 C nearly doubles.
Xbuffer_n1a ma p0 vss vss nfet nfin=4  $ 4 fins: light load on the ring
Xbuffer_p1a ma p0 vdd vdd pfet nfin=4  $ 4 fins: light load on the ring
Xbuffer_n1b mb p4 vss vss nfet nfin=4  $ 4 fins: matches the p0 half
Xbuffer_p1b mb p4 vdd vdd pfet nfin=4  $ 4 fins: matches the p0 half
Xkeep_n1a mb ma vss vss nfet nfin=1  $ 1 fin: holds the crossing with little load on ma
Xkeep_p1a mb ma vdd vdd pfet nfin=1  $ 1 fin: holds the crossing with little load on ma
Xkeep_n1b ma mb vss vss nfet nfin=1  $ 1 fin: holds the crossing with little load on mb
Xkeep_p1b ma mb vdd vdd pfet nfin=1  $ 1 fin: holds the crossing with little load on mb
Xbuffer_n2a na ma vss vss nfet_slvt nfin=4  $ 4 fins: fan-out of four into the last stage
Xbuffer_p2a na ma vdd vdd pfet_slvt nfin=4  $ 4 fins: fan-out of four into the last stage
Xbuffer_n2b nb mb vss vss nfet_slvt nfin=4  $ 4 fins: matches the other half
Xbuffer_p2b nb mb vdd vdd pfet_slvt nfin=4  $ 4 fins: matches the other half
Xkeep_n2a nb na vss vss nfet_slvt nfin=2  $ 2 fins: half a buffer stage
Xkeep_p2a nb na vdd vdd pfet_slvt nfin=2  $ 2 fins: half a buffer stage
Xkeep_n2b na nb vss vss nfet_slvt nfin=2  $ 2 fins: half a buffer stage
Xkeep_p2b na nb vdd vdd pfet_slvt nfin=2  $ 2 fins: half a buffer stage
Xbuffer_n3 ckv nb vss vss nfet_slvt nfin=16  $ 16 fins: edges near 12 ps at ss into the ckv load
Xbuffer_p3 ckv nb vdd vdd pfet_slvt nfin=16  $ 16 fins: edges near 12 ps at ss into the ckv load
Xdummy_n3 ckv_dummy na vss vss nfet_slvt nfin=16  $ 16 fins: same load on na as on nb
Xdummy_p3 ckv_dummy na vdd vdd pfet_slvt nfin=16  $ 16 fins: same load on na as on nb
Cdummy ckv_dummy vss {6f*cap_scale*wire_scale}  $ 6 fF: about the load on ckv

* local wiring
Cwire_p0 p0 vss {0.15f*cap_scale*wire_scale}
Cwire_p1 p1 vss {0.15f*cap_scale*wire_scale}
Cwire_p2 p2 vss {0.15f*cap_scale*wire_scale}
Cwire_p3 p3 vss {0.15f*cap_scale*wire_scale}
Cwire_p4 p4 vss {0.15f*cap_scale*wire_scale}
Cwire_p5 p5 vss {0.15f*cap_scale*wire_scale}
Cwire_p6 p6 vss {0.15f*cap_scale*wire_scale}
Cwire_p7 p7 vss {0.15f*cap_scale*wire_scale}
Cwire_ma ma vss {0.15f*cap_scale*wire_scale}
Cwire_mb mb vss {0.15f*cap_scale*wire_scale}
Cwire_na na vss {0.15f*cap_scale*wire_scale}
Cwire_nb nb vss {0.15f*cap_scale*wire_scale}
Cwire_ckv ckv vss {0.15f*cap_scale*wire_scale}
Cwire_ckv_dummy ckv_dummy vss {0.15f*cap_scale*wire_scale}
Cwire_coarse0_0 coarse0_0 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse0_1 coarse0_1 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse0_2 coarse0_2 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse0_3 coarse0_3 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse0_4 coarse0_4 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse0_5 coarse0_5 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse0_6 coarse0_6 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse0_7 coarse0_7 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse1_0 coarse1_0 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse1_1 coarse1_1 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse1_2 coarse1_2 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse1_3 coarse1_3 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse1_4 coarse1_4 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse1_5 coarse1_5 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse1_6 coarse1_6 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse1_7 coarse1_7 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse2_0 coarse2_0 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse2_1 coarse2_1 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse2_2 coarse2_2 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse2_3 coarse2_3 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse2_4 coarse2_4 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse2_5 coarse2_5 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse2_6 coarse2_6 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse2_7 coarse2_7 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse3_0 coarse3_0 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse3_1 coarse3_1 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse3_2 coarse3_2 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse3_3 coarse3_3 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse3_4 coarse3_4 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse3_5 coarse3_5 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse3_6 coarse3_6 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse3_7 coarse3_7 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse4_0 coarse4_0 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse4_1 coarse4_1 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse4_2 coarse4_2 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse4_3 coarse4_3 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse4_4 coarse4_4 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse4_5 coarse4_5 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse4_6 coarse4_6 vss {0.15f*cap_scale*wire_scale}
Cwire_coarse4_7 coarse4_7 vss {0.15f*cap_scale*wire_scale}
Cwire_fine0_6 fine0_6 vss {0.15f*cap_scale*wire_scale}
Cwire_fine1_0 fine1_0 vss {0.15f*cap_scale*wire_scale}
Cwire_fine1_4 fine1_4 vss {0.15f*cap_scale*wire_scale}
Cwire_fine2_1 fine2_1 vss {0.15f*cap_scale*wire_scale}
Cwire_fine2_3 fine2_3 vss {0.15f*cap_scale*wire_scale}
Cwire_fine2_5 fine2_5 vss {0.15f*cap_scale*wire_scale}
Cwire_fine2_7 fine2_7 vss {0.15f*cap_scale*wire_scale}
Cwire_fine3_0 fine3_0 vss {0.15f*cap_scale*wire_scale}
Cwire_fine3_1 fine3_1 vss {0.15f*cap_scale*wire_scale}
Cwire_fine3_2 fine3_2 vss {0.15f*cap_scale*wire_scale}
Cwire_fine3_3 fine3_3 vss {0.15f*cap_scale*wire_scale}
Cwire_fine3_4 fine3_4 vss {0.15f*cap_scale*wire_scale}
Cwire_fine3_5 fine3_5 vss {0.15f*cap_scale*wire_scale}
Cwire_fine3_6 fine3_6 vss {0.15f*cap_scale*wire_scale}
Cwire_fine3_7 fine3_7 vss {0.15f*cap_scale*wire_scale}
Cwire_fine4_0 fine4_0 vss {0.15f*cap_scale*wire_scale}
Cwire_fine4_1 fine4_1 vss {0.15f*cap_scale*wire_scale}
Cwire_fine4_2 fine4_2 vss {0.15f*cap_scale*wire_scale}
Cwire_fine4_3 fine4_3 vss {0.15f*cap_scale*wire_scale}
Cwire_fine4_4 fine4_4 vss {0.15f*cap_scale*wire_scale}
Cwire_fine4_5 fine4_5 vss {0.15f*cap_scale*wire_scale}
Cwire_fine4_6 fine4_6 vss {0.15f*cap_scale*wire_scale}
Cwire_fine4_7 fine4_7 vss {0.15f*cap_scale*wire_scale}
Cwire_fine5_0 fine5_0 vss {0.15f*cap_scale*wire_scale}
Cwire_fine5_1 fine5_1 vss {0.15f*cap_scale*wire_scale}
Cwire_fine5_2 fine5_2 vss {0.15f*cap_scale*wire_scale}
Cwire_fine5_3 fine5_3 vss {0.15f*cap_scale*wire_scale}
Cwire_fine5_4 fine5_4 vss {0.15f*cap_scale*wire_scale}
Cwire_fine5_5 fine5_5 vss {0.15f*cap_scale*wire_scale}
Cwire_fine5_6 fine5_6 vss {0.15f*cap_scale*wire_scale}
Cwire_fine5_7 fine5_7 vss {0.15f*cap_scale*wire_scale}
Cwire_fine6_0 fine6_0 vss {0.15f*cap_scale*wire_scale}
Cwire_fine6_1 fine6_1 vss {0.15f*cap_scale*wire_scale}
Cwire_fine6_2 fine6_2 vss {0.15f*cap_scale*wire_scale}
Cwire_fine6_3 fine6_3 vss {0.15f*cap_scale*wire_scale}
Cwire_fine6_4 fine6_4 vss {0.15f*cap_scale*wire_scale}
Cwire_fine6_5 fine6_5 vss {0.15f*cap_scale*wire_scale}
Cwire_fine6_6 fine6_6 vss {0.15f*cap_scale*wire_scale}
Cwire_fine6_7 fine6_7 vss {0.15f*cap_scale*wire_scale}
.ends dco
