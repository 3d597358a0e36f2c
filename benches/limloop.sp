HAZIR limloop: clamp loop phase margin against source resistance

.include cells/hazir_limiter.spice

.param rs=1k vsrc=2.6
.param nvo=1.44 ng=0.68 nvref=1.2 ntap=1.2 ne1=0.62 ne2a=0.62 ne2=0.56 ne3=0.62 na3=0.8
.param nnb=0.6 ntail=0.5 nx=0.8 ny=0.8 nz=0.8 nw=1.4 nd1=0.24 nd2=0.48 nd3=0.72 nd4=0.96

* SOURCE AND LOAD
* The transient ramps the source up so that the self-biased core starts as it does in use. The
* operating point for the AC run is then solved from the settled node voltages.
vs src 0 dc {vsrc} pwl(0 0 50u {vsrc})
rsrc src vo {rs}
chold vo 0 1n
rload vo 0 10k

* INJECTION
* The break is the limiter pin, one node that carries both the sensing and the shunt current, so a
* current injection there only returns the inverse of the voltage ratio (Tv Ti = 1) and the double
* injection collapses. The series source gives the ratio of the two admittances at the pin exactly,
* T = Y_lim / Y_ext, and the closed-loop poles are the roots of 1 + T.
vinj vl vo dc 0 ac 1
xlim vl 0 hazir_limiter

.nodeset v(vo)={nvo} v(vl)={nvo} v(xlim.g)={ng} v(xlim.vref)={nvref} v(xlim.tap)={ntap}
+ v(xlim.e1)={ne1} v(xlim.e2a)={ne2a} v(xlim.e2)={ne2} v(xlim.e3)={ne3} v(xlim.a3)={na3}
+ v(xlim.nb)={nnb} v(xlim.tail)={ntail} v(xlim.x)={nx} v(xlim.y)={ny} v(xlim.z)={nz} v(xlim.w)={nw}
+ v(xlim.d1)={nd1} v(xlim.d2)={nd2} v(xlim.d3)={nd3} v(xlim.d4)={nd4}

.control
* About 1 mA of clamp current at each source resistance, 0.5 mA through 5 kOhm.
foreach rsource 500 1000 2000 5000
  let iclamp = 1m
  if $rsource > 2000
    let iclamp = 0.5m
  end
  let vsource = 1.445 + (iclamp + 1.445/10k)*$rsource
  alterparam rs = $rsource
  alterparam vsrc = $&vsource
  foreach node vo g vref tap e1 e2a e2 e3 a3 nb tail x y z w d1 d2 d3 d4
    alterparam n$node = 0
  end
  reset
  tran 1u 400u uic

  * settled nodes as hints for the operating point
  meas tran settled find v(vo) at=399u
  alterparam nvo = $&settled
  meas tran settled find v(xlim.g) at=399u
  alterparam ng = $&settled
  meas tran settled find v(xlim.vref) at=399u
  alterparam nvref = $&settled
  meas tran settled find v(xlim.tap) at=399u
  alterparam ntap = $&settled
  meas tran settled find v(xlim.e1) at=399u
  alterparam ne1 = $&settled
  meas tran settled find v(xlim.e2a) at=399u
  alterparam ne2a = $&settled
  meas tran settled find v(xlim.e2) at=399u
  alterparam ne2 = $&settled
  meas tran settled find v(xlim.e3) at=399u
  alterparam ne3 = $&settled
  meas tran settled find v(xlim.a3) at=399u
  alterparam na3 = $&settled
  meas tran settled find v(xlim.nb) at=399u
  alterparam nnb = $&settled
  meas tran settled find v(xlim.tail) at=399u
  alterparam ntail = $&settled
  meas tran settled find v(xlim.x) at=399u
  alterparam nx = $&settled
  meas tran settled find v(xlim.y) at=399u
  alterparam ny = $&settled
  meas tran settled find v(xlim.z) at=399u
  alterparam nz = $&settled
  meas tran settled find v(xlim.w) at=399u
  alterparam nw = $&settled
  meas tran settled find v(xlim.d1) at=399u
  alterparam nd1 = $&settled
  meas tran settled find v(xlim.d2) at=399u
  alterparam nd2 = $&settled
  meas tran settled find v(xlim.d3) at=399u
  alterparam nd3 = $&settled
  meas tran settled find v(xlim.d4) at=399u
  alterparam nd4 = $&settled
  reset
  op
  let isink = -i(vs) - v(vo)/10k
  print v(vo) isink
  set clamped = 0
  if isink > 0.3m & isink < 2m
    set clamped = 1
  end

  ac dec 40 100 100meg
  let ratio = -v(vo)/v(vl)
  let gain = db(ratio)
  let phase = 180/PI*cph(ratio)
  meas ac fcross when gain=0 fall=1
  meas ac phcross find phase when gain=0 fall=1
  let pm_deg = 180 + phcross

  * A case that did not settle into the clamp has no margin to report.
  if $clamped = 1
    print pm_deg
  else
    echo "pm_deg = failed"
  end
end
.endc

.end
