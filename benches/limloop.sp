HAZIR limloop: clamp loop phase margin against source resistance

.include cells/hazir_limiter.spice

* LOOP BREAK
* The limiter senses and sinks at the same pin, so a break at the pin joins two one-ports: the network
* (source resistance, 1 nF, 10 kOhm) and the limiter's pin admittance, which holds the whole clamp loop.
* A series voltage injection there reads Tv = Z_net Y_lim exactly, and 1 + Tv has the zeros of the
* clamp loop's 1 + T plus those of the passive network, which are stable. A current injection in a
* second copy reads Ti, and Tv Ti = 1 shows that no other path crosses the break; Middlebrook's
* double-injection T = (Tv Ti - 1)/(Tv + Ti + 2) is therefore zero here and not used. The two
* injections run in two like copies of the circuit in one ac analysis.

* SOURCE AND LOAD
* vsrc puts ishunt into the shunt at every source resistance, with vknee at the pin and 10 kOhm beside
* it. vknee starts at 1.46 V and is then taken from the operating point five times, because at 500 Ohm
* a knee 10 mV off moves the shunt current by 20 uA.
.param rs=1k ishunt=1m vknee=1.46
.param vdrive={vknee + rs*(ishunt + vknee/10k)}

* COPY V: VOLTAGE INJECTION
vsrcv srcv 0 dc {vdrive}
rsrcv srcv netv {rs}
choldv netv 0 1n
rloadv netv 0 10k
vinj pinv netv dc 0 ac 1
xlimv pinv 0 hazir_limiter

* COPY I: CURRENT INJECTION
vsrci srci 0 dc {vdrive}
rsrci srci neti {rs}
choldi neti 0 1n
rloadi neti 0 10k
vbreak pini neti dc 0
iinj 0 pini dc 0 ac 1
xlimi pini 0 hazir_limiter

* The reference core has a zero-current state, so the operating point is pointed at the clamping one.
.nodeset v(pinv)=1.45 v(pini)=1.45 v(netv)=1.45 v(neti)=1.45
* Clamping values of the fine path from a slow_cold transient, 1.45 V at the pin. Without them the
* operating point can land in the coarse state or fail to converge.
.nodeset v(xlimv.tap)=1.211 v(xlimv.d2)=0.9685 v(xlimv.d3)=0.7264 v(xlimv.d4)=0.4843 v(xlimv.d5)=0.2421
+ v(xlimv.vref)=1.206 v(xlimv.pb)=0.5903 v(xlimv.e1)=0.7135 v(xlimv.e2)=0.6638 v(xlimv.e3)=0.6609
+ v(xlimv.sb)=0.7134 v(xlimv.nb)=0.6811 v(xlimv.tc)=0.1492 v(xlimv.oa)=0.6944 v(xlimv.tg)=0.5032
+ v(xlimv.g1)=0.6421 v(xlimv.g2)=0.6523 v(xlimv.nm)=0.6443 v(xlimv.gate)=0.8259 v(xlimv.valid)=1.453
+ v(xlimv.vb)=0.1613 v(xlimv.cp)=0.7345 v(xlimv.cn)=0.6072 v(xlimv.cr)=0.05315 v(xlimv.cs)=1.453
+ v(xlimv.ng)=0.6393 v(xlimv.ce)=1.453 v(xlimv.cd)=1.453 v(xlimv.ck)=0.2841 v(xlimv.fs)=0.1605
+ v(xlimv.fh)=0.0001427 v(xlimv.fok)=1.408 v(xlimv.sk)=0.2945 v(xlimv.ten)=0.0001058 v(xlimv.validn)=0
+ v(xlimv.fdead)=0
.nodeset v(xlimi.tap)=1.211 v(xlimi.d2)=0.9685 v(xlimi.d3)=0.7264 v(xlimi.d4)=0.4843 v(xlimi.d5)=0.2421
+ v(xlimi.vref)=1.206 v(xlimi.pb)=0.5903 v(xlimi.e1)=0.7135 v(xlimi.e2)=0.6638 v(xlimi.e3)=0.6609
+ v(xlimi.sb)=0.7134 v(xlimi.nb)=0.6811 v(xlimi.tc)=0.1492 v(xlimi.oa)=0.6944 v(xlimi.tg)=0.5032
+ v(xlimi.g1)=0.6421 v(xlimi.g2)=0.6523 v(xlimi.nm)=0.6443 v(xlimi.gate)=0.8259 v(xlimi.valid)=1.453
+ v(xlimi.vb)=0.1613 v(xlimi.cp)=0.7345 v(xlimi.cn)=0.6072 v(xlimi.cr)=0.05315 v(xlimi.cs)=1.453
+ v(xlimi.ng)=0.6393 v(xlimi.ce)=1.453 v(xlimi.cd)=1.453 v(xlimi.ck)=0.2841 v(xlimi.fs)=0.1605
+ v(xlimi.fh)=0.0001427 v(xlimi.fok)=1.408 v(xlimi.sk)=0.2945 v(xlimi.ten)=0.0001058 v(xlimi.validn)=0
+ v(xlimi.fdead)=0

.control
let rlist = vector(4)
let rlist[0] = 500
let rlist[1] = 1k
let rlist[2] = 2k
let rlist[3] = 5k
let ilist = vector(4)
let ilist[0] = 10u
let ilist[1] = 100u
let ilist[2] = 1m
let ilist[3] = 2m
let n = 0
let isink = 0
let validratio = 0
while n < 4
  let inow = const.ilist[const.n]
  alterparam ishunt = $&inow
  let j = 0
  while j < 4
    let rnow = const.rlist[const.j]
    alterparam rs = $&rnow
    alterparam vknee = 1.46
    reset
    op
    repeat 5
      let vknow = v(pinv)
      alterparam vknee = $&vknow
      reset
      op
    end
    let isink = -i(vinj)
    let validratio = v(xlimv.valid)/v(pinv)
    echo "limloop: rs $&rnow Ohm, shunt current $&isink A for $&inow A, pin $&v(pinv) V"
    ac dec 20 1 100meg
    let tv = -v(netv)/v(pinv)
    let ti = i(vbreak)/(1 - i(vbreak))
    let closure = mag(tv*ti - 1)
    meas ac closure_max max closure
    let tmag = mag(tv)
    let tph = cph(tv)*180/pi
    * A gain that never crosses 1 in the band leaves no crossover to measure, so it is checked first.
    meas ac tmax max tmag
    meas ac tmin min tmag
    let fcfound = 0
    let pm = 0
    if tmax > 1
      if tmin < 1
        meas ac fc when tmag=1 fall=1
        meas ac ph_at_fc find tph at=fc
        let pm = 180 + ph_at_fc
        let fcfound = fc
      end
    end
    echo "limloop: largest |Tv Ti - 1| $&closure_max"
    echo "limloop: crossover $&fcfound Hz"
    * A run that did not land in the clamping state of the fine path, or near its current, is no result.
    let iratio = isink/inow
    if validratio < 0.9
      echo "limloop: valid is low, the fine path does not hold the gate"
      let iratio = 0
    end
    if fcfound <= 0
      echo "limloop: no crossover"
      let iratio = 0
    end
    if iratio < 0.5
      echo "pm_deg = failed"
    else
      if iratio > 2
        echo "pm_deg = failed"
      else
        echo "pm_deg = $&pm"
      end
    end
    let j = const.j + 1
  end
  let n = const.n + 1
end
.endc

.end
