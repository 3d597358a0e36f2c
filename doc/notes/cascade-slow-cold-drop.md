# Cascade output at slow_cold with the first switch sizes

The first stage sizes (pMOS 120 um at 0.13 um, nMOS 40 um at 0.3 um) gave 1.375 V at tt but only 0.977 V at slow_cold in a conv run at 1.2 Vpp with the limiter and monitor replaced by 100 MOhm (hand run of benches/conv.sp with the kit's ss libraries at 0 C).

- Cause: at ss and 0 C the LV pMOS carries about a tenth of the nMOS current at 0.5 V of gate drive (4 uA against 15 to 87 uA for 10 um, from a DC sweep at 0.1 V drain voltage), so the pMOS switches set the drop. With only 0.6 V of peak drive, the drop grows steeply as the threshold rises.
- Fix: both switch widths doubled (pMOS 240 um, nMOS 80 um). The same hand run then gave 1.337 V and 74.7% at slow_cold, 1.488 V at tt and 1.466 V at fast_hot, all with the limiter replaced.
- Consequence: at tt and fast_hot the rectifier alone now sits above the limiter's lower knee (1.40 V), so at 1.2 Vpp the limiter clamps and draws current there. conv's i_lim_ua shows how much.
