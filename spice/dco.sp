* Ring DCO

.subckt dco cb0 cb1 cb2 cb3 cb4 fb0 fb1 fb2 fb3 fb4 fb5 fb6 p0 p1 p2 p3 p4 p5 p6 p7 ckv
+ vdd vss

* ring stages
* Each inverter drives the phase that rises 5T/8 after its input, so the eight inverters
* form four differential stages with the crossing in the loop.
Xstage_n0 p5 p0 vss vss nfet nfin=16  $ 16 fins: about 6.7 GHz at tt into the empty banks
Xstage_p0 p5 p0 vdd vdd pfet nfin=16  $ 16 fins: rvt pull-up as strong as the pull-down
Xstage_n1 p6 p1 vss vss nfet nfin=16  $ 16 fins: matches the pull-up
Xstage_p1 p6 p1 vdd vdd pfet nfin=16  $ 16 fins: rvt pull-up as strong as the pull-down
Xstage_n2 p7 p2 vss vss nfet nfin=16  $ 16 fins: matches the pull-up
Xstage_p2 p7 p2 vdd vdd pfet nfin=16  $ 16 fins: rvt pull-up as strong as the pull-down
Xstage_n3 p0 p3 vss vss nfet nfin=16  $ 16 fins: matches the pull-up
Xstage_p3 p0 p3 vdd vdd pfet nfin=16  $ 16 fins: rvt pull-up as strong as the pull-down
Xstage_n4 p1 p4 vss vss nfet nfin=16  $ 16 fins: matches the pull-up
Xstage_p4 p1 p4 vdd vdd pfet nfin=16  $ 16 fins: rvt pull-up as strong as the pull-down
Xstage_n5 p2 p5 vss vss nfet nfin=16  $ 16 fins: matches the pull-up
Xstage_p5 p2 p5 vdd vdd pfet nfin=16  $ 16 fins: rvt pull-up as strong as the pull-down
Xstage_n6 p3 p6 vss vss nfet nfin=16  $ 16 fins: matches the pull-up
Xstage_p6 p3 p6 vdd vdd pfet nfin=16  $ 16 fins: rvt pull-up as strong as the pull-down
Xstage_n7 p4 p7 vss vss nfet nfin=16  $ 16 fins: matches the pull-up
Xstage_p7 p4 p7 vdd vdd pfet nfin=16  $ 16 fins: rvt pull-up as strong as the pull-down

* cross-coupled pairs
* At three quarters of the stage strength the pairs hold p(k) and p(k+4) apart. At half
* strength the latched common-mode state of the eight-inverter loop held at ff and -40 C.
Xlatch_n0 p4 p0 vss vss nfet nfin=12  $ 12 fins: three quarters of a stage
Xlatch_p0 p4 p0 vdd vdd pfet nfin=12  $ 12 fins: three quarters of a stage
Xlatch_n4 p0 p4 vss vss nfet nfin=12  $ 12 fins: three quarters of a stage
Xlatch_p4 p0 p4 vdd vdd pfet nfin=12  $ 12 fins: three quarters of a stage
Xlatch_n1 p5 p1 vss vss nfet nfin=12  $ 12 fins: three quarters of a stage
Xlatch_p1 p5 p1 vdd vdd pfet nfin=12  $ 12 fins: three quarters of a stage
Xlatch_n5 p1 p5 vss vss nfet nfin=12  $ 12 fins: three quarters of a stage
Xlatch_p5 p1 p5 vdd vdd pfet nfin=12  $ 12 fins: three quarters of a stage
Xlatch_n2 p6 p2 vss vss nfet nfin=12  $ 12 fins: three quarters of a stage
Xlatch_p2 p6 p2 vdd vdd pfet nfin=12  $ 12 fins: three quarters of a stage
Xlatch_n6 p2 p6 vss vss nfet nfin=12  $ 12 fins: three quarters of a stage
Xlatch_p6 p2 p6 vdd vdd pfet nfin=12  $ 12 fins: three quarters of a stage
Xlatch_n3 p7 p3 vss vss nfet nfin=12  $ 12 fins: three quarters of a stage
Xlatch_p3 p7 p3 vdd vdd pfet nfin=12  $ 12 fins: three quarters of a stage
Xlatch_n7 p3 p7 vss vss nfet nfin=12  $ 12 fins: three quarters of a stage
Xlatch_p7 p3 p7 vdd vdd pfet nfin=12  $ 12 fins: three quarters of a stage

* coarse bank
* The varactors are pfets with gate on the phase and source and drain on the bit line.
* A high bit inverts the channel for the low half of the swing, which adds load and
* slows the ring. The 200 nm gate gives an on to off ratio near ten.
Xcoarse0_0 cb0 p0 cb0 vdd pfet nfin=8 l=200n  $ 8 fins: coarse weight 1
Xcoarse0_1 cb0 p1 cb0 vdd pfet nfin=8 l=200n  $ 8 fins: coarse weight 1
Xcoarse0_2 cb0 p2 cb0 vdd pfet nfin=8 l=200n  $ 8 fins: coarse weight 1
Xcoarse0_3 cb0 p3 cb0 vdd pfet nfin=8 l=200n  $ 8 fins: coarse weight 1
Xcoarse0_4 cb0 p4 cb0 vdd pfet nfin=8 l=200n  $ 8 fins: coarse weight 1
Xcoarse0_5 cb0 p5 cb0 vdd pfet nfin=8 l=200n  $ 8 fins: coarse weight 1
Xcoarse0_6 cb0 p6 cb0 vdd pfet nfin=8 l=200n  $ 8 fins: coarse weight 1
Xcoarse0_7 cb0 p7 cb0 vdd pfet nfin=8 l=200n  $ 8 fins: coarse weight 1
Xcoarse1_0 cb1 p0 cb1 vdd pfet nfin=16 l=200n  $ 16 fins: coarse weight 2
Xcoarse1_1 cb1 p1 cb1 vdd pfet nfin=16 l=200n  $ 16 fins: coarse weight 2
Xcoarse1_2 cb1 p2 cb1 vdd pfet nfin=16 l=200n  $ 16 fins: coarse weight 2
Xcoarse1_3 cb1 p3 cb1 vdd pfet nfin=16 l=200n  $ 16 fins: coarse weight 2
Xcoarse1_4 cb1 p4 cb1 vdd pfet nfin=16 l=200n  $ 16 fins: coarse weight 2
Xcoarse1_5 cb1 p5 cb1 vdd pfet nfin=16 l=200n  $ 16 fins: coarse weight 2
Xcoarse1_6 cb1 p6 cb1 vdd pfet nfin=16 l=200n  $ 16 fins: coarse weight 2
Xcoarse1_7 cb1 p7 cb1 vdd pfet nfin=16 l=200n  $ 16 fins: coarse weight 2
Xcoarse2_0 cb2 p0 cb2 vdd pfet nfin=32 l=200n  $ 32 fins: coarse weight 4
Xcoarse2_1 cb2 p1 cb2 vdd pfet nfin=32 l=200n  $ 32 fins: coarse weight 4
Xcoarse2_2 cb2 p2 cb2 vdd pfet nfin=32 l=200n  $ 32 fins: coarse weight 4
Xcoarse2_3 cb2 p3 cb2 vdd pfet nfin=32 l=200n  $ 32 fins: coarse weight 4
Xcoarse2_4 cb2 p4 cb2 vdd pfet nfin=32 l=200n  $ 32 fins: coarse weight 4
Xcoarse2_5 cb2 p5 cb2 vdd pfet nfin=32 l=200n  $ 32 fins: coarse weight 4
Xcoarse2_6 cb2 p6 cb2 vdd pfet nfin=32 l=200n  $ 32 fins: coarse weight 4
Xcoarse2_7 cb2 p7 cb2 vdd pfet nfin=32 l=200n  $ 32 fins: coarse weight 4
Xcoarse3_0 cb3 p0 cb3 vdd pfet nfin=64 l=200n  $ 64 fins: coarse weight 8
Xcoarse3_1 cb3 p1 cb3 vdd pfet nfin=64 l=200n  $ 64 fins: coarse weight 8
Xcoarse3_2 cb3 p2 cb3 vdd pfet nfin=64 l=200n  $ 64 fins: coarse weight 8
Xcoarse3_3 cb3 p3 cb3 vdd pfet nfin=64 l=200n  $ 64 fins: coarse weight 8
Xcoarse3_4 cb3 p4 cb3 vdd pfet nfin=64 l=200n  $ 64 fins: coarse weight 8
Xcoarse3_5 cb3 p5 cb3 vdd pfet nfin=64 l=200n  $ 64 fins: coarse weight 8
Xcoarse3_6 cb3 p6 cb3 vdd pfet nfin=64 l=200n  $ 64 fins: coarse weight 8
Xcoarse3_7 cb3 p7 cb3 vdd pfet nfin=64 l=200n  $ 64 fins: coarse weight 8
Xcoarse4_0 cb4 p0 cb4 vdd pfet nfin=128 l=200n  $ 128 fins: coarse weight 16
Xcoarse4_1 cb4 p1 cb4 vdd pfet nfin=128 l=200n  $ 128 fins: coarse weight 16
Xcoarse4_2 cb4 p2 cb4 vdd pfet nfin=128 l=200n  $ 128 fins: coarse weight 16
Xcoarse4_3 cb4 p3 cb4 vdd pfet nfin=128 l=200n  $ 128 fins: coarse weight 16
Xcoarse4_4 cb4 p4 cb4 vdd pfet nfin=128 l=200n  $ 128 fins: coarse weight 16
Xcoarse4_5 cb4 p5 cb4 vdd pfet nfin=128 l=200n  $ 128 fins: coarse weight 16
Xcoarse4_6 cb4 p6 cb4 vdd pfet nfin=128 l=200n  $ 128 fins: coarse weight 16
Xcoarse4_7 cb4 p7 cb4 vdd pfet nfin=128 l=200n  $ 128 fins: coarse weight 16

* fine bank
* The two smallest bits sit on complementary pairs and the rest on every phase, so
* the spacing of the phases holds at every fine code.
Xfine0_0 fb0 p0 fb0 vdd pfet nfin=1 l=100n  $ 1 fin: fine weight 1
Xfine0_4 fb0 p4 fb0 vdd pfet nfin=1 l=100n  $ 1 fin: fine weight 1
Xfine1_2 fb1 p2 fb1 vdd pfet nfin=2 l=100n  $ 2 fins: fine weight 2
Xfine1_6 fb1 p6 fb1 vdd pfet nfin=2 l=100n  $ 2 fins: fine weight 2
Xfine2_0 fb2 p0 fb2 vdd pfet nfin=1 l=100n  $ 1 fin: fine weight 4
Xfine2_1 fb2 p1 fb2 vdd pfet nfin=1 l=100n  $ 1 fin: fine weight 4
Xfine2_2 fb2 p2 fb2 vdd pfet nfin=1 l=100n  $ 1 fin: fine weight 4
Xfine2_3 fb2 p3 fb2 vdd pfet nfin=1 l=100n  $ 1 fin: fine weight 4
Xfine2_4 fb2 p4 fb2 vdd pfet nfin=1 l=100n  $ 1 fin: fine weight 4
Xfine2_5 fb2 p5 fb2 vdd pfet nfin=1 l=100n  $ 1 fin: fine weight 4
Xfine2_6 fb2 p6 fb2 vdd pfet nfin=1 l=100n  $ 1 fin: fine weight 4
Xfine2_7 fb2 p7 fb2 vdd pfet nfin=1 l=100n  $ 1 fin: fine weight 4
Xfine3_0 fb3 p0 fb3 vdd pfet nfin=2 l=100n  $ 2 fins: fine weight 8
Xfine3_1 fb3 p1 fb3 vdd pfet nfin=2 l=100n  $ 2 fins: fine weight 8
Xfine3_2 fb3 p2 fb3 vdd pfet nfin=2 l=100n  $ 2 fins: fine weight 8
Xfine3_3 fb3 p3 fb3 vdd pfet nfin=2 l=100n  $ 2 fins: fine weight 8
Xfine3_4 fb3 p4 fb3 vdd pfet nfin=2 l=100n  $ 2 fins: fine weight 8
Xfine3_5 fb3 p5 fb3 vdd pfet nfin=2 l=100n  $ 2 fins: fine weight 8
Xfine3_6 fb3 p6 fb3 vdd pfet nfin=2 l=100n  $ 2 fins: fine weight 8
Xfine3_7 fb3 p7 fb3 vdd pfet nfin=2 l=100n  $ 2 fins: fine weight 8
Xfine4_0 fb4 p0 fb4 vdd pfet nfin=4 l=100n  $ 4 fins: fine weight 16
Xfine4_1 fb4 p1 fb4 vdd pfet nfin=4 l=100n  $ 4 fins: fine weight 16
Xfine4_2 fb4 p2 fb4 vdd pfet nfin=4 l=100n  $ 4 fins: fine weight 16
Xfine4_3 fb4 p3 fb4 vdd pfet nfin=4 l=100n  $ 4 fins: fine weight 16
Xfine4_4 fb4 p4 fb4 vdd pfet nfin=4 l=100n  $ 4 fins: fine weight 16
Xfine4_5 fb4 p5 fb4 vdd pfet nfin=4 l=100n  $ 4 fins: fine weight 16
Xfine4_6 fb4 p6 fb4 vdd pfet nfin=4 l=100n  $ 4 fins: fine weight 16
Xfine4_7 fb4 p7 fb4 vdd pfet nfin=4 l=100n  $ 4 fins: fine weight 16
Xfine5_0 fb5 p0 fb5 vdd pfet nfin=8 l=100n  $ 8 fins: fine weight 32
Xfine5_1 fb5 p1 fb5 vdd pfet nfin=8 l=100n  $ 8 fins: fine weight 32
Xfine5_2 fb5 p2 fb5 vdd pfet nfin=8 l=100n  $ 8 fins: fine weight 32
Xfine5_3 fb5 p3 fb5 vdd pfet nfin=8 l=100n  $ 8 fins: fine weight 32
Xfine5_4 fb5 p4 fb5 vdd pfet nfin=8 l=100n  $ 8 fins: fine weight 32
Xfine5_5 fb5 p5 fb5 vdd pfet nfin=8 l=100n  $ 8 fins: fine weight 32
Xfine5_6 fb5 p6 fb5 vdd pfet nfin=8 l=100n  $ 8 fins: fine weight 32
Xfine5_7 fb5 p7 fb5 vdd pfet nfin=8 l=100n  $ 8 fins: fine weight 32
Xfine6_0 fb6 p0 fb6 vdd pfet nfin=16 l=100n  $ 16 fins: fine weight 64
Xfine6_1 fb6 p1 fb6 vdd pfet nfin=16 l=100n  $ 16 fins: fine weight 64
Xfine6_2 fb6 p2 fb6 vdd pfet nfin=16 l=100n  $ 16 fins: fine weight 64
Xfine6_3 fb6 p3 fb6 vdd pfet nfin=16 l=100n  $ 16 fins: fine weight 64
Xfine6_4 fb6 p4 fb6 vdd pfet nfin=16 l=100n  $ 16 fins: fine weight 64
Xfine6_5 fb6 p5 fb6 vdd pfet nfin=16 l=100n  $ 16 fins: fine weight 64
Xfine6_6 fb6 p6 fb6 vdd pfet nfin=16 l=100n  $ 16 fins: fine weight 64
Xfine6_7 fb6 p7 fb6 vdd pfet nfin=16 l=100n  $ 16 fins: fine weight 64

* ckv buffer
Xbuffer_n1 ckv_b p0 vss vss nfet nfin=3  $ 3 fins: a quarter of the second stage
Xbuffer_p1 ckv_b p0 vdd vdd pfet nfin=3  $ 3 fins: a quarter of the second stage
Xbuffer_n2 ckv ckv_b vss vss nfet nfin=12  $ 12 fins: edges under 15 ps into 7 fF
Xbuffer_p2 ckv ckv_b vdd vdd pfet nfin=12  $ 12 fins: edges under 15 ps into 7 fF

* local wiring
Cwire_p0 p0 vss {0.15f*cap_scale*wire_scale}
Cwire_p1 p1 vss {0.15f*cap_scale*wire_scale}
Cwire_p2 p2 vss {0.15f*cap_scale*wire_scale}
Cwire_p3 p3 vss {0.15f*cap_scale*wire_scale}
Cwire_p4 p4 vss {0.15f*cap_scale*wire_scale}
Cwire_p5 p5 vss {0.15f*cap_scale*wire_scale}
Cwire_p6 p6 vss {0.15f*cap_scale*wire_scale}
Cwire_p7 p7 vss {0.15f*cap_scale*wire_scale}
Cwire_ckv_b ckv_b vss {0.15f*cap_scale*wire_scale}
Cwire_ckv ckv vss {0.15f*cap_scale*wire_scale}
.ends dco
