.subckt hazir_cascade rfp rfn v1 v2 vout gnd

* STAGES
xs1 rfp rfn gnd v1 gnd hazir_stage
xs2 a2p a2n v1 v2 gnd hazir_stage
xs3 a3p a3n v2 vout gnd hazir_stage

* COUPLING CAPACITORS
* 150 pF each keeps the droop I/(2 f Cc) near 30 mV at 150 uA and stays
* over 20 times the stage input. Bottom plate (MINUS) faces the coil terminal.
* Each is 20 units of 70.62 um (7.49 pF), because one MIM device may cover at
* most 5625 um2; the units sum to within 0.01% of one 316 um plate.
xcc2p_1 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_2 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_3 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_4 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_5 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_6 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_7 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_8 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_9 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_10 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_11 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_12 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_13 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_14 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_15 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_16 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_17 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_18 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_19 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2p_20 a2p rfp cap_cmim w=70.62u l=70.62u
xcc2n_1 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_2 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_3 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_4 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_5 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_6 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_7 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_8 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_9 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_10 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_11 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_12 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_13 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_14 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_15 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_16 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_17 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_18 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_19 a2n rfn cap_cmim w=70.62u l=70.62u
xcc2n_20 a2n rfn cap_cmim w=70.62u l=70.62u
xcc3p_1 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_2 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_3 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_4 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_5 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_6 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_7 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_8 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_9 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_10 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_11 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_12 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_13 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_14 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_15 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_16 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_17 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_18 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_19 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3p_20 a3p rfp cap_cmim w=70.62u l=70.62u
xcc3n_1 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_2 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_3 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_4 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_5 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_6 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_7 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_8 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_9 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_10 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_11 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_12 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_13 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_14 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_15 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_16 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_17 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_18 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_19 a3n rfn cap_cmim w=70.62u l=70.62u
xcc3n_20 a3n rfn cap_cmim w=70.62u l=70.62u

* STORAGE CAPACITORS
* 20 pF only absorbs the mismatch between stage currents, since all stages
* conduct at the same instants. Each is 4 units of 57.47 um (4.96 pF).
xcs1_1 v1 gnd cap_cmim w=57.47u l=57.47u
xcs1_2 v1 gnd cap_cmim w=57.47u l=57.47u
xcs1_3 v1 gnd cap_cmim w=57.47u l=57.47u
xcs1_4 v1 gnd cap_cmim w=57.47u l=57.47u
xcs2_1 v2 gnd cap_cmim w=57.47u l=57.47u
xcs2_2 v2 gnd cap_cmim w=57.47u l=57.47u
xcs2_3 v2 gnd cap_cmim w=57.47u l=57.47u
xcs2_4 v2 gnd cap_cmim w=57.47u l=57.47u

.ends hazir_cascade
