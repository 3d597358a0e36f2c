.subckt hazir_limiter vout gnd

* DIVIDER
* Six like diodes with the well on the gate: the forward well bias raises the subthreshold current
* about twentyfold, so the string holds the tap at 5/6 of vout within about a millisecond.
xd6 tap tap vout tap sg13_hv_pmos w=20u l=0.5u
xd5 d4 d4 tap d4 sg13_hv_pmos w=20u l=0.5u
xd4 d3 d3 d4 d3 sg13_hv_pmos w=20u l=0.5u
xd3 d2 d2 d3 d2 sg13_hv_pmos w=20u l=0.5u
xd2 d1 d1 d2 d1 sg13_hv_pmos w=20u l=0.5u
xd1 gnd gnd d1 gnd sg13_hv_pmos w=20u l=0.5u
* The same 5/6 in MIM for the loop, trimmed for the gate of xma on the tap.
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
* Long mirrors in moderate inversion keep the 8:1 current ratio within about 0.5%.
xm1 e1 g vout vout sg13_hv_pmos w=4u l=40u
xm2 e2a g vout vout sg13_hv_pmos w=4u l=40u
xq1 gnd gnd e1 pnpMPA
* R1 = VT ln(8) / I for about 25 nA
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
* Common-source pair with its gates on the emitters, so the core runs from one VBE plus a mirror VDS.
* Its offset reaches vout about 12 times, hence 320 um2 per side.
xm3 a3 e2a gnd gnd sg13_hv_nmos w=4u l=80u
xm4 g e1 gnd gnd sg13_hv_nmos w=4u l=80u
xm5 a3 a3 vout vout sg13_hv_pmos w=2u l=20u
xm6 g a3 vout vout sg13_hv_pmos w=2u l=20u
xcg g vout cap_cmim w=10u l=10u

* REFERENCE
xm7 vref g vout vout sg13_hv_pmos w=4u l=40u
xr2 vref e3 gnd rhigh w=0.5u l=7100u
xq3 gnd gnd e3 pnpMPA

* START-UP
* An inverter on vref: with the core dead vref is low, su goes to vout and xsu pulls the mirror gates
* down. Once vref rises su returns to gnd and the path carries only leakage.
xsp su vref vout vout sg13_hv_pmos w=0.5u l=2u
xsn su vref gnd gnd sg13_hv_nmos w=0.5u l=2u
xsu g su gnd gnd sg13_hv_nmos w=0.5u l=4u

* BIAS
xm8 nb g vout vout sg13_hv_pmos w=4u l=40u
xm9 nb nb gnd gnd sg13_hv_nmos w=1u l=20u
xm10 tail nb gnd gnd sg13_hv_nmos w=1u l=20u

* GAIN STAGE
xma x tap tail gnd sg13_hv_nmos w=8u l=4u
xmb c vref tail gnd sg13_hv_nmos w=8u l=4u
xmc c c vout vout sg13_hv_pmos w=2u l=10u
xmd x c vout vout sg13_hv_pmos w=2u l=10u
* Equal core currents into both load nodes. They hold x at vout while the pair is short of headroom
* at low vout, and they cancel at balance.
xmx x g vout vout sg13_hv_pmos w=2u l=40u
xmy c g vout vout sg13_hv_pmos w=2u l=40u
xrz x z gnd rhigh w=0.5u l=600u
xcc z vout cap_cmim w=18u l=18u

* SHUNT
xmp y x vout vout sg13_hv_pmos w=40u l=0.5u
xmdio y y gnd gnd sg13_hv_nmos w=1u l=0.5u
xms vout y gnd gnd sg13_hv_nmos w=200u l=0.5u ng=20

.ends hazir_limiter
