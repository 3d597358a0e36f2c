HAZIR idle: limiter and monitor supply current at vdd

.include cells/hazir_limiter.spice
.include cells/hazir_pgood.spice

.param vdd=1.2

* SUPPLY
vsupply src 0 pwl(0 0 20u {vdd})
rsrc src vout 1k
xlim vout 0 hazir_limiter
xpgood vout pg 0 hazir_pgood
cpg pg 0 50f

.save v(vout) v(pg) i(vsupply)
.tran 0.1u 200u 0 0.5u

* CURRENT
.meas tran isupply avg i(vsupply) from=150u to=200u
.meas tran i_ua param='-isupply*1e6'

.end
