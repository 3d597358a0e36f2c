HAZIR limdc: limiter current against vout, stepped source

.include cells/hazir_limiter.spice

* STIMULUS
* A 0.1 ms ramp to 1.0 V, held to 0.3 ms so the reference starts, then 9 coarse steps of 40 mV up to
* 1.36 V, held 40 us each, 120 fine steps of 2 mV up to 1.60 V and 20 steps of 20 mV up to 2.0 V, both
* held 150 us each. The gain stage output rests near gnd below the knee and needs about 0.1 ms to reach
* the shunt threshold on the first step above it, hence the longer fine steps. The top steps only find
* a knee that has moved far above the specification's. Every step rises in 2 us. The readings below use
* the same times.
.param tstart=300u tcoarse=40u tfine=150u ttop=150u trise=2u
.func stair(u, n, d, tdwell) {d*min(max(floor(u/tdwell) - 1 + min((u - floor(u/tdwell)*tdwell)/trise, 1), 0), n)}
bstair src 0 v = min(time/100u, 1) + stair(max(time-tstart, 0), 9, 40m, tcoarse)
+ + stair(max(time-tstart-10*tcoarse+tfine, 0), 120, 2m, tfine)
+ + stair(max(time-tstart-10*tcoarse-120*tfine+ttop, 0), 20, 20m, ttop)
* Through 25 Ohm the clamp loop stays closed and settles within a step, while 2 mA still costs only
* 50 mV of source range. The readings pair the pin voltage with the pin current.
rsrc src vout 25
chold vout 0 1n

* DUT
vsense vout vlim 0
xlim vlim 0 hazir_limiter

* First-order Gear. With the default second order, Newton stopped converging at every step size near
* the handover edge in about a third of netlist orders, schematic or extracted (the kit's rhigh model in
* the R2 chain, doc/notes/extraction-order.md); first order ran 0 of 32 orders into it.
.option maxord=1

.control
save v(vlim) i(vsense) v(src)
* The step bound is the rise of one step, so that no edge of the stair is passed over
tran 1u 21.7m 0 2u
linearize v(vlim) i(vsense)

* READINGS
* Each step is read 1 us before the next one starts.
let tstart = 300u
let tcoarse = 40u
let tfine = 150u
let ttop = 150u
let nsteps = 150
let vstep = vector(nsteps)
let istep = vector(nsteps)
let k = 0
while k < nsteps
  let tread = tstart + (min(k,9)+1)*tcoarse + min(max(k-9,0),120)*tfine + max(k-129,0)*ttop - 1u
  let index = floor(tread/1u + 0.5)
  let vstep[k] = v(vlim)[index]
  let istep[k] = i(vsense)[index]
  let k = k + 1
end

* CROSSINGS
* log(i) is interpolated linearly between steps, since the knee is close to exponential
let v12 = 0
let v2m = 0
let found12 = 0
let found2m = 0
let k = 1
while k < nsteps
  if found12 = 0
    if istep[k-1] < 12u
      if istep[k] >= 12u
        let frac = (ln(12u) - ln(max(istep[k-1],1e-15)))/(ln(istep[k]) - ln(max(istep[k-1],1e-15)))
        let v12 = vstep[k-1] + frac*(vstep[k] - vstep[k-1])
        let found12 = 1
      end
    end
  end
  if found2m = 0
    if istep[k-1] < 2m
      if istep[k] >= 2m
        let frac = (2m - istep[k-1])/(istep[k] - istep[k-1])
        let v2m = vstep[k-1] + frac*(vstep[k] - vstep[k-1])
        let found2m = 1
      end
    end
  end
  let k = k + 1
end

* RESULTS
* step 5 is the 1.20 V step
let i12 = istep[5]*1e6
echo "i_1v2_ua = $&i12"
if found12 = 1
  echo "v_at_12ua = $&v12"
else
  echo "v_at_12ua = failed"
end
if found2m = 1
  echo "v_at_2ma = $&v2m"
else
  echo "v_at_2ma = failed"
end
.endc

.end
