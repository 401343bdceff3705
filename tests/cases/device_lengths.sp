* Gate length case

.subckt case_cell a y vdd vss
Xlegal_default y a vss vss nfet nfin=2
Xlegal_explicit y a vdd vdd pfet nfin=2 l=20n
Xlegal_exponent y a vss vss nfet_lvt nfin=1 l=2e-8
Xlong_keeper y a vss vss nfet nfin=1 l=60n  $ three times the kit's gate length
Xlong_continued y a vdd vdd pfet_slvt nfin=1
+ l=0.06u
Xcell_inverter vss vdd a y INVx1_ASAP7_75t_R
.ends case_cell
