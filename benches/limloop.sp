HAZIR limloop: clamp loop phase margin against source resistance and load

.include cells/hazir_limiter.spice

* LOOP BREAK
* The limiter senses and sinks at the same pin, so a break at the pin joins two one-ports: the network
* (source resistance, 1 nF, load) and the limiter's pin admittance, which holds the whole clamp loop.
* A series voltage injection there reads Tv = Z_net Y_lim exactly, and 1 + Tv has the zeros of the
* clamp loop's 1 + T plus those of the passive network, which are stable. A current injection in a
* second copy reads Ti, and Tv Ti = 1 shows that no other path crosses the break; Middlebrook's
* double-injection T = (Tv Ti - 1)/(Tv + Ti + 2) is therefore zero here and not used. The two
* injections run in two like copies of the circuit in one ac analysis.

* SOURCE AND LOAD
* vsrc puts ishunt into the shunt at every source resistance, with vknee at the pin and rload beside
* it. vknee starts at 1.46 V and is then taken from the operating point five times, because at 500 Ohm
* a knee 10 mV off moves the shunt current by 20 uA.
.param rs=1k rload=10k ishunt=1m vknee=1.46
.param vdrive={vknee + rs*(ishunt + vknee/rload)}

* COPY V: VOLTAGE INJECTION
vsrcv srcv 0 dc {vdrive}
rsrcv srcv netv {rs}
choldv netv 0 1n
rloadv netv 0 {rload}
vinj pinv netv dc 0 ac 1
xlimv pinv 0 hazir_limiter

* COPY I: CURRENT INJECTION
vsrci srci 0 dc {vdrive}
rsrci srci neti {rs}
choldi neti 0 1n
rloadi neti 0 {rload}
vbreak pini neti dc 0
iinj 0 pini dc 0 ac 1
xlimi pini 0 hazir_limiter

* The corner is told by the temperature, which the rectifier's source table needs.
btemp tcorner 0 v = temper
rtemp tcorner 0 1meg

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
* CASES
* Stiff sources first (pm_deg): 0.5 to 5 kOhm into 10 kOhm at four shunt currents. Then the
* rectifier as the source (pm_rect_deg): its own output resistance near the knee at the current it
* gives there, into 5, 10 and 50 kOhm, from 5 uA to 1 mA of shunt current.
compose stiffrs values 500 1k 2k 5k
compose stiffis values 10u 100u 1m 2m
compose rectrl values 5k 10k 50k
compose rectis values 5u 10u 20u 50u 100u 300u 1m

* RECTIFIER OUTPUT RESISTANCE
* `make source-resistance` on the extracted cascade, drawn as in 743c11c: vout held 10 mV either side of
* 1.455 V at a fixed coil drive of 0.8 to 6 mA, mean currents over the last 20 carrier cycles of
* 30 us (benches/rectout.sp). Each row is the current that the cascade gives at 1.455 V (uA) and
* its output resistance there (kOhm). Between rows the resistance is interpolated, and beyond the
* table it is held at the end row.
compose ttia values 3.33 27.2 84.5 160.2 308.1 555.6 903.5
compose ttrs values 5.61 5.63 5.82 6.05 6.61 10.80 11.10
compose scia values 20.3 42.7 97.6 171.0 313.7 553.1 898.0
compose scrs values 13.38 14.49 16.07 17.39 21.93 25.16 23.62
compose fhia values 25.9 105.7 261.4 524.5 893.5
compose fhrs values 2.43 2.49 2.82 3.38 5.42

let ncases = 37
let casekind = vector(37)
let casers = vector(37)
let caserl = vector(37)
let caseis = vector(37)
let c = 0
let n = 0
while n < 4
  let j = 0
  while j < 4
    let casekind[const.c] = 0
    let casers[const.c] = const.stiffrs[const.j]
    let caserl[const.c] = 10k
    let caseis[const.c] = const.stiffis[const.n]
    let c = const.c + 1
    let j = const.j + 1
  end
  let n = const.n + 1
end
let n = 0
while n < 3
  let j = 0
  while j < 7
    let casekind[const.c] = 1
    let casers[const.c] = 0
    let caserl[const.c] = const.rectrl[const.n]
    let caseis[const.c] = const.rectis[const.j]
    let c = const.c + 1
    let j = const.j + 1
  end
  let n = const.n + 1
end

let tablen = 0
let tabia = vector(7)
let tabrs = vector(7)
let isink = 0
let validratio = 0
let rnow = 0
let vknow = 0
let iavail = 0
let k = 0
let c = 0
while c < const.ncases
  let inow = const.caseis[const.c]
  let rlnow = const.caserl[const.c]
  let kind = const.casekind[const.c]
  alterparam ishunt = $&inow
  alterparam rload = $&rlnow
  alterparam vknee = 1.46
  let rnow = const.casers[const.c]
  if kind eq 0
    alterparam rs = $&rnow
  else
    alterparam rs = 10k
  end
  reset
  op
  if kind eq 1
    * Table of the corner: slow_cold at 0 C, fast_hot at 70 C, tt between
    let tnow = v(tcorner)
    let tablen = 7
    let tabia = const.ttia
    let tabrs = const.ttrs
    if tnow < 20
      let tabia = const.scia
      let tabrs = const.scrs
    end
    if tnow > 50
      let tablen = 5
      let tabia = const.fhia
      let tabrs = const.fhrs
    end
  end
  repeat 5
    let vknow = v(pinv)
    alterparam vknee = $&vknow
    if kind eq 1
      let iavail = (const.inow + const.vknow/const.rlnow)*1e6
      let rnow = const.tabrs[0]*1k
      if iavail > const.tabia[const.tablen - 1]
        let rnow = const.tabrs[const.tablen - 1]*1k
      end
      let k = 0
      while k < const.tablen - 1
        if iavail >= const.tabia[const.k]
          if iavail <= const.tabia[const.k + 1]
            let rnow = 1k*(const.tabrs[const.k] + (const.tabrs[const.k + 1] - const.tabrs[const.k])*(iavail - const.tabia[const.k])/(const.tabia[const.k + 1] - const.tabia[const.k]))
          end
        end
        let k = const.k + 1
      end
      alterparam rs = $&rnow
    end
    reset
    op
  end
  let isink = -i(vinj)
  let validratio = v(xlimv.valid)/v(pinv)
  echo "limloop: rs $&rnow Ohm, load $&rlnow Ohm, shunt current $&isink A for $&inow A, pin $&v(pinv) V"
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
  let good = 1
  if iratio < 0.5
    let good = 0
  end
  if iratio > 2
    let good = 0
  end
  if kind eq 0
    if good eq 1
      echo "pm_deg = $&pm"
    else
      echo "pm_deg = failed"
    end
  else
    if good eq 1
      echo "pm_rect_deg = $&pm"
    else
      echo "pm_rect_deg = failed"
    end
  end
  let c = const.c + 1
end
.endc

.end
