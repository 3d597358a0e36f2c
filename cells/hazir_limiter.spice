.subckt hazir_limiter vout gnd

* VALID
* valid is high (near vout) while the fine path holds the shunt gate and low while the coarse path does.
* xcvb lifts vb with a fast rise of vout, so the limiter starts in the coarse state.
xcvb vout vb cap_cmim w=6u l=6u
xvi1 valid vb vout vout sg13_hv_pmos w=1u l=1u
xvi2 valid vb gnd gnd sg13_hv_nmos w=1u l=1u
xvi3 validn valid vout vout sg13_hv_pmos w=1u l=1u
xvi4 validn valid gnd gnd sg13_hv_nmos w=1u l=1u

* DIVIDER
* Six like diodes, each with its well on its own drain, so the tap sits at 5/6 of vout. The forward
* well bias gives about 25 times the subthreshold current of a well on source.
* 40u/0.5u: about 20 nA at 1.44 V typical, 1 mV of VT sigma per element
xd1 tap tap vout tap sg13_hv_pmos w=40u l=0.5u
xd2 d2 d2 tap d2 sg13_hv_pmos w=40u l=0.5u
xd3 d3 d3 d2 d3 sg13_hv_pmos w=40u l=0.5u
xd4 d4 d4 d3 d4 sg13_hv_pmos w=40u l=0.5u
xd5 d5 d5 d4 d5 sg13_hv_pmos w=40u l=0.5u
xd6 gnd gnd d5 gnd sg13_hv_pmos w=40u l=0.5u
* About 1.2 pF, five times the load of tap (the gain stage gate and about 64 fF of the drawn tap's wiring to
* nets other than vout), so a fast step of vout lands on the tap at 5/6 before the diodes take over. At
* slow_cold the diodes need about 0.1 ms, so this ratio sets the knee in the first tens of microseconds
* after the handover. At 26 um, the size that matched the schematic's tap, the drawn tap sat about 1.5%
* low after a 2.0 Vpp start-up at slow_cold, and vout came down 16 mV over 40 us (doc/notes/limiter-layout.md).
xctap vout tap cap_cmim w=28.5u l=28.5u

* COARSE BIAS
* nMOS beta multiplier, I = n VT ln(8) / Rb, about 55 nA at 37 C. Small devices, so the bias is up
* within about 1 us once vout passes 0.8 V.
xcn1 cn cn gnd gnd sg13_hv_nmos w=2u l=2u
xcn2 cp cn cr gnd sg13_hv_nmos w=16u l=2u ng=2       ; eight units
xcrb cr gnd gnd rhigh w=0.5u l=84u b=3               ; Rb, four 250 kOhm units
xcp1 cp cp vout vout sg13_hv_pmos w=2u l=2u
xcp2 cn cp vout vout sg13_hv_pmos w=2u l=2u

* COARSE START-UP
* xcst pushes current into cn while cs is low. Once the bias runs, xcsc charges cs to vout and no
* static current is left in this path.
xcst cn cs vout vout sg13_hv_pmos w=1u l=1u
xcsc cs cp vout vout sg13_hv_pmos w=4u l=2u           ; twice the bias current, ends the kick early
xccs gnd cs gnd gnd sg13_hv_nmos w=4u l=4u            ; holds cs low while vout rises

* COARSE THRESHOLD
* xmc sources current into the shunt gate once vout exceeds ng plus its own VSG, against the sink of
* four bias currents below. ng is a PTAT drop on 24 units against the 4 of Rb, so the knee is one HV
* VSG plus a resistor-ratio PTAT term.
xcpg1 ng cp vout vout sg13_hv_pmos w=2u l=2u
xcpg2 ng cp vout vout sg13_hv_pmos w=2u l=2u
xrg ng gnd gnd rhigh w=0.5u l=84u b=23
* About 25 fF, which slows the PTAT drop on ng at a 2.0 Vpp start-up, so that the coarse path acts on the
* peak sooner. More lengthens the dip that xmc makes at a slow start-up before ng has its drop.
xcng ng gnd cap_cmim w=4u l=4u
* enable: with the bias dead, cp sits at vout and xcen cuts xmc off
xcen ce cp vout vout sg13_hv_pmos w=8u l=0.5u
xmc cd ng ce vout sg13_hv_pmos w=10u l=2u             ; weak inversion, so its VSG falls with temperature
xcsw gate valid cd vout sg13_hv_pmos w=4u l=0.5u
* Four bias currents: one alone let xcc hold the rise of vout to about 0.04 V/us, which took a 1.2 Vpp
* start-up in conv to 20 us at tt. Four allow about 0.2 V/us against 1 pF.
* The sink is four copies of the bias branch (xcn2 on Rb), so it follows the branch current and not cn.
* A plain 8u/2u mirror carried about 10 uA while cn overshoots at start-up, which pulled the gate down
* during a 2.0 Vpp rise at slow_cold and let vout run to 1.80 V.
xcsk1 gate cn sr gnd sg13_hv_nmos w=64u l=2u ng=8     ; four times xcn2
xcsr sr ck gnd rhigh w=0.5u l=84u b=0                 ; Rb/4
xcsk2 ck validn gnd gnd sg13_hv_nmos w=2u l=0.5u

* FLOOR TEST
* vb falls once vref exceeds the VGS of xfl2 plus a PTAT drop, about 1.03 V typical against 1.22 V
* settled. xfh shorts four units while valid is high, which gives about 50 mV of hysteresis.
xfl1 vb cp vout vout sg13_hv_pmos w=2u l=2u
xfl2 vb vref fs gnd sg13_hv_nmos w=4u l=4u
xrf fs fh gnd rhigh w=0.5u l=84u b=11
xrh fh gnd gnd rhigh w=0.5u l=84u b=3
xfh fh valid gnd gnd sg13_hv_nmos w=2u l=1u
* Without about 40 fF on fh the floor test's regenerative edge had no time constant, and the time step
* collapsed at xq1 when valid rose.
xcfh fh gnd cap_cmim w=5u l=5u

* CORE MIRROR
* 100 nA a branch. 80 um2 keeps the vref branch within about 0.5% of the core current.
xmpa e1 pb vout vout sg13_hv_pmos w=4u l=20u
xmpb sb pb vout vout sg13_hv_pmos w=4u l=20u
xmpc vref pb vout vout sg13_hv_pmos w=4u l=20u
xmpd nb pb vout vout sg13_hv_pmos w=4u l=20u
* About 1 pF, so pb follows a fast rise of vout and the mirror current does not jump with it
xcpb vout pb cap_cmim w=26u l=26u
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
* R1 = VT ln(8) / I, about 560 kOhm for 100 nA
xr1 sb e2 gnd rhigh w=0.5u l=190u

* CORE AMPLIFIER
* Forces e1 = sb. Its tail comes from the coarse bias, so its slew does not grow with the core current
* and the core approaches its final current from below. The pair and load offsets reach vout about 13
* times and set most of the knee's spread. Larger loads than these slow oa enough for vref to overshoot
* after a fast rise at slow_cold.
xmn1 pb e1 tc gnd sg13_hv_nmos w=40u l=5u             ; 200 um2 a side
xmn2 oa sb tc gnd sg13_hv_nmos w=40u l=5u
xml1 pb oa vout vout sg13_hv_pmos w=1u l=16u          ; long, for a low gm against the pair's
xml2 oa oa vout vout sg13_hv_pmos w=1u l=16u
xmt1 tc cn gnd gnd sg13_hv_nmos w=4u l=2u             ; two coarse bias currents

* CORE START-UP
* Three coarse bias currents pull pb down while fdead is high. fdead falls once a quarter-size copy of
* the mirror carries more than a fifth of the coarse bias, about 45% of the final core current. A
* stronger kick overshoots at slow_cold after a fast rise, a weaker one misses the handover time.
xms1 pb cn sk gnd sg13_hv_nmos w=6u l=2u
xms2 sk fdead gnd gnd sg13_hv_nmos w=2u l=1u
xms3 fok pb vout vout sg13_hv_pmos w=1u l=20u
xms4 fok cn gnd gnd sg13_hv_nmos w=1u l=5u
xms5 fdead fok vout vout sg13_hv_pmos w=1u l=1u
xms6 fdead fok gnd gnd sg13_hv_nmos w=1u l=1u

* REFERENCE
* vref = VBE + (R2/R1) VT ln(8), about 1.22 V. R2 is eleven units like R1, so the ratio holds over
* the resistor corners.
xr21 vref r2n1 gnd rhigh w=0.5u l=190u
xr22 r2n1 r2n2 gnd rhigh w=0.5u l=190u
xr23 r2n2 r2n3 gnd rhigh w=0.5u l=190u
xr24 r2n3 r2n4 gnd rhigh w=0.5u l=190u
xr25 r2n4 r2n5 gnd rhigh w=0.5u l=190u
xr26 r2n5 r2n6 gnd rhigh w=0.5u l=190u
xr27 r2n6 r2n7 gnd rhigh w=0.5u l=190u
xr28 r2n7 r2n8 gnd rhigh w=0.5u l=190u
xr29 r2n8 r2n9 gnd rhigh w=0.5u l=190u
xr210 r2n9 r2n10 gnd rhigh w=0.5u l=190u
xr211 r2n10 e3 gnd rhigh w=0.5u l=190u
* about 0.25 pF, keeps the gain stage's gate coupling off vref without slowing it past a few us
xcref vref gnd cap_cmim w=13u l=13u
* twelve units, which trim the knee to about 1.451 V typical, so that the 1 ms ramp of limramp stays
* under 1.50 V with the gain stage's smaller tail
xq3a gnd gnd e3 pnpMPA
xq3b gnd gnd e3 pnpMPA
xq3c gnd gnd e3 pnpMPA
xq3d gnd gnd e3 pnpMPA
xq3e gnd gnd e3 pnpMPA
xq3f gnd gnd e3 pnpMPA
xq3g gnd gnd e3 pnpMPA
xq3h gnd gnd e3 pnpMPA
xq3i gnd gnd e3 pnpMPA
xq3j gnd gnd e3 pnpMPA
xq3k gnd gnd e3 pnpMPA
xq3l gnd gnd e3 pnpMPA

* GAIN STAGE
* Symmetric OTA, tap against vref, output on the shunt gate. Its tail runs only while valid is high,
* so with the reference not valid its output leaves the gate to the coarse path.
xmg1 g1 tap tg gnd sg13_hv_nmos w=18u l=9u            ; offset reaches vout 1.2 times; sets the tap load
xmg2 g2 vref tg gnd sg13_hv_nmos w=18u l=9u
* The tail is 0.4 of a core current. The stage's gm over the Miller capacitor sets the integrating
* corner of the fine loop, which must lie near or under the crossover at 5 uA of shunt current, where
* the rectifier's output resistance at slow_cold and a 50 kOhm load put the hold capacitor's pole near
* 14 kHz. A lower tail keeps the stage's DC gain, which source resistors would have cut.
xmt2 tg nb ten gnd sg13_hv_nmos w=1.6u l=20u
xmt3 ten valid gnd gnd sg13_hv_nmos w=2u l=0.5u
* 1:1 output mirrors. With 1:4 the stage's integrating zero sat near 500 kHz, above the crossover at
* 100 uA of shunt current, and limloop gave 11 deg at fast_hot. Square devices leave the pair enough
* headroom at 1.2 V, where a 2u/10u load kept both outputs at half the tail.
xmg3 g1 g1 vout vout sg13_hv_pmos w=4u l=4u
xmg4 gate g1 vout vout sg13_hv_pmos w=4u l=4u
xmg5 g2 g2 vout vout sg13_hv_pmos w=4u l=4u
xmg6 nm g2 vout vout sg13_hv_pmos w=4u l=4u
xmg7 nm nm gnd gnd sg13_hv_nmos w=4u l=4u
xmg8 gs nm gnd gnd sg13_hv_nmos w=4u l=4u

* GATE FLOOR
* The sink reaches the gate through a diode a fifth of the shunt's size, so below the knee the gate
* stays near the VGS at which the shunt carries five times the stage's leftover sink current instead of
* falling to 0 V. Wound down to 0 V, the gate needed about 20 us to come back on the 1 ms ramp, and vout
* passed the knee by up to 70 mV. The diode is sized with the tail: a larger one lowers the floor and
* slows the ramp, a smaller one leaves the sink too little headroom at 5 to 10 uA of shunt current.
xgd gate gate gs gnd sg13_hv_nmos w=80u l=0.5u ng=8
* About 0.15 pF, the gate capacitance that the smaller diode gave up. Without it the Miller capacitor put
* more of a 1.2 Vpp start-up onto the gate before the coarse bias runs, and 1.1 V came about 0.4 us later
* at slow_cold.
xcg gate gnd cap_cmim w=10u l=10u

* SHUNT
* About 1 pF of Miller capacitance: the gate is the dominant pole of both loops. A rise of vout faster
* than the coarse sink allows couples into the gate and clamps vout before the coarse bias is up. With
* 1.5 pF the coupling took the 1.2 Vpp start-up at slow_cold to 20.7 us.
xcc vout gate cap_cmim w=26u l=26u
* 400u/0.5u sinks 2 mA at slow_cold with about 0.9 V on its gate
xshunt vout gate gnd gnd sg13_hv_nmos w=400u l=0.5u ng=40

.ends hazir_limiter
