# Stage 3 drawn and extracted early

Stage 3 with its coupling arrays Cc3p and Cc3n was drawn first, from a copy of layout/hazir_cascade.tcl cut down to that stage (layout as in commit 2c190c9). The copy passed signoff's LVS against a cell holding one hazir_stage and the 40 Cc3 units. Its DRC found only MIM.gR, the kit's recommended limit on the total MIM area of a chip, which the whole cascade misses as well. `signoff extract` gave the flat netlist with capacitance only.

## Extracted loads

| Net | To | Extracted | Schematic estimate |
|---|---|---|---|
| a3p, a3n | gnd | 81 fF | 60 fF |
| a3p, a3n | vout (stage hi) | 86 fF | none |
| a3p, a3n | v2, the other input, the well | 70 fF together | none |
| a3p, a3n | own coil terminal (parallel to Cc) | 190 fF | none |
| rfp, rfn | gnd, half of a Metal5 sheet | 0.78 pF | 0.75 pF (half of 1.5 pF) |

Most of the input load beyond the estimate is the interleaved source and drain columns of the 48-finger pMOS, which couple the input to the stage output. Against the Cc of that commit it was 0.15% of divider loss, so the stage sizes were left alone. In the cascade of 5cff232 (8-unit Cc arrays of about 60 pF, pMOS switches of L = 0.3 um), a3p carries 208 fF besides its own coil terminal, 0.35% of divider loss.

## Start-up at slow_cold

The hand deck build/work/stage3/sc/run.sp is conv at slow_cold (ss, 0 C, res wcs, cap bcs, hbt wcs) with stage 3, Cc3p and Cc3n taken from the extraction, and stages 1 and 2, Cc2, Cs and the limiter and monitor as schematic. Stages 1 and 2 keep their estimated wire loads, with 0.75 pF on each coil terminal for the Cc2 half of the sheets. The drive search met 1.1986 Vpp in four runs, and the last run was measured with conv's post script of that commit.

| Figure | Stage 3 extracted | Schematic (3c1c4db) |
|---|---|---|
| t_start_us (0 V to 1.1 V) | 17.13 | 17.09 |
| vout | 1.3430 V | 1.3447 V |
| pce_pct | 75.21 | 75.26 |
| stage3_amp_ratio | 0.9922 | |
| well_fwd_mv | 260.1 | 247.6 |

Start-up stays within the 20 us row, 40 ns slower than the schematic, so no resize was needed before the whole cascade was drawn.
