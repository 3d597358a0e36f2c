HAZIR top: the shipped top level in the coil tank

.include cells/hazir.spice

.param vin_pp=1.2 rload=10e3
.param drive_fixed=0 t_run=50u
.include $ROOT/benches/tank.inc

xhazir rfp rfn vout pg 0 hazir

* LOAD
chold vout 0 1n
vsenseload vout vload 0
rload vload 0 {rload}
cpg pg 0 50f

.control
save target drivefixed trun rfp rfn vout pg i(vsensep) i(vsensen) i(vsenseload)
.endc

.include $ROOT/benches/drive_search.inc

.control
set wr_singlescale
set wr_vecnames
let irfp = i(vsensep)
let irfn = i(vsensen)
let iload = i(vsenseload)
wrdata top.dat rfp rfn irfp irfn vout iload pg
echo "tstop $tstop" > top.info
echo "freq $freq" >> top.info
echo "vin_pp $&target_pp" >> top.info
.endc
.end
