HAZIR casc: the drawn cascade alone driven through the coil tank

.param vin_pp=1.2 rload=10e3
.param drive_fixed=0 t_run=50u
.include $ROOT/benches/tank.inc

* CASCADE
xcas rfp rfn v1 v2 vout 0 hazir_cascade

* LOAD
chold vout 0 1n
vsenseload vout vload 0
rload vload 0 {rload}

.control
save target drivefixed trun rfp rfn vout v1 v2 i(vsensep) i(vsensen) i(vsenseload)
+ xcas.a2p xcas.a2n xcas.a3p xcas.a3n
+ xcas.xs1.wp xcas.xs1.wn xcas.xs2.wp xcas.xs2.wn xcas.xs3.wp xcas.xs3.wn
.endc

.include $ROOT/benches/drive_search.inc

.control
set wr_singlescale
set wr_vecnames

* RECORD
let irfp = i(vsensep)
let irfn = i(vsensen)
let iload = i(vsenseload)
let zero = v(rfp) * 0
let s1_inp = v(rfp)
let s1_inn = v(rfn)
let s1_lo = zero
let s1_hi = v(v1)
let s1_wp = v(xcas.xs1.wp)
let s1_wn = v(xcas.xs1.wn)
let s2_inp = v(xcas.a2p)
let s2_inn = v(xcas.a2n)
let s2_lo = v(v1)
let s2_hi = v(v2)
let s2_wp = v(xcas.xs2.wp)
let s2_wn = v(xcas.xs2.wn)
let s3_inp = v(xcas.a3p)
let s3_inn = v(xcas.a3n)
let s3_lo = v(v2)
let s3_hi = v(vout)
let s3_wp = v(xcas.xs3.wp)
let s3_wn = v(xcas.xs3.wn)
wrdata casc.dat rfp rfn irfp irfn vout iload s1_inp s1_inn s1_lo s1_hi s1_wp s1_wn s2_inp s2_inn s2_lo s2_hi s2_wp s2_wn s3_inp s3_inn s3_lo s3_hi s3_wp s3_wn
echo "tstop $tstop" > casc.info
echo "freq $freq" >> casc.info
echo "vin_pp $&target_pp" >> casc.info
echo "drive_a $&drive" >> casc.info
echo "runs $&runs" >> casc.info
.endc
.end
