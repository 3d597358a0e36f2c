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
* Clamping values of the fine path from a slow_cold transient at 1 mA, 1.45 V at the pin. Without them
* the operating point can land in the coarse state, with the core at zero current, or fail to converge.
.nodeset v(xlimv.cd)=1.447 v(xlimv.ce)=1.447 v(xlimv.ck)=0.2932 v(xlimv.cm)=1.447 v(xlimv.cn)=0.6072
+ v(xlimv.cp)=0.7291 v(xlimv.cr)=0.05314 v(xlimv.cs)=1.447 v(xlimv.d2)=0.9651 v(xlimv.d3)=0.7238
+ v(xlimv.d4)=0.4825 v(xlimv.d5)=0.2413 v(xlimv.e1)=0.7135 v(xlimv.e2)=0.6638 v(xlimv.e3)=0.661
+ v(xlimv.fdead)=9.207e-10 v(xlimv.fh)=0.0001437 v(xlimv.fl)=0.4444 v(xlimv.fok)=1.402
+ v(xlimv.fs)=0.1604 v(xlimv.g1)=0.642 v(xlimv.g2)=0.6411 v(xlimv.gate)=0.8259 v(xlimv.nb)=0.6812
+ v(xlimv.ng)=0.6391 v(xlimv.nm)=1.226 v(xlimv.oa)=0.5646 v(xlimv.pb)=0.5848 v(xlimv.r2n1)=1.157
+ v(xlimv.r2n10)=0.7106 v(xlimv.r2n2)=1.108 v(xlimv.r2n3)=1.058 v(xlimv.r2n4)=1.008
+ v(xlimv.r2n5)=0.9587 v(xlimv.r2n6)=0.9091 v(xlimv.r2n7)=0.8595 v(xlimv.r2n8)=0.8098
+ v(xlimv.r2n9)=0.7602 v(xlimv.sb)=0.7136 v(xlimv.sk)=0.2845 v(xlimv.sr)=0.2932 v(xlimv.tap)=1.206
+ v(xlimv.tc)=0.1556 v(xlimv.ten)=0.0001066 v(xlimv.tg)=0.5018 v(xlimv.valid)=1.447
+ v(xlimv.validn)=8.945e-10 v(xlimv.vb)=0.1613 v(xlimv.vref)=1.207
.nodeset v(xlimi.cd)=1.447 v(xlimi.ce)=1.447 v(xlimi.ck)=0.2932 v(xlimi.cm)=1.447 v(xlimi.cn)=0.6072
+ v(xlimi.cp)=0.7291 v(xlimi.cr)=0.05314 v(xlimi.cs)=1.447 v(xlimi.d2)=0.9651 v(xlimi.d3)=0.7238
+ v(xlimi.d4)=0.4825 v(xlimi.d5)=0.2413 v(xlimi.e1)=0.7135 v(xlimi.e2)=0.6638 v(xlimi.e3)=0.661
+ v(xlimi.fdead)=9.207e-10 v(xlimi.fh)=0.0001437 v(xlimi.fl)=0.4444 v(xlimi.fok)=1.402
+ v(xlimi.fs)=0.1604 v(xlimi.g1)=0.642 v(xlimi.g2)=0.6411 v(xlimi.gate)=0.8259 v(xlimi.nb)=0.6812
+ v(xlimi.ng)=0.6391 v(xlimi.nm)=1.226 v(xlimi.oa)=0.5646 v(xlimi.pb)=0.5848 v(xlimi.r2n1)=1.157
+ v(xlimi.r2n10)=0.7106 v(xlimi.r2n2)=1.108 v(xlimi.r2n3)=1.058 v(xlimi.r2n4)=1.008
+ v(xlimi.r2n5)=0.9587 v(xlimi.r2n6)=0.9091 v(xlimi.r2n7)=0.8595 v(xlimi.r2n8)=0.8098
+ v(xlimi.r2n9)=0.7602 v(xlimi.sb)=0.7136 v(xlimi.sk)=0.2845 v(xlimi.sr)=0.2932 v(xlimi.tap)=1.206
+ v(xlimi.tc)=0.1556 v(xlimi.ten)=0.0001066 v(xlimi.tg)=0.5018 v(xlimi.valid)=1.447
+ v(xlimi.validn)=8.945e-10 v(xlimi.vb)=0.1613 v(xlimi.vref)=1.207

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
