pgth: power-good thresholds on a slow triangle of vout

.include cells/hazir_pgood.spice

* STIMULUS
* 1.6 V covers the limiter's start-up peak of 1.55 V
vramp src 0 pwl(0 0 1m 1.6 2m 0)
rsrc src vout 1k
xdut vout pg 0 hazir_pgood
cpg pg 0 50f

* pg crosses half of vout at the trip points
bhalf half 0 v=0.5*v(vout)
bratio ratio 0 v=v(pg)/max(v(vout), 0.1)

.control
save v(vout) v(pg) v(half) v(ratio)
tran 1u 2m 0 2u

* THRESHOLDS
* Each crossing is searched on its own half of the ramp, away from its ends (vout below 0.32 V), where
* pg and half share gnd.
* A failed meas leaves its vector alone, so each starts at -1.
let rise_v = -1
let fall_v = -1
let t_rise = -1
meas tran rise_v find v(vout) when v(pg)=v(half) rise=1 from=0.2m to=1m
meas tran fall_v find v(vout) when v(pg)=v(half) fall=1 from=1m to=1.95m
meas tran t_rise when v(pg)=v(half) rise=1 from=0.2m to=1m

* LEVEL ABOVE THE RISING THRESHOLD
* pg swings to vout within about 3 us of the crossing, so the window opens 10 us (16 mV) after it
* and closes at the top of the ramp.
let pg_ratio_high = -1
if t_rise > 0 & t_rise < 0.99m
  let t_open = t_rise + 10u
  meas tran pg_ratio_high min v(ratio) from=$&t_open to=1m
end

* RESULTS
if rise_v < 0
  echo "rise_v = failed"
end
if fall_v < 0
  echo "fall_v = failed"
end
if rise_v > 0 & fall_v > 0
  let hyst_mv = (rise_v - fall_v)*1000
  echo "hyst_mv = $&hyst_mv"
else
  echo "hyst_mv = failed"
end
if pg_ratio_high < 0
  echo "pg_ratio_high = failed"
end
.endc

.end
