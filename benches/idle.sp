HAZIR idle: limiter and monitor supply current at the nominal output

.include cells/hazir_limiter.spice
.include cells/hazir_pgood.spice

* SUPPLY
* vdd through 1 kOhm, reached by a 10 us ramp
vsup src 0 pwl(0 0 10u {vdd})
rsrc src vout 1k

* DUT
xlim vout 0 hazir_limiter
xpg vout pg 0 hazir_pgood
cpg pg 0 50f

.save v(vout) i(vsup)
.tran 0.1u 200u 0 0.5u

* MEASUREMENTS
.meas tran isup avg i(vsup) from=150u to=200u
.meas tran i_ua param='-isup*1e6'

.end
