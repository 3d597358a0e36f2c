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
* vsrc puts about 1 mA into the shunt at every source resistance: 1.44 V at the pin, 10 kOhm beside it.
.param rs=1k
.param vdrive={1.44 + rs*(1m + 1.44/10k)}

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
.nodeset v(pinv)=1.43 v(pini)=1.43 v(netv)=1.43 v(neti)=1.43
* Clamping values from a slow_cold transient, 1.4 mA at 1.43 V. Without them the operating point
* fails to converge at slow_cold.
.nodeset v(xlimv.d2)=0.953 v(xlimv.d3)=0.715 v(xlimv.d4)=0.476 v(xlimv.d5)=0.238 v(xlimv.dn)=0.633 v(xlimv.e1)=0.681 v(xlimv.e2)=0.62 v(xlimv.e3)=0.631
+ v(xlimv.g1)=0.658 v(xlimv.g2)=0.667 v(xlimv.nb)=0.611 v(xlimv.nm)=0.615 v(xlimv.oa)=0.649 v(xlimv.out)=0.857 v(xlimv.pb)=0.544 v(xlimv.sb)=0.681
+ v(xlimv.st)=0 v(xlimv.tap)=1.191 v(xlimv.tc)=0.149 v(xlimv.tg)=0.504 v(xlimv.valid)=1.43 v(xlimv.vref)=1.186
.nodeset v(xlimi.d2)=0.953 v(xlimi.d3)=0.715 v(xlimi.d4)=0.476 v(xlimi.d5)=0.238 v(xlimi.dn)=0.633 v(xlimi.e1)=0.681 v(xlimi.e2)=0.62 v(xlimi.e3)=0.631
+ v(xlimi.g1)=0.658 v(xlimi.g2)=0.667 v(xlimi.nb)=0.611 v(xlimi.nm)=0.615 v(xlimi.oa)=0.649 v(xlimi.out)=0.857 v(xlimi.pb)=0.544 v(xlimi.sb)=0.681
+ v(xlimi.st)=0 v(xlimi.tap)=1.191 v(xlimi.tc)=0.149 v(xlimi.tg)=0.504 v(xlimi.valid)=1.43 v(xlimi.vref)=1.186

.control
let rlist = vector(4)
let rlist[0] = 500
let rlist[1] = 1k
let rlist[2] = 2k
let rlist[3] = 5k
let j = 0
let isink = 0
while j < 4
  let rnow = const.rlist[const.j]
  alterparam rs = $&rnow
  reset
  op
  let isink = -i(vinj)*1e3
  echo "limloop: rs $&rnow Ohm, shunt current $&isink mA, pin $&v(pinv) V"
  ac dec 20 100 100meg
  let tv = -v(netv)/v(pinv)
  let ti = i(vbreak)/(1 - i(vbreak))
  let closure = mag(tv*ti - 1)
  meas ac closure_max max closure
  let tmag = mag(tv)
  let tph = cph(tv)*180/pi
  meas ac fc when tmag=1 fall=1
  meas ac ph_at_fc find tph at=fc
  let pm = 180 + ph_at_fc
  echo "limloop: largest |Tv Ti - 1| $&closure_max"
  echo "limloop: crossover $&fc Hz"
  * A run that did not land in the clamping state is no result.
  if isink < 0.3
    echo "pm_deg = failed"
  else
    if isink > 2
      echo "pm_deg = failed"
    else
      echo "pm_deg = $&pm"
    end
  end
  let j = const.j + 1
end
.endc

.end
