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

## Analysis

With the terminal amplitude held at 1.2 Vpp by the search, the pump looks like a stiff source into the knee. At tt it would give about 1.487 V unclamped, and with 44.7 to 49 uA at a knee 27 mV lower its source resistance is about 600 Ohm. The 12 uA row would therefore need the fine knee at about 1.48 V at tt. The knee rises by about 26 mV from slow_cold to fast_hot (1.448 to 1.474 V at 2 mA), and its mismatch sigma is about 13.6 mV, so the 2 mA row (at most 1.48 V at every corner) and the mismatch row (at most 1.50 V over 30 samples) cap the typical knee near 1.46 V. The three cells recorded so far show that a knee low enough for those rows takes more than 12 uA once it has settled:

| Cell | Fine knee at tt | Limiter at 1.2 Vpp, tt | What else |
|---|---|---|---|
| first cut | about 1.44 V settled | 0.37 uA at 50 us, 14.3 uA at 400 us with the drive held | vout read 1.493 V at 50 us while its reference fell back from an overshoot |
| two-path cell of 1b2b423 | 1.464 V | 2.64 uA at 50 us, 8.1 uA at 400 us with the drive held | the 50 us figure was read before the fine path settled (doc/notes/conv-steady-state.md) |
| add0c44 and later | 1.460 V | 44.7 to 49.2 uA, searched drive | settled within the run |

The row stays open with that analysis. The locked pce row (at least 45%) holds at every corner (56.5% at tt), and the 60% stretch row misses at tt for the same reason.
