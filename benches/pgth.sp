pgth: power-good thresholds on a slow triangle of vout

.include cells/hazir_pgood.spice

* STIMULUS
vramp src 0 pwl(0 0 1m 1.5 2m 0)
rsrc src vout 1k
xdut vout pg 0 hazir_pgood
cpg pg 0 50f

* pg crosses half of vout at the trip points
bhalf half 0 v=0.5*v(vout)

.save v(vout) v(pg) v(half)
.tran 1u 2m 0 2u

* MEASUREMENTS
* The rising crossing is searched from 0.2 ms (vout = 0.3 V), where pg and half still share gnd.
.meas tran rise_v find v(vout) when v(pg)=v(half) rise=1 td=0.2m
.meas tran fall_v find v(vout) when v(pg)=v(half) fall=1 td=1m
.meas tran hyst_mv param='(rise_v-fall_v)*1000'

.end
