RC step written with wrdata
* Regenerate rc_wrdata.dat by running ngspice -b rc_wrdata.sp in this folder
vin in 0 pulse(0 0.7 10p 15p 15p 100p 250p)
vdd supply 0 0.7
r1 in out 1k
c1 out 0 10f
r2 supply 0 10k
.option method=trap
.tran 2p 250p 0 2p
.control
set wr_vecnames
set wr_singlescale
run
wrdata rc_wrdata.dat v(in) v(out) i(vdd)
.endc
.end
