.subckt hazir_limiter vout gnd

* DIVIDER
* Six like diodes with the well on the gate. The forward well bias raises the string current 20 to 40
* times (0.3 nA at 1.44 V at slow_cold), so the tap returns to 5/6 of vout within about 1 ms.
xd6 tap tap vout tap sg13_hv_pmos w=20u l=0.5u
xd5 d4 d4 tap d4 sg13_hv_pmos w=20u l=0.5u
xd4 d3 d3 d4 d3 sg13_hv_pmos w=20u l=0.5u
xd3 d2 d2 d3 d2 sg13_hv_pmos w=20u l=0.5u
xd2 d1 d1 d2 d1 sg13_hv_pmos w=20u l=0.5u
xd1 gnd gnd d1 gnd sg13_hv_pmos w=20u l=0.5u

* The same 5/6 in MIM carries the loop above a few kHz. The lower plate is trimmed for the gate of
* xma and the string on the tap.
xct1 vout tap cap_cmim w=10u l=10u
xct2 vout tap cap_cmim w=10u l=10u
xct3 vout tap cap_cmim w=10u l=10u
xct4 vout tap cap_cmim w=10u l=10u
xct5 vout tap cap_cmim w=10u l=10u
xct6 vout tap cap_cmim w=10u l=10u
xct7 vout tap cap_cmim w=10u l=10u
xct8 vout tap cap_cmim w=10u l=10u
xct9 vout tap cap_cmim w=10u l=10u
xct10 vout tap cap_cmim w=10u l=10u
xcb tap gnd cap_cmim w=14u l=14u

* PTAT CORE
* long mirrors for matching, 160 um2 each
xm1 e1 g vout vout sg13_hv_pmos w=4u l=40u
xm2 e2a g vout vout sg13_hv_pmos w=4u l=40u
xq1 gnd gnd e1 pnpMPA
* R1 = VT ln(8) / I, 2.2 MOhm for 25 nA
xr1 e2a e2 gnd rhigh w=0.5u l=700u
xq2a gnd gnd e2 pnpMPA
xq2b gnd gnd e2 pnpMPA
xq2c gnd gnd e2 pnpMPA
xq2d gnd gnd e2 pnpMPA
xq2e gnd gnd e2 pnpMPA
xq2f gnd gnd e2 pnpMPA
xq2g gnd gnd e2 pnpMPA
xq2h gnd gnd e2 pnpMPA

* CORE AMPLIFIER
* A common-source pair with its gates on the emitters, so the core runs from one VBE and a mirror
* VDS, below 1 V. Its offset reaches vout about 13 times, hence 320 um2 per side.
xm3 a3 e2a gnd gnd sg13_hv_nmos w=4u l=80u
xm4 g e1 gnd gnd sg13_hv_nmos w=4u l=80u
xm5 a3 a3 vout vout sg13_hv_pmos w=2u l=20u
xm6 g a3 vout vout sg13_hv_pmos w=2u l=20u
* holds the mirror gates on vout while it ramps
xcg g vout cap_cmim w=20u l=20u

* REFERENCE
* vref = VBE + (R2/R1) VT ln(8), about 1.23 V, close to its zero-TC point. The clamp sits near 6/5
* of it, at 1.45 V with 1 mA at tt.
xm7 vref g vout vout sg13_hv_pmos w=4u l=40u
xr2 vref e3 gnd rhigh w=0.5u l=7575u
xq3 gnd gnd e3 pnpMPA
xcref vref gnd cap_cmim w=20u l=20u

* START-UP
* An inverter on vref. With the core dead vref is low, su rises with vout and xsu pulls the mirror
* gates down. Once vref is up su returns to gnd and the path carries only leakage.
xsp su vref vout vout sg13_hv_pmos w=0.5u l=2u
xsn su vref gnd gnd sg13_hv_nmos w=0.5u l=2u
xsu g su gnd gnd sg13_hv_nmos w=0.5u l=4u

* BIAS
xm8 nb g vout vout sg13_hv_pmos w=4u l=40u
xm9 nb nb gnd gnd sg13_hv_nmos w=1u l=20u
* tail, three core currents
xm10 tail nb gnd gnd sg13_hv_nmos w=3u l=20u

* GAIN STAGE
* Tap against vref, with the vref side drained straight to vout. Below 1.3 V vref follows vout in
* dropout and a diode load on that side would starve, so the pair would turn the shunt on. Here the
* vref side keeps its tail current and x stays high.
xma x tap tail gnd sg13_hv_nmos w=8u l=4u
xmb vout vref tail gnd sg13_hv_nmos w=8u l=4u
* Load, half the tail, fed through xmw. xmw is a diode four times the W/L of xmp, so with only the
* 5 nA bleed flowing x rests one threshold below vout and xmp carries about 1 nA. The clamp then
* needs about 0.3 V of swing on x instead of 0.8 V, which keeps the overshoot on a 1 ms ramp small.
xmx w g vout vout sg13_hv_pmos w=6u l=40u
xmw x x w w sg13_hv_pmos w=40u l=0.5u
xbl x nb gnd gnd sg13_hv_nmos w=1u l=100u
* holds x on vout while the core is dead, off once vref is up
xmk x vref vout vout sg13_hv_pmos w=0.5u l=2u
* zero of the loop, near 300 kHz
xrz x z gnd rhigh w=0.5u l=1800u
xcc z vout cap_cmim w=8u l=8u

* SHUNT
xmp y x vout vout sg13_hv_pmos w=10u l=0.5u
* 10 nA sink, so the 1 nA that xmp carries at rest leaves the shunt off
xdz y nb gnd gnd sg13_hv_nmos w=1u l=50u
* 1:200 mirror, 10 uA of drive for 2 mA
xmdio y y gnd gnd sg13_hv_nmos w=1u l=0.5u
xms vout y gnd gnd sg13_hv_nmos w=200u l=0.5u ng=20

.ends hazir_limiter
