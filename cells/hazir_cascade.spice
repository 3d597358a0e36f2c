.subckt hazir_cascade rfp rfn v1 v2 vout gnd

* STAGES
xs1 rfp rfn gnd v1 gnd hazir_stage
xs2 a2p a2n v1 v2 gnd hazir_stage
xs3 a3p a3n v2 vout gnd hazir_stage3

* COUPLING CAPACITORS
* 8 units of 70.62 um (7.49 pF each, about 60 pF) keep the core within the kit's
* chip MIM limit (MIM.gR, 174800 um2), and the pump is sized so that its surplus
* at tt and ff_cold stays out of the limiter. One MIM device may cover at most
* 5625 um2 (MIM.g), so each is an array of equal units. Bottom plate (MINUS)
* faces the coil terminal.
xcc2p_1 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_2 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_3 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_4 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_5 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_6 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_7 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_8 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2n_1 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_2 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_3 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_4 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_5 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_6 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_7 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_8 a2n rfn cap_cmim w=70.62u l=70.62u
xcc3p_1 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_2 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_3 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_4 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_5 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_6 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_7 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_8 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3n_1 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_2 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_3 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_4 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_5 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_6 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_7 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_8 a3n rfn cap_cmim w=70.62u l=70.62u

* STORAGE CAPACITORS
* One unit of 70.62 um (7.49 pF) only absorbs the mismatch between stage currents,
* since all stages conduct at the same instants.
xcs1_1 v1 gnd cap_cmim w=70.62u l=70.62u
xcs2_1 v2 gnd cap_cmim w=70.62u l=70.62u

.ends hazir_cascade
