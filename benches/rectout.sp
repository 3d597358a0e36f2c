HAZIR rectout: output resistance of the cascade near the limiter's knee

.param vin_pp=1.2 drive_fixed=1m t_run=30u
.param vhold=1.455
.include $ROOT/benches/tank.inc

xcas rfp rfn v1 v2 vout 0 hazir_cascade

* OUTPUT HELD
* vout is held 10 mV either side of the knee. The hold source carries what the cascade gives, and the
* difference of the two means over the last 20 carrier cycles is the small-signal output current.
vhold vout 0 dc {vhold}

.control
set num_threads=1
save rfp rfn i(vhold) drivefixed
let ilist = vector(2)
let vlist = vector(2)
let vlist[0] = 1.445
let vlist[1] = 1.465
let k = 0
let amp = 0
let drive = 0
tran 1n 2n
let drive = drivefixed[0]
alterparam iamp = $&drive
while k < 2
  let vnow = const.vlist[const.k]
  alterparam vhold = $&vnow
  reset
  tran 0.2n 30u 0 1n
  let window_start = 30u - 20/13.56e6
  let terminal = v(rfp) - v(rfn)
  let iout = i(vhold)
  meas tran imean avg iout from=$&window_start to=30u
  meas tran amprun pp terminal from=$&window_start to=30u
  let ilist[const.k] = imean
  let amp = amprun
  let k = const.k + 1
end
let rout = (1.465 - 1.445)/(ilist[0] - ilist[1])/1000
let iknee = (ilist[0] + ilist[1])/2*1e6
echo "rout_kohm = $&rout"
echo "iknee_ua = $&iknee"
echo "terminal_vpp = $&amp"
.endc
.end
