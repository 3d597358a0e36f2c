# Limiter current at the 1.2 Vpp operating point on commit add0c44

## Case

With the limiter cell of add0c44 (gain stage with 1:1 output mirrors), conv at 1.2 Vpp into 10 kOhm breaks the 12 uA row for the limiter current at tt and at the ff_cold crossing. The runs were `signoff sim` of conv on the extracted cascade, on commit 01938b6, whose cells are those of add0c44.

| Corner | Drive | vin_pp | vout | PCE | Limiter | Settled |
|---|---|---|---|---|---|---|
| tt | 1.940 mA | 1.2005 V | 1.4598 V | 57.8% | **44.7 uA** | **39.7 us** |
| slow_cold | 1.507 mA | 1.1988 V | 1.3482 V | 75.3% | 0.60 uA | **45.5 us** |
| ff_cold | 2.438 mA | 1.1997 V | 1.4616 V | **42.3%** | **108.7 uA** | **35.4 us** |

PCE at tt also falls below the 60% stretch row. On 1b2b423 tt gave 1.4869 V, 72.8% and 2.64 uA at 1.73 mA.

## Cause

At tt and ff_cold the pump reaches the fine knee (about 1.46 V) at 1.2 Vpp, and with this cell the limiter holds vout there within the 50 us run, so the drive search has to push the coil harder (1.94 mA at tt against 1.73 mA) and the extra power goes into the shunt. The 400 us run of 1b2b423 (doc/notes/conv-steady-state.md) showed the same clamp at tt with 8.1 uA. The division of the shunt current between knee position and loop settling was not traced here.

## Fix

None yet. The cell is unchanged on this branch.
