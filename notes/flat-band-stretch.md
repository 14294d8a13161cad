# Stretch bandwidths missed at ss_85c

## What was seen
The binding flatness rows are met at every corner and supply, but two stretch rows are not. On the
extracted core of commit b079562 the -1 dB bandwidth is 73.2 MHz at ss_85c and 1.08 V against the
80 MHz stretch limit, and the -0.1 dB bandwidth is 23.0 MHz there against 30 MHz. The same run
gives 64.3 degrees of DM margin and 3.5 % step overshoot at ff_m20c and 1.32 V.

## Cause
Both rows are set by the slow hot corner, where the closed loop is overdamped, and both can only
be bought there with a higher loop Q. gm1/Cc is about 1.77 times higher at ff_m20c than at ss_85c,
so every step that raises the crossover or lowers the damping at ss_85c lands at ff_m20c with a
crossover near 150 MHz, where the output pole and the summing-node pole take their phase. A
response that is still 0.1 dB flat at 30 MHz with its -3 dB point near 130 MHz needs a Q near
0.6 at ss_85c, and at ff_m20c that same loop peaks.

## Attempts
The table gives the figures recorded for each attempt at the two corners that bound the trade.

| attempt | -1 dB at ss_85c, 1.08 V | -0.1 dB at ss_85c, 1.08 V | pm_dm at ff_m20c, 1.32 V | peaking at ff_m20c, 1.32 V |
|---|---|---|---|---|
| Cc 0.7 pF, no Cf (schematic) | 81.7 MHz | not recorded | 56.6 deg | 0.50 dB |
| Cc 0.6 pF, Cf 50 fF (extracted) | 74.7 MHz | not recorded | 63.5 deg | 0 dB |
| Cc 0.7 pF, Cf 50 fF (extracted) | 63.5 MHz | not recorded | not recorded | 0 dB |
| Cc 0.6 pF, Cf 74 fF, stage 2 at 570 uA (d3d991d, extracted) | 71.1 MHz | 22.2 MHz | 64.4 deg | 0 dB |
| the same with the pair VDS raised (b079562, product, extracted) | 73.2 MHz | 23.0 MHz | 64.3 deg | 0 dB |

The first attempt meets the 80 MHz row but leaves less DM margin than the 58 degrees that the
release keeps, and the gain switch's 0.15 pF a side took it to 53.9 degrees and 12.4 % overshoot
(ff-cold-margin.md). The trial with that capacitance on the product (gain-switch-budget.md) shows
the other side of the trade: -1 dB at 91.2 MHz and -0.1 dB at 36.2 MHz at ss_85c, with 9.1 %
overshoot and 57.6 degrees at ff_m20c.

## Fix
None in this release. The stretch rows stay printed as missed, with the figures above, and are
listed in signoff/pending. Meeting them at ss_85c without the peaking at ff_m20c needs a crossover
that spreads less over the corners, for example a Cc that tracks gm1 (a MOS capacitor or a
switched trim), which is a change of architecture.
