.subckt hazir_pgood vout pg gnd

* PTAT CORE
* The n pair sets I = n VT ln(8) / Rb, about 75 nA at 37 C.
xmn1 vn vn gnd gnd sg13_hv_nmos w=10u l=5u              ; unit, weak inversion
xmn2 vp vn nr gnd sg13_hv_nmos w=80u l=5u ng=8          ; eight units, area for offset
xrb1 nr rb1 gnd rhigh w=0.5u l=84u                      ; Rb, three units of about 250 kOhm
xrb2 rb1 rb2 gnd rhigh w=0.5u l=84u
xrb3 rb2 gnd gnd rhigh w=0.5u l=84u
xmp1 vp vp vout vout sg13_hv_pmos w=10u l=5u            ; wide, so VSG leaves headroom at slow_cold
xmp3 vn vp vout vout sg13_hv_pmos w=10u l=5u

* START-UP
* Mst pushes current into vn while cs is low. Once the core runs, Msc charges cs to vout and Mst is off,
* so no static current is left in this path.
xmst vn cs vout vout sg13_hv_pmos w=1u l=1u
xmsc cs vp vout vout sg13_hv_pmos w=2.5u l=5u           ; quarter of the core current
xmcs gnd cs gnd gnd sg13_hv_nmos w=10u l=10u            ; holds cs low while vout rises

* THRESHOLD DETECTOR
* A replica of the Rb branch sinks the core current from det. Mdet sources more than that once vout
* exceeds VSG(Mdet) plus the PTAT drop on Rs = 17 Rb/3, and det rises. The VSG falls with temperature
* about as fast as the drop on Rs grows, so the trip point moves by about 15 mV from 0 to 70 C.
xmnr det vn nrr gnd sg13_hv_nmos w=80u l=5u ng=8        ; replica of Mn2
xrr1 nrr rr1 gnd rhigh w=0.5u l=84u                     ; replica of Rb
xrr2 rr1 rr2 gnd rhigh w=0.5u l=84u
xrr3 rr2 gnd gnd rhigh w=0.5u l=84u
xmen ntop vp vout vout sg13_hv_pmos w=50u l=5u ng=5     ; enable, five times Mp1, a few mV when on
xrh1 ntop rh1 gnd rhigh w=0.5u l=84u                    ; Rs, five units shorted while pg is high:
xrh2 rh1 rh2 gnd rhigh w=0.5u l=84u                     ; 5/3 of the PTAT drop on Rb, 96 mV of
xrh3 rh2 rh3 gnd rhigh w=0.5u l=84u                     ; hysteresis at tt and 84 mV at slow_cold,
xrh4 rh3 rh4 gnd rhigh w=0.5u l=84u                     ; where three units left 49.8 mV
xrh5 rh4 nh gnd rhigh w=0.5u l=84u
xmh nh pgb ntop vout sg13_hv_pmos w=2u l=1u             ; hysteresis switch
xra1 nh ra1 gnd rhigh w=0.5u l=84u                      ; Rs, twelve fixed units
xra2 ra1 ra2 gnd rhigh w=0.5u l=84u
xra3 ra2 ra3 gnd rhigh w=0.5u l=84u
xra4 ra3 ra4 gnd rhigh w=0.5u l=84u
xra5 ra4 ra5 gnd rhigh w=0.5u l=84u
xra6 ra5 ra6 gnd rhigh w=0.5u l=84u
xra7 ra6 ra7 gnd rhigh w=0.5u l=84u
xra8 ra7 ra8 gnd rhigh w=0.5u l=84u
xra9 ra8 ra9 gnd rhigh w=0.5u l=84u
xra10 ra9 ra10 gnd rhigh w=0.5u l=84u
xra11 ra10 ra11 gnd rhigh w=0.5u l=84u
xra12 ra11 nsp gnd rhigh w=0.5u l=84u
xmdet det gnd nsp nsp sg13_hv_pmos w=10u l=10u          ; the one VGS of the threshold, own well

* DEAD-CORE HOLD
* With the core dead, vp sits near vout: Men cuts the Rs path and the keeper holds det low, so pg stays low.
* pgb opens the keeper once power is good, because vp follows vout up to the clamp and would pull det down.
* The keeper must stay weaker than Mdet at any vout: in a fast start-up the core can come alive only
* when vout is near 1.4 V, where vp drives the keeper hard, and a stronger keeper then latched pg low.
xmk1 mk pgb gnd gnd sg13_hv_nmos w=0.3u l=10u
xmk2 det vp mk gnd sg13_hv_nmos w=0.3u l=60u              ; weak, see above

* OUTPUT
* Two current-starved inverters. pgb also drives the hysteresis switch.
xmi1p pgb det vout vout sg13_hv_pmos w=1u l=1u          ; pulls pgb up fast when vout collapses
xmi1n pgb det ni1 gnd sg13_hv_nmos w=1u l=1u
xmi1s ni1 vn gnd gnd sg13_hv_nmos w=5u l=5u             ; half of the core current
xmi2s ps vp vout vout sg13_hv_pmos w=2.5u l=5u          ; quarter of the core current
xmi2p pg pgb ps vout sg13_hv_pmos w=1u l=1u
xmi2n pg pgb gnd gnd sg13_hv_nmos w=1u l=1u

.ends hazir_pgood
