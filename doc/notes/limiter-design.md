# hazir_limiter design notes

## Circuit

The limiter compares a fixed fraction of vout with a bandgap-type reference and drives a wide shunt nMOS from the difference. Every MOS device is sg13_hv, the reference uses the kit's pnpMPA with its collector on the substrate, and the resistors are rhigh. Nothing is trimmed.

- Divider. Six like diode-connected pMOS (20 um by 0.5 um) from vout to gnd give the tap at exactly 5/6 of vout. Each well sits on the gate of its device, which raises the string current 20 to 40 times without breaking the match (11 nA at 1.44 V at tt, 0.3 nA at slow_cold). A MIM divider with the same ratio carries the tap above a few kHz, where the string is too weak.
- Core. Two pMOS mirrors feed one pnpMPA and eight in parallel with R1 (2.2 MOhm) in series. A common-source nMOS pair with its gates on the two emitters forces them equal, so the core current is VT ln(8)/R1, about 25 nA. The core needs only one VBE and a mirror VDS, so it runs from below 1 V.
- Reference. A third mirror drives R2 and a single pnpMPA, so vref = VBE + (R2/R1) VT ln(8), about 1.23 V, near its zero-TC point. Below about 1.35 V vref is in dropout and follows vout, which keeps it above the tap.
- Start-up. An inverter on vref drives an nMOS that pulls the mirror gates down while vref is low. It is a DC path, so a ramp of any speed starts the core, and it carries only leakage once vref is up.
- Gain stage. An nMOS pair (tap against vref) with a 75 nA tail. The vref side drains to vout and the tap side has a load of half the tail, so the output x is single-ended and stays high while vref is in dropout. The load reaches x through a diode four times the W/L of the shunt driver, which with a 5 nA bleed parks x one threshold below vout.
- Shunt. A pMOS driver (10 um by 0.5 um) from x feeds a 1:200 nMOS mirror, 200 um by 0.5 um, which sinks 2 mA with 10 uA of drive. A 10 nA sink on the shunt gate keeps the shunt off while the driver idles at about 1 nA.

## Clamp loop

The gain stage output integrates the error, and rhigh (5.7 MOhm) in series with 0.1 pF of MIM from x to vout adds a zero near 300 kHz. Above the zero the gain stage is proportional, and the 1 nF hold capacitor with the shunt transconductance sets the crossover at 1.1 to 1.7 MHz. So the gain stage, not the hold capacitor, holds the lowest pole, and the hold capacitor sets the crossover.

limloop breaks the loop at the limiter pin, which is a single node carrying both the sensing and the shunt current. There a current injection returns the inverse of the voltage ratio, so Middlebrook's double injection gives no information. The series voltage source measures the ratio of the two admittances at the pin, T = Y_lim / Y_ext, exactly, and the closed-loop poles are the roots of 1 + T. The deck clamps 1 mA through 0.5, 1 and 2 kOhm and 0.5 mA through 5 kOhm. Its operating point comes from a settled transient (see limiter-loop-operating-point.md).

## Results

Schematic figures from `signoff sim signoff/hazir.toml BENCH --corner C --samples 0` (mismatch with `--samples 30` at tt).

| Figure | tt | slow_cold | fast_hot | tt mismatch (30) |
|---|---|---|---|---|
| limdc.v_at_12ua (V) | 1.4433 | 1.4377 | 1.4435 | 1.4131 to 1.4764, sigma 13.1 mV |
| limdc.v_at_2ma (V) | 1.4565 | 1.4459 | 1.4698 | 1.4267 to 1.4912, sigma 13.8 mV |
| limdc.i_1v2_ua (uA) | 0.238 | 0.158 | 0.410 | 0.228 to 0.246 |
| limramp.vout_max, 1 ms (V) | 1.4676 | 1.4649 | 1.4795 | |
| limramp.vout_max, 100 ms (V) | 1.4560 | 1.4435 | 1.4696 | |
| limloop.pm_deg, worst of four (deg) | 62.0 | 66.8 | 56.9 | |
| idle.i_ua, limiter and monitor (uA) | 0.462 | | | |

The worst phase margin is always the 5 kOhm case, where the hold capacitor alone sets the external admittance. The mismatch spread comes mostly from the core (the amplifier pair, its load and the three mirrors), each 4 to 7 mV at vout in runs with the other groups' mismatch switched off.

## Other cases

- In a 16 ms ramp of vout from 0 V, the limiter draws a short pulse while the core wakes: 18 uA at 0.59 V at tt, 29 uA at 0.70 V at slow_cold and 12 uA at 0.48 V at fast_hot. Here the core and the gain stage run on picoamperes and vref lags the tap. The pulse ends before 0.75 V and does not stall the 1 ms and 100 ms limramp runs.
- The knee is softer at fast_hot (27 mV from 12 uA to 2 mA, against 8 mV at slow_cold), which leaves 10 mV of margin on v_at_2ma there.
