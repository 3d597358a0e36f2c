HAZIR limfloor: handover floor against the settled reference

.include cells/hazir_limiter.spice

* STIMULUS
* A 10 us ramp to 1.45 V through 1 kOhm, just under the knee, so the shunt stays nearly off and the
* reference starts through its own start-up path.
vramp src 0 pwl(0 0 10u 1.45)
rsrc src vout 1k
chold vout 0 1n
xlim vout 0 hazir_limiter

.control
set num_threads=1
save v(vout) v(xlim.valid) v(xlim.vref)
tran 10n 150u

* FIGURES
* The floor must sit well below the settled vref, because its hysteresis is only about 50 mV.
let validlevel = 0.5*v(vout)
meas tran t_rise when v(xlim.valid)=validlevel rise=1
meas tran vref_rise find v(xlim.vref) when v(xlim.valid)=validlevel rise=1
meas tran vref_end avg v(xlim.vref) from=130u to=150u
if t_rise > 0
  let margin = (vref_end - vref_rise)*1000
  echo "floor_margin_mv = $&margin"
else
  echo "floor_margin_mv = failed"
end
.endc

.end
