.control

* DRIVE SEARCH
* Every run starts from 0 V, so the run that meets the amplitude is the one
* measured. The amplitude follows the drive roughly as a power law. Once the
* target is bracketed, the next drive interpolates between the brackets on log
* scales. Before that it extrapolates from the last two runs with a slightly
* lower exponent, because the clamp makes the load grow faster than the drive.
* The first drive and exponent come from the tt searches, with the clamp
* active above 1.2 Vpp (1.73 mA for 1.2 Vpp, about 8 mA for 2.0 Vpp).
* Steps are held to 1 ns, 74 points a carrier cycle (doc/notes/conv-drive-search.md).
set freq = 13.56e6

* Vectors made before the first analysis live in the const plot and outlast every later run.
let target_pp = 0
let fixed = 0
let t_run = 0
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
let fixed = drivefixed[0]
let t_run = trun[0]
set tstop = $&t_run
let drive = 1.73e-3 * (target_pp / 1.2) ^ 1.3
if target_pp > 1.2
  let drive = 1.73e-3 * (target_pp / 1.2) ^ 3
  let exponent = 0.47
end
if fixed > 0
  let drive = fixed
end
while runs < 4
  let runs = runs + 1
  alterparam iamp = $&drive
  reset
  tran 0.2n $tstop 0 1n
  let window_start = $tstop - 20 / $freq
  let terminal = v(rfp) - v(rfn)
  meas tran amp_run pp terminal from=$&window_start to=$tstop
  echo "drive search: run $&runs, drive $&drive A, amplitude $&amp_run V"
  if fixed > 0
    let found = 1
    break
  end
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
  echo "drive search: terminal amplitude not within 0.25% after 4 runs"
  quit 1
end
.endc
