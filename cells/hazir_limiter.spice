.subckt hazir_limiter vout gnd

* DIVIDER
* Six like diodes, each with its well on its own drain, so every element sees the same VSG, VDS and
* forward VSB and the tap sits at exactly 5/6 of vout. The forward well bias gives about 25 times the
* subthreshold current of a well on source, so the tap settles within about 0.1 ms even at slow_cold.
* 40u/0.5u: about 20 nA at 1.44 V typical, 1 mV of VT sigma per element
xd1 tap tap vout tap sg13_hv_pmos w=40u l=0.5u
xd2 d2 d2 tap d2 sg13_hv_pmos w=40u l=0.5u
xd3 d3 d3 d2 d3 sg13_hv_pmos w=40u l=0.5u
xd4 d4 d4 d3 d4 sg13_hv_pmos w=40u l=0.5u
xd5 d5 d5 d4 d5 sg13_hv_pmos w=40u l=0.5u
xd6 gnd gnd d5 gnd sg13_hv_pmos w=40u l=0.5u
* about 1 pF, five times the gate load on tap, so the divider keeps its 5/6 above a few kHz
xctap vout tap cap_cmim w=26u l=26u

* CORE MIRROR
* Long devices in moderate inversion: a current error in the vref branch scales the 0.56 V PTAT term,
* so the area and the low gm/I keep its sigma near 0.3%.
xmpa e1 pb vout vout sg13_hv_pmos w=4u l=100u
xmpb sb pb vout vout sg13_hv_pmos w=4u l=100u
xmpc vref pb vout vout sg13_hv_pmos w=4u l=100u
xmpd nb pb vout vout sg13_hv_pmos w=4u l=100u
* tail bias for both amplifiers
xmnd nb nb gnd gnd sg13_hv_nmos w=4u l=20u

* PTAT PAIR
* 8:1 emitter ratio, collectors on the substrate
xq1 gnd gnd e1 pnpMPA
xq2a gnd gnd e2 pnpMPA
xq2b gnd gnd e2 pnpMPA
xq2c gnd gnd e2 pnpMPA
xq2d gnd gnd e2 pnpMPA
xq2e gnd gnd e2 pnpMPA
xq2f gnd gnd e2 pnpMPA
xq2g gnd gnd e2 pnpMPA
xq2h gnd gnd e2 pnpMPA
* R1 = VT ln(8) / I, about 2.2 MOhm for 25 nA
xr1 sb e2 gnd rhigh w=0.5u l=750u

* CORE AMPLIFIER
* Forces e1 = sb. Its inputs sit at one VBE, so the core needs only VBE plus a mirror VDS and runs
* well below the clamp. The pair offset reaches vout about 12 times, hence 400 um2 per side.
xmn1 pb e1 tc gnd sg13_hv_nmos w=40u l=10u
xmn2 oa sb tc gnd sg13_hv_nmos w=40u l=10u
xml1 pb oa vout vout sg13_hv_pmos w=4u l=50u
xml2 oa oa vout vout sg13_hv_pmos w=4u l=50u
xmt1 tc nb gnd gnd sg13_hv_nmos w=4u l=20u

* REFERENCE
* vref = VBE + (R2/R1) VT ln(8), about 1.19 V near its zero-TC point; the 5/6 tap places the clamp
* near 1.44 V. R2 is the same rhigh as R1, so only their ratio counts.
xr2 vref e3 gnd rhigh w=0.5u l=8390u
* Eight units, so e3 sits about 50 mV lower and the detector below releases earlier at slow_cold.
xq3a gnd gnd e3 pnpMPA
xq3b gnd gnd e3 pnpMPA
xq3c gnd gnd e3 pnpMPA
xq3d gnd gnd e3 pnpMPA
xq3e gnd gnd e3 pnpMPA
xq3f gnd gnd e3 pnpMPA
xq3g gnd gnd e3 pnpMPA
xq3h gnd gnd e3 pnpMPA
* about 0.6 pF, keeps vout steps off vref
xcref vref gnd cap_cmim w=20u l=20u

* GAIN STAGE
* Symmetric OTA, tap against vref, output on the shunt gate. The pair offset reaches vout 1.2 times.
xmg1 g1 tap tg gnd sg13_hv_nmos w=20u l=10u
xmg2 g2 vref tg gnd sg13_hv_nmos w=20u l=10u
* two core currents
xmt2 tg nb gnd gnd sg13_hv_nmos w=8u l=20u
* Both output mirrors are 1:4, so the output can swing the shunt gate four times faster. Below the
* knee all the tail flows in the 1:1 g2 branch, so the idle current does not grow.
xmg3 g1 g1 vout vout sg13_hv_pmos w=2u l=10u
xmg4 out g1 vout vout sg13_hv_pmos w=8u l=10u
xmg5 g2 g2 vout vout sg13_hv_pmos w=2u l=10u
xmg6 nm g2 vout vout sg13_hv_pmos w=2u l=10u
xmg7 nm nm gnd gnd sg13_hv_nmos w=2u l=10u
xmg8 out nm gnd gnd sg13_hv_nmos w=8u l=10u
* Near 0.7 V the pair and its loads run out of headroom, both mirror gates collapse and the two output
* branches carry equal currents, which left the shunt gate near 0.55 V. A fixed sink of a quarter of
* the tail makes the output default low there, at the cost of a small offset at the pair.
xmgk out nb gnd gnd sg13_hv_nmos w=2u l=20u
* Miller capacitor, about 1 pF: the gain stage output becomes the dominant pole and the hold capacitor
* with the shunt gm the second one
xcc vout out cap_cmim w=26u l=26u

* SHUNT
* 400u/0.5u sinks 2 mA at slow_cold with about 1 V on its gate
xms vout out gnd gnd sg13_hv_nmos w=400u l=0.5u ng=40

* START-UP
* dn stays high until the core current puts a few hundred mV across R2 (the vgs of xmvd). Until then
* st is high and xmk pulls pb down to start the core. Once the core runs only the pA to nA current of
* xmvs flows here.
* xmvs has 1/320 of the W/L of a divider element
xmvs dn tap vout tap sg13_hv_pmos w=0.5u l=2u
* narrow, so its leakage cannot pull dn down while the core is dead
xmvd dn vref e3 gnd sg13_hv_nmos w=4u l=1u
* dn and valid follow a fast vout ramp through these caps, so st starts high
xcdn vout dn cap_cmim w=6u l=6u
* dn falls only to about one VBE, so xmi1 gets the forward well bias of a divider element
xmi1 valid dn vout tap sg13_hv_pmos w=2u l=1u
* weak pull-down, so xmi1 wins once dn has fallen
xmi2 valid dn gnd gnd sg13_hv_nmos w=0.5u l=20u
xcvalid valid gnd cap_cmim w=6u l=6u
xmj1 st valid vout vout sg13_hv_pmos w=1u l=1u
xmj2 st valid gnd gnd sg13_hv_nmos w=1u l=1u
* long, so the start current stays near 1 uA and the core amplifier takes over quickly on release
xmk pb st gnd gnd sg13_hv_nmos w=0.5u l=40u

* SHUNT HOLD
* A copy of the detector above with xmwd on e1 instead of e3, so the shunt is held until vref itself is
* up, while st only tells that the core runs. In a start-up of a few us e3 lags vref by tens of us, and
* vref - e3 passed the xmvd threshold with vref near 0.66 V. A release there drove the shunt fully on,
* vout fell below 0.8 V, and the core and the gain stage then sat out of headroom with the clamp
* holding vout near 0.96 V. A core that runs but is starved of headroom gives a low vref, so it must
* not release the shunt either. Every device has the size of its counterpart above.
xmws dh tap vout tap sg13_hv_pmos w=0.5u l=2u
xmwd dh vref e1 gnd sg13_hv_nmos w=4u l=1u
xcdh vout dh cap_cmim w=6u l=6u
xmw1 rdy dh vout tap sg13_hv_pmos w=2u l=1u
xmw2 rdy dh gnd gnd sg13_hv_nmos w=0.5u l=20u
xcrdy rdy gnd cap_cmim w=6u l=6u
xmx1 sh rdy vout vout sg13_hv_pmos w=1u l=1u
xmx2 sh rdy gnd gnd sg13_hv_nmos w=1u l=1u
xmh out sh gnd gnd sg13_hv_nmos w=1u l=1u

.ends hazir_limiter
