HAZIR limramp: limiter under a slow current-limited ramp

.include cells/hazir_limiter.spice

* STIMULUS
* A straight ramp from 0 V to 3.0 V over t_ramp through 1 kOhm, then held for a fifth of t_ramp.
* Nothing steps, so the reference can only start through its own start-up path.
.param t_ramp=1m
vramp src 0 pwl(0 0 {t_ramp} 3.0)
rsrc src vout 1k
chold vout 0 1n
rload vout 0 10k
xlim vout 0 hazir_limiter

.save v(vout)

* First-order Gear. With the default second order, Newton stopped converging at every step size near
* the handover edge in about a third of netlist orders, schematic or extracted (the kit's rhigh model in
* the R2 chain, doc/notes/extraction-order.md); first order ran 0 of 32 orders into it.
.option maxord=1

* With a bound of t_ramp/4000 and second-order Gear the 100 ms case stopped with 'timestep too small'
* at xq1 at tt, on the edge where the floor test raises valid near 0.87 V, and t_ramp/20000 still stopped
* at fast_hot.
.tran {t_ramp/4000} {1.2*t_ramp} 0 {t_ramp/40000}
.meas tran vout_max max v(vout)

.end
