.subckt hazir_cascade rfp rfn v1 v2 vout gnd

* STAGES
xs1 rfp rfn gnd v1 gnd hazir_stage
xs2 a2p a2n v1 v2 gnd hazir_stage
xs3 a3p a3n v2 vout gnd hazir_stage

* COUPLING CAPACITORS
* 150 pF each keeps the droop I/(2 f Cc) near 30 mV at 150 uA and stays
* over 20 times the stage input. Bottom plate (MINUS) faces the coil terminal.
xcc2p a2p rfp cap_cmim w=316u l=316u
xcc2n a2n rfn cap_cmim w=316u l=316u
xcc3p a3p rfp cap_cmim w=316u l=316u
xcc3n a3n rfn cap_cmim w=316u l=316u

* STORAGE CAPACITORS
* 20 pF only absorbs the mismatch between stage currents, since all stages
* conduct at the same instants.
xcs1 v1 gnd cap_cmim w=115u l=115u
xcs2 v2 gnd cap_cmim w=115u l=115u

* WIRE LOADS
* Bottom plates of two 316 um plates on Metal5 at about 7 aF/um2 with fringe.
xpbp rfp gnd cparasitic c=1.5p
xpbn rfn gnd cparasitic c=1.5p
xpa2p a2p gnd cparasitic c=60f
xpa2n a2n gnd cparasitic c=60f
xpa3p a3p gnd cparasitic c=60f
xpa3n a3n gnd cparasitic c=60f
xpv1 v1 gnd cparasitic c=40f
xpv2 v2 gnd cparasitic c=40f
xpvo vout gnd cparasitic c=40f
.ends hazir_cascade
