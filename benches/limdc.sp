HAZIR limdc: limiter sink current against vout, stepped source

.include cells/hazir_limiter.spice

.param vfine=1.36 vstep=2m nfine=100 tfine=150u trise=2u tfirst=0.9m

* STIMULUS
* A 0.1 ms ramp to 1.0 V, three 0.1 V steps with the 1.2 V step held 0.2 ms for the idle reading,
* then 2 mV steps from 1.36 V, each held 150 us. Every edge takes 2 us.
vcoarse coarse 0 pwl(0 0 100u 1.0 300u 1.0 302u 1.1 500u 1.1 502u 1.2 700u 1.2 702u 1.3
+ 800u 1.3 802u {vfine})
bstair src 0 v = v(coarse) + {vstep}*min(max(floor((time-{tfirst})/{tfine})
+ + min((time-{tfirst}-floor((time-{tfirst})/{tfine})*{tfine})/{trise}, 1), 0), {nfine})

* The 25 Ohm source keeps the clamp loop closed and spreads the readings along the steep part of
* the curve, where each step adds 80 uA. Pin voltage and current are paired. The first step past the
* knee needs about 0.1 ms, while the gain stage output leaves its rail.
rsrc src vout 25
chold vout 0 1n
vsense vout vlim 0
xlim vlim 0 hazir_limiter

.control
save v(vlim) i(vsense)
tran 0.5u 15.9m 0 0.5u
linearize v(vlim) i(vsense)

* READINGS
* i_1v2 is the mean over the last 50 us of the 1.2 V step. Each fine step is read 1 us before
* its end.
meas tran i12mean avg i(vsense) from=650u to=700u
let nfine = 100
let vread = vector(nfine)
let iread = vector(nfine)
let k = 0
while k < nfine
  let index = floor((0.9m + (k+1)*150u - 1u)/0.5u + 0.5)
  let vread[k] = v(vlim)[index]
  let iread[k] = i(vsense)[index]
  let k = k + 1
end

* CROSSINGS
* ln(i) is interpolated linearly between neighbouring readings.
let v12 = 0
let v2m = 0
let found12 = 0
let found2m = 0
let k = 1
while k < nfine
  let ilow = max(iread[k-1], 1e-15)
  let ihigh = max(iread[k], 1e-15)
  if found12 = 0 & ilow < 12u & ihigh >= 12u
    let v12 = vread[k-1] + (ln(12u) - ln(ilow))/(ln(ihigh) - ln(ilow))*(vread[k] - vread[k-1])
    let found12 = 1
  end
  if found2m = 0 & ilow < 2m & ihigh >= 2m
    let v2m = vread[k-1] + (ln(2m) - ln(ilow))/(ln(ihigh) - ln(ilow))*(vread[k] - vread[k-1])
    let found2m = 1
  end
  let k = k + 1
end

* RESULTS
let i12 = i12mean*1e6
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
