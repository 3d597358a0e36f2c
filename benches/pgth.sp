pgth: power-good static thresholds, on a ramp of vout slow enough to be static

.include cells/hazir_pgood.spice

* STIMULUS
* A first pass runs the 2 ms triangle (0 to 1.6 V and back, 1.6 mV/us), on which the detector's delay
* adds to each edge: its rising crossing lies over the static threshold and its falling one under. The
* second pass rises in 10 ms to 0.1 V under the first rising crossing, then at slope (V/s) to 5 mV over
* it, climbs in 10 ms to 1.6 V (over the limiter's start-up peak of 1.55 V), falls in 10 ms to 0.1 V over
* the first falling crossing, then at slope to 5 mV under it, and ends at 0 V in 10 ms. The 10 ms parts
* stay apart when alter reads the times, to six digits, from $&. slope is slow enough that one ten
* times slower moves the hysteresis by under 0.05 mV (doc/notes/pgood-static-hysteresis.md), so the
* detector's delay drops out of both thresholds. A static threshold outside its slow window is not
* crossed there, and its figure then fails.
.param slope=1m
* Longest step: dvmax of vout on the slow parts. With steps of 0.2 mV the hysteresis moved by up to
* 0.25 mV between runs that differ only in slope.
.param dvmax=20u
.param span=0.1 tfast=10m ttop=10m
.csparam slope={slope}
.csparam dvmax={dvmax}
.csparam span={span}
.csparam tfast={tfast}
.csparam ttop={ttop}
* The triangle has as many points as the second pass's ramp, which alter writes over it.
vramp vout 0 pwl(0 0 0.25m 0.4 0.5m 0.8 1m 1.6 1.5m 0.8 1.75m 0.4 2m 0)
xdut vout pg 0 hazir_pgood
cpg pg 0 50f

* pg crosses half of vout at the trip points
bhalf half 0 v=0.5*v(vout)
bratio ratio 0 v=v(pg)/max(v(vout), 0.1)

.control
save v(vout) v(pg) v(half) v(ratio)
* Steps of milliseconds on the slow parts, then the microsecond flip of the detector, stopped up to 5
* of 33 runs on 'timestep too small' (doc/notes/pgood-static-hysteresis.md). Backward Euler, with vout
* driven by the source itself, carries the flips through.
option maxord=1

* FIRST PASS
* Each crossing is searched on its own half of the triangle, away from its ends (vout below 0.32 V),
* where pg and half share gnd. A failed meas leaves its vector alone, so each starts at -1.
tran 1u 2m 0 2u
let rise_fast = -1
let fall_fast = -1
meas tran rise_fast find v(vout) when v(pg)=v(half) rise=1 from=0.2m to=1m
meas tran fall_fast find v(vout) when v(pg)=v(half) fall=1 from=1m to=1.95m

* SECOND PASS
* The times go into variables, since the second run's plot does not see the first one's vectors.
set second = 0
if rise_fast > 0 & fall_fast > 0
  set second = 1
  let v_a = rise_fast - span
  let v_b = rise_fast + 5m
  let v_c = fall_fast + span
  let v_d = fall_fast - 5m
  let t1 = tfast
  let t2 = t1 + (v_b - v_a)/slope
  let t3 = t2 + ttop
  let t4 = t3 + ttop
  let t5 = t4 + (v_c - v_d)/slope
  let t6 = t5 + tfast
  let tmax = dvmax/slope
  set t1 = $&t1
  set t2 = $&t2
  set t3 = $&t3
  set t4 = $&t4
  set t5 = $&t5
  alter @vramp[pwl] = [ 0 0 $&t1 $&v_a $&t2 $&v_b $&t3 1.6 $&t4 $&v_c $&t5 $&v_d $&t6 0 ]
* A print step of 1 us keeps the first steps short: started at a tenth of tmax, they stepped over the
* core's start-up and stopped one mismatch sample at 3.2 ms.
  tran 1u $&t6 0 $&tmax
end
let rise_v = -1
let fall_v = -1
let t_rise = -1
let pg_ratio_high = -1
if $second = 1
  meas tran rise_v find v(vout) when v(pg)=v(half) rise=1 from=$t1 to=$t2
  meas tran fall_v find v(vout) when v(pg)=v(half) fall=1 from=$t4 to=$t5
  meas tran t_rise when v(pg)=v(half) rise=1 from=$t1 to=$t2

* LEVEL ABOVE THE RISING THRESHOLD
* pg swings to vout within about 3 us of the crossing. The window opens 1 ms after it, since $& gives
* t_open to six digits (0.1 ms from 10 to 100 s, where the rising crossing lies at 1 mV/s), when vout
* has moved by about 1 uV, and closes at the top of the ramp, 1.6 V.
  if t_rise > 0
    let t_open = t_rise + 1m
    meas tran pg_ratio_high min v(ratio) from=$&t_open to=$t3
  end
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
