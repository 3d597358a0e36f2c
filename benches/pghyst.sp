HAZIR pghyst: power-good output on a 2 ms triangle of vout through 1 kOhm, for the datasheet curve

.include cells/hazir_pgood.spice

* STIMULUS
vramp src 0 pwl(0 0 1m 1.6 2m 0)
rsrc src vout 1k
xdut vout pg 0 hazir_pgood
cpg pg 0 50f

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(pg)
tran 1u 2m 0 2u
linearize v(vout) v(pg)
wrdata pghyst.dat vout pg
.endc

.end
