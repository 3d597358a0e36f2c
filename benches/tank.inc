* COIL TANK
* ctank gave the highest terminal amplitude at a fixed drive at tt, among
* 129.5 to 138.5 pF, with the rectifier's input capacitance across it.
.param freq=13.56e6 lcoil=1u ctank=132.5p rpar=852
.param iamp=1.5m
iemf tankn tankp sin(0 {iamp} {freq})
lcoil tankp tankn {lcoil}
ctank tankp tankn {ctank}
rpar tankp tankn {rpar}
rbiasp tankp 0 100meg
rbiasn tankn 0 100meg
vsensep tankp rfp 0
vsensen tankn rfn 0

* SEARCH SETTINGS
* drive_fixed > 0 skips the search and runs that coil drive once for t_run.
vtarget target 0 {vin_pp}
vdrivefixed drivefixed 0 {drive_fixed}
vtrun trun 0 {t_run}
