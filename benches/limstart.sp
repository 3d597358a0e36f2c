HAZIR limstart: limiter and monitor started by a source of the rectifier's strength

.include cells/hazir_limiter.spice
.include cells/hazir_pgood.spice

.param vin_pp=2.0

* RECTIFIER STRENGTH
* Open-circuit voltage and source resistance of the cascade at each corner, from hand runs of
* benches/conv.sp with the limiter left out, at a fixed coil drive and two loads, each point read as
* the mean vout over the last 20 carrier cycles of a 50 us run (doc/notes/limstart-source.md):
*
*   strength   drive     loads              tt              slow_cold        fast_hot
*   1.2 Vpp    1.602 mA  10 kOhm, 8 kOhm    2.650 V, 8.75k  5.109 V, 25.0k   1.918 V, 4.82k
*   1.22 Vpp   1.73 mA   10 kOhm, 8 kOhm    2.442 V, 6.33k  4.29 V, 16.9k    1.812 V, 3.64k
*   2.0 Vpp    5.629 mA  10 kOhm, 2.2 kOhm  2.553 V, 996    2.804 V, 1.25k   2.329 V, 865
*
* The 1.2 and 2.0 Vpp rows were run on the extracted cascade of 837e4b2. Each drive is the one that
* conv's search finds at tt for that amplitude, and it is kept at the other corners. At 5.629 mA the
* terminal amplitude is 2.04 Vpp with 2.2 kOhm, about the load of a clamped output.
* The 1.22 Vpp row is the 1.2 Vpp strength that this bench has had since 703d873, measured on the
* cascade of that commit (Cc of 150 pF). At the coarse knee it gives the current that this cascade
* gives near 1.22 Vpp, and it keeps a coarse phase with about 30 uA in the shunt at tt, where the
* 1.2 Vpp source leaves 8 uA, less than the 10% load step.
* The open-circuit voltage rises as 1 - exp(-t/tau), with tau fitted so that vout passes 1.0 V
* when it does in the 10 kOhm runs at tt (8.87 us at 1.2 Vpp, 8.1 us at 1.22 Vpp and 1.32 us at
* 2.0 Vpp). The corner is told by temper.
.param tau12=2.55u tau122=3u tau20=0.9u
.func vocf(t) {vin_pp > 1.6 ? (t < 20 ? 2.804 : (t > 50 ? 2.329 : 2.553)) : (vin_pp > 1.21 ? (t < 20 ? 4.29 : (t > 50 ? 1.812 : 2.442)) : (t < 20 ? 5.109 : (t > 50 ? 1.918 : 2.650)))}
.func rsf(t) {vin_pp > 1.6 ? (t < 20 ? 1.25k : (t > 50 ? 865 : 996)) : (vin_pp > 1.21 ? (t < 20 ? 16.9k : (t > 50 ? 3.64k : 6.33k)) : (t < 20 ? 25.0k : (t > 50 ? 4.82k : 8.75k)))}
.func rise(x) {1 - exp(-x/(vin_pp > 1.6 ? tau20 : (vin_pp > 1.21 ? tau122 : tau12)))}

* SOURCES
* The start-up source carries a 13.56 MHz ripple of 30% of its current, standing in for the
* rectifier's charge pulses into the hold capacitor. The ripple stops at 100 us, after the handover,
* so that the rest of the run can take long steps.
.func ripple(x) {x < 100u ? 1 + 0.3*sin(2*pi*13.56e6*x) : 1}
bsrca 0 outa i = max(vocf(temper)*rise(time) - v(outa), 0)/rsf(temper) * ripple(time)
bsrcb 0 outb i = max(vocf(temper)*rise(time) - v(outb), 0)/rsf(temper)

* START-UP
choldstart outa 0 1n
rloadstart outa 0 10k
vsensea outa lima 0
xlimstart lima 0 hazir_limiter
xpgstart outa pg 0 hazir_pgood
cpg pg 0 50f

* COARSE PHASE
* A second copy with its fine reference held at 0 V stays in the coarse phase, which shows the
* fail-safe clamp and takes a 10% load step at 600 us. Its source has no ripple, so the step response
* can be read from the shunt current.
choldcoarse outb 0 1n
rloadcoarse outb 0 10k
bstep outb 0 i = v(outb)/100k * min(max((time - 600u)/0.1u, 0), 1)
vsenseb outb limb 0
xlimcoarse limb 0 hazir_limiter
vdead xlimcoarse.vref 0 0

.control
set num_threads=1
save v(outa) v(outb) v(xlimstart.valid) v(xlimstart.vref) i(vsensea) i(vsenseb) v(pg)
* Without a maximum step ngspice holds the 5 ns print step for the whole millisecond (200,023 points).
* 10 ns lets the quiet part after the ripple take longer steps; against 5 ns it moved settle_mv by at
* most 0.35 mV and the other figures by under 0.1% (doc/notes/ci-time.md).
tran 5n 1m 0 10n

* FIGURES
meas tran vout_peak max v(outa)
* The ripple is still on at 40 us and off for the final mean, so the 40 us reading is the mean of the
* carrier cycle that ends there (73.75 ns). A single point carries up to 8 mV of ripple at 2.0 Vpp.
meas tran vout_40u avg v(outa) from=39.92625u to=40u
meas tran vout_end avg v(outa) from=900u to=1m
let settle = abs(vout_40u - vout_end)*1000
echo "settle_mv = $&settle"
echo "vout_final = $&vout_end"
* The handover is the last rise of valid through half of vout, as in conv. At the first microseconds
* valid can couple up to half of a vout that is still below every threshold.
let validlevel = 0.5*v(outa)
meas tran t_handover when v(xlimstart.valid)=validlevel rise=last
if t_handover > 0
  let thand = t_handover*1e6
  echo "t_valid_us = $&thand"
else
  echo "t_valid_us = failed"
end
meas tran vref_end avg v(xlimstart.vref) from=900u to=1m
meas tran vref_handover find v(xlimstart.vref) when v(xlimstart.valid)=validlevel rise=last
let floor_margin = (vref_end - vref_handover)*1000
echo "floor_margin_mv = $&floor_margin"
meas tran ilim_end avg i(vsensea) from=900u to=1m
let ilim_ua = ilim_end*1e6
echo "i_lim_ua = $&ilim_ua"

* COARSE PHASE FIGURES
* The step moves 10% of the load current out of the shunt. The overshoot is the largest excursion of
* the shunt current past its new level, over the step.
meas tran vout_coarse avg v(outb) from=500u to=600u
meas tran icoarse_before avg i(vsenseb) from=550u to=600u
meas tran icoarse_after avg i(vsenseb) from=950u to=1m
meas tran icoarse_min min i(vsenseb) from=600u to=1m
let step = icoarse_before - icoarse_after
let overshoot = (icoarse_after - icoarse_min)/step*100
echo "coarse_overshoot_pct = $&overshoot"
.endc

.end
