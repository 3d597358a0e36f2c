.subckt hazir rfp rfn vout pg gnd
xcascade rfp rfn v1 v2 vout gnd hazir_cascade
xlimiter vout gnd hazir_limiter
xpgood vout pg gnd hazir_pgood
.ends hazir
