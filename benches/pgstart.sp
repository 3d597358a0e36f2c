pgstart: power-good start-up on a slow and a fast output ramp

.include cells/hazir_pgood.spice

.param vdd=1.2

* SLOW RAMP, 1 MS
vslow srcs 0 pwl(0 0 1m {vdd} 1.2m {vdd})
rslow srcs vouts 1k
xslow vouts pgs 0 hazir_pgood
cslow pgs 0 50f

* FAST RAMP, 5 US
vfast srcf 0 pwl(0 0 5u {vdd} 205u {vdd})
rfast srcf voutf 1k
xfast voutf pgf 0 hazir_pgood
cfast pgf 0 50f

* COLLAPSE, 20 US
* vdd in 20 us, held until the core has settled, then down to 0 V in 20 us
vdrop srcd 0 pwl(0 0 20u {vdd} 300u {vdd} 320u 0 1.2m 0)
rdrop srcd voutd 1k
xdrop voutd pgd 0 hazir_pgood
cdrop pgd 0 50f
bhalfd halfd 0 v=0.5*v(voutd)

* pg of the fast case while voutf is still below 0.85 V
blow pglow 0 v=(v(voutf) < 0.85) ? v(pgf) : 0

.save v(vouts) v(pgs) v(voutf) v(pgf) v(pglow) v(voutd) v(pgd) v(halfd)
.tran 0.1u 1.2m 0 1u

* MEASUREMENTS
.meas tran pg_end find v(pgs) at=1.2m
.meas tran vout_end find v(vouts) at=1.2m
.meas tran pg_ratio param='pg_end/vout_end'
.meas tran pgf_end find v(pgf) at=205u
.meas tran voutf_end find v(voutf) at=205u
.meas tran pg_ratio_fast param='pgf_end/voutf_end'
.meas tran pg_low_max_v max v(pglow) from=0 to=205u
.meas tran pg_fall_collapse_v find v(voutd) when v(pgd)=v(halfd) fall=1 from=300u to=330u

.end
