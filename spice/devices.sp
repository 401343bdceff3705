* FinFET wrappers

* Junction estimates per fin: one fin pitch (27 nm) by the 34 nm of diffusion
* between gates at the 54 nm contacted pitch, with both long edges as perimeter.
.param fin_junction_area=9.18e-16 fin_junction_perimeter=6.8e-8

.subckt nfet d g s b nfin=1 l=20n dvt=0
Nfet d g s b nmos_rvt nfin={nfin} l={l} delvtrand={dvt}
+ asej={nfin*fin_junction_area} adej={nfin*fin_junction_area}
+ psej={nfin*fin_junction_perimeter} pdej={nfin*fin_junction_perimeter}
.ends

.subckt pfet d g s b nfin=1 l=20n dvt=0
Nfet d g s b pmos_rvt nfin={nfin} l={l} delvtrand={dvt}
+ asej={nfin*fin_junction_area} adej={nfin*fin_junction_area}
+ psej={nfin*fin_junction_perimeter} pdej={nfin*fin_junction_perimeter}
.ends

.subckt nfet_lvt d g s b nfin=1 l=20n dvt=0
Nfet d g s b nmos_lvt nfin={nfin} l={l} delvtrand={dvt}
+ asej={nfin*fin_junction_area} adej={nfin*fin_junction_area}
+ psej={nfin*fin_junction_perimeter} pdej={nfin*fin_junction_perimeter}
.ends

.subckt pfet_lvt d g s b nfin=1 l=20n dvt=0
Nfet d g s b pmos_lvt nfin={nfin} l={l} delvtrand={dvt}
+ asej={nfin*fin_junction_area} adej={nfin*fin_junction_area}
+ psej={nfin*fin_junction_perimeter} pdej={nfin*fin_junction_perimeter}
.ends

.subckt nfet_slvt d g s b nfin=1 l=20n dvt=0
Nfet d g s b nmos_slvt nfin={nfin} l={l} delvtrand={dvt}
+ asej={nfin*fin_junction_area} adej={nfin*fin_junction_area}
+ psej={nfin*fin_junction_perimeter} pdej={nfin*fin_junction_perimeter}
.ends

.subckt pfet_slvt d g s b nfin=1 l=20n dvt=0
Nfet d g s b pmos_slvt nfin={nfin} l={l} delvtrand={dvt}
+ asej={nfin*fin_junction_area} adej={nfin*fin_junction_area}
+ psej={nfin*fin_junction_perimeter} pdej={nfin*fin_junction_perimeter}
.ends
