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

* First-order Gear. With the default second order, Newton stopped converging at every step size near
* the handover edge in about a third of netlist orders, schematic or extracted (the kit's rhigh model in
* the R2 chain, doc/notes/extraction-order.md); first order ran 0 of 32 orders into it.
.option maxord=1

.save v(vout) i(vsup)
.tran 0.1u 200u 0 0.5u

* MEASUREMENTS
.meas tran isup avg i(vsup) from=150u to=200u
.meas tran i_ua param='-isup*1e6'

.end
