HAZIR limramp: limiter under a slow current-limited ramp

.include cells/hazir_limiter.spice

.param t_ramp=1m

* SOURCE AND LOAD
* 3.0 V through 1 kOhm rising over t_ramp, then held for a fifth of it. The ramp has no edge fast
* enough to couple the reference awake.
vramp src 0 pwl(0 0 {t_ramp} 3.0 {1.2*t_ramp} 3.0)
rsrc src vout 1k
chold vout 0 1n
rload vout 0 10k
xlim vout 0 hazir_limiter

.save v(vout)
.tran {t_ramp/20000} {1.2*t_ramp} 0 {t_ramp/5000}

.meas tran vout_max max v(vout)

.end
