.control

* DRIVE SEARCH
* Every run starts from 0 V, so the run that meets the amplitude is the one
* measured. The amplitude follows the drive roughly as a power law. Once the
* target is bracketed, the next drive interpolates between the brackets on log
* scales. Before that it extrapolates from the last two runs with a slightly
* lower exponent, because the clamp makes the load grow faster than the drive.
* The first drive and exponent come from the tt searches, with the clamp
* active above 1.2 Vpp (1.60 mA for 1.2 Vpp and 5.63 mA for 2.0 Vpp on the cascade of 8-unit Cc,
* doc/notes/limstart-source.md).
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
let least_exponent = 0
let found = 0
let runs = 0
let max_runs = 6
tran 1n 2n
let target_pp = target[0]
let fixed = drivefixed[0]
let t_run = trun[0]
set tstop = $&t_run
let drive = 1.60e-3 * (target_pp / 1.2) ^ 1.3
if target_pp > 1.2
  let drive = 1.60e-3 * (target_pp / 1.2) ^ 2.46
  let exponent = 0.47
end
if fixed > 0
  let drive = fixed
end
while runs < max_runs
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

  * Exponent floor
  * Below the target on the clamped branch (ff_cold) the fitted exponent fell
  * to about 0.08, and a floor of 0.3 crept up by 4 to 6% a run. There the
  * floor is 0.05 and the step is held to 1.25, because a slope fitted to two
  * close runs carries their scatter. Above the target the floor stays 0.3,
  * because below the clamp's onset the exponent is larger again.
  let least_exponent = 0.3
  if amp_run < target_pp
    let least_exponent = ln(target_pp / amp_run) / ln(1.25)
    if least_exponent < 0.05
      let least_exponent = 0.05
    end
    if least_exponent > 0.3
      let least_exponent = 0.3
    end
  end
  if exponent < least_exponent
    let exponent = least_exponent
  end
  if exponent > 1
    let exponent = 1
  end
  let drive_prev = drive
  let amp_prev = amp_run

  * Next drive
  * A bracket whose higher drive gave no more amplitude is halved on a log scale.
  if drive_low > 0 & drive_high > 0
    let exponent = ln(amp_high / amp_low) / ln(drive_high / drive_low)
    if exponent > 0.01
      let drive = drive_low * (target_pp / amp_low) ^ (1 / exponent)
    else
      let drive = sqrt(drive_low * drive_high)
    end
  else
    let drive = drive * (target_pp / amp_run) ^ (1 / exponent)
  end
end
if found = 0
  echo "drive search: terminal amplitude not within 0.25% after $&max_runs runs"
  quit 1
end
.endc
