HAZIR conv: rectifier, limiter and monitor driven through the coil tank

.param vin_pp=1.2 rload=10e3
.param freq=13.56e6 lcoil=1u ctank=132.5p rpar=852
.param iamp=1.5m

* COIL TANK
* ctank gave the highest terminal amplitude at a fixed drive at tt, among
* 129.5 to 138.5 pF, with the rectifier's input capacitance across it.
iemf tankn tankp sin(0 {iamp} {freq})
lcoil tankp tankn {lcoil}
ctank tankp tankn {ctank}
rpar tankp tankn {rpar}
rbiasp tankp 0 100meg
rbiasn tankn 0 100meg
vsensep tankp rfp 0
vsensen tankn rfn 0

* HAZIR
* The blocks are placed one by one, as in cells/hazir.spice, so that the
* limiter's current can be read through its own ammeter.
xcas rfp rfn v1 v2 vout 0 hazir_cascade
vsenselim vout vlim 0
xlim vlim 0 hazir_limiter
xpg vout pg 0 hazir_pgood

* LOAD
chold vout 0 1n
vsenseload vout vload 0
rload vload 0 {rload}
cpg pg 0 50f
vtarget target 0 {vin_pp}

.control
set tstop = 50e-6
set freq = 13.56e6
set wr_singlescale
set wr_vecnames
save rfp rfn vout pg v1 v2 target i(vsensep) i(vsensen) i(vsenseload) i(vsenselim)
+ xcas.a2p xcas.a2n xcas.a3p xcas.a3n
+ xcas.xs1.wp xcas.xs1.wn xcas.xs2.wp xcas.xs2.wn xcas.xs3.wp xcas.xs3.wn

* DRIVE SEARCH
* Every run starts from 0 V, so the run that meets the amplitude is the one
* measured. The amplitude follows the drive roughly as a power law. Once the
* target is bracketed, the next drive interpolates between the brackets on log
* scales. Before that it extrapolates from the last two runs with a slightly
* lower exponent, because the clamp makes the load grow faster than the drive.
let target_pp = 0
let drive = 0
let drive_low = 0
let amp_low = 0
let drive_high = 0
let amp_high = 0
let drive_prev = 0
let amp_prev = 0
let exponent = 0.6
let found = 0
let runs = 0
tran 1n 2n
let target_pp = target[0]
let drive = 1.3e-3 * (target_pp / 1.2) ^ 1.5
while runs < 4
  let runs = runs + 1
  alterparam iamp = $&drive
  reset
  tran 0.2n $tstop 0 0.5n
  let window_start = $tstop - 20 / $freq
  let terminal = v(rfp) - v(rfn)
  meas tran amp_run pp terminal from=$&window_start to=$tstop
  if abs(amp_run / target_pp - 1) < 0.0025
    let found = 1
    break
  end
  if amp_run < target_pp
    let drive_low = drive
    let amp_low = amp_run
  else
    let drive_high = drive
    let amp_high = amp_run
  end
  if runs > 1
    let exponent = 0.85 * ln(amp_run / amp_prev) / ln(drive / drive_prev)
  end
  if exponent < 0.3
    let exponent = 0.3
  end
  if exponent > 1
    let exponent = 1
  end
  let drive_prev = drive
  let amp_prev = amp_run
  if drive_low > 0 & drive_high > 0
    let exponent = ln(amp_high / amp_low) / ln(drive_high / drive_low)
    if exponent < 0.3
      let exponent = 0.3
    end
    let drive = drive_low * (target_pp / amp_low) ^ (1 / exponent)
  else
    let drive = drive * (target_pp / amp_run) ^ (1 / exponent)
  end
end
if found = 0
  echo "conv: terminal amplitude not within 0.25% after 4 runs"
  quit 1
end

* RECORD
let irfp = i(vsensep)
let irfn = i(vsensen)
let iload = i(vsenseload)
let ilim = i(vsenselim)
let zero = v(rfp) * 0
let s1_inp = v(rfp)
let s1_inn = v(rfn)
let s1_lo = zero
let s1_hi = v(v1)
let s1_wp = v(xcas.xs1.wp)
let s1_wn = v(xcas.xs1.wn)
let s2_inp = v(xcas.a2p)
let s2_inn = v(xcas.a2n)
let s2_lo = v(v1)
let s2_hi = v(v2)
let s2_wp = v(xcas.xs2.wp)
let s2_wn = v(xcas.xs2.wn)
let s3_inp = v(xcas.a3p)
let s3_inn = v(xcas.a3n)
let s3_lo = v(v2)
let s3_hi = v(vout)
let s3_wp = v(xcas.xs3.wp)
let s3_wn = v(xcas.xs3.wn)
wrdata conv.dat rfp rfn irfp irfn vout iload ilim pg s1_inp s1_inn s1_lo s1_hi s1_wp s1_wn s2_inp s2_inn s2_lo s2_hi s2_wp s2_wn s3_inp s3_inn s3_lo s3_hi s3_wp s3_wn
echo "tstop $tstop" > conv.info
echo "freq $freq" >> conv.info
echo "vin_pp $&target_pp" >> conv.info
echo "drive_a $&drive" >> conv.info
echo "runs $&runs" >> conv.info
.endc
.end
