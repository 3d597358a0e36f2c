HAZIR limiv: limiter current against vout for the datasheet curve

.include cells/hazir_limiter.spice

* STIMULUS
* limdc's stair, stopped at 1.60 V: 0.1 ms ramp to 1.0 V, held to 0.3 ms for the reference, 9 steps
* of 40 mV held 40 us each, then 120 steps of 2 mV held 150 us each. Each step rises in 2 us.
.param tstart=300u tcoarse=40u tfine=150u trise=2u
.func stair(u, n, d, tdwell) {d*min(max(floor(u/tdwell) - 1 + min((u - floor(u/tdwell)*tdwell)/trise, 1), 0), n)}
bstair src 0 v = min(time/100u, 1) + stair(max(time-tstart, 0), 9, 40m, tcoarse)
+ + stair(max(time-tstart-10*tcoarse+tfine, 0), 120, 2m, tfine)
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
save v(vlim) i(vsense)
tran 1u 18.7m 0 0.5u
linearize v(vlim) i(vsense)

* READINGS
* One point a step, 1 us before the next step starts, as in limdc
let tstart = 300u
let tcoarse = 40u
let tfine = 150u
let nsteps = 130
let vstep = vector(nsteps)
let istep = vector(nsteps)
echo "vout i_lim" > limiv.dat
let k = 0
while k < nsteps
  let tread = tstart + (min(k,9)+1)*tcoarse + min(max(k-9,0),120)*tfine - 1u
  let index = floor(tread/1u + 0.5)
  let vstep[k] = v(vlim)[index]
  let istep[k] = i(vsense)[index]
  let vk = vstep[k]
  let ik = istep[k]
  echo "$&vk $&ik" >> limiv.dat
  let k = k + 1
end
.endc

.end
