# CMRR after the core was redrawn for power-down

## What was seen
The locked CMRR stretch row (60 dB at 10 MHz in every sample) was met at commit e3e6475, 60.42 dB
in the worst of 1000 samples. On the core redrawn with power-down the first sign-off run gave
58.73 dB (ss_m20c, 1.32 V, 8 samples under 60 dB). The schematic with the same circuit gives
60.74 dB.

## Cause
Without mismatch the extracted core alone turns CM into DM at -79 dB (75.8 dB of CMRR at ff_85c
and 1.08 V on the first redraw, against 82.4 dB on the core of commit 0a61248 and 244 dB on the
schematic). Removing every wiring capacitor brings it back to 236 dB, so the term is the wiring's
asymmetry between the halves. Making the couplings of one matched pair at a time equal (each p
net's capacitors set to the mean of its own and its n net's) shows two terms that mostly cancel:
the summing nodes (inp 11.9 fF against inn 14.2 fF, almost all of it to vss) and the pair drains
(d1p 30.4 against d1n 34.6 fF). Swapping the columns of inp and inn moved the extra capacitance
to whichever net sat right of the axis, so it comes with the side of the channel, not with the
net. The systematic term adds to the random one of the resistors' ratio match, which alone sits
near 60 dB at the worst of 1000 samples.

## Attempts
All on the extraction, balance bench, ff_85c and 1.08 V unless named.

| attempt | CMRR without mismatch | worst sample |
|---|---|---|
| first redraw (decode nets outermost) | 75.8 dB | 58.73 dB of 1000 (sign-off run), 56.37 dB of 100 here |
| cascode-gate bypass 0.1 to 0.3 pF, so that nc1 follows the tail more closely | 75.8 dB | 56.37 dB of 100 |
| the 4 uA replica leg of commit e3e6475 put back | 75.9 dB | 55.42 dB of 100 |
| the CM-moving nets (tail, nc1, nrep, tailm, tails, etail, etm) in the outermost columns | 78.9 dB | 57.61 dB of 400 (ff_85c and ss_m20c) |
| as above, with the replica and the pulls of tail and nc1 moved from the pair's row to the cascode row | 79.3 dB | 56.51 dB of 1000, all corners |

The last is the product, with the 0.3 pF bypass kept because nc1 carries about 80 fF of wiring.
The old replica leg was not kept.

## Fix
None yet. The row is a stretch row and stays listed in signoff/pending. The repair is a channel
whose right half mirrors the left in every layer, so that a net's capacitance does not depend on
its side. That belongs to the layout work of the drawn macro, where the network and its
summing-node wiring are drawn too.

## With the network drawn
The drawn feedback network is mirrored about the same axis, and its summing nodes carry the same
wiring (93.6 fF each on the first drawing). On the sign-off run with both leaves extracted the worst
of 1000 samples is 58.52 dB at ff_85c and 1.08 V, 2 samples under 60 dB. The core's channel is not
redrawn, so the row stays listed.

Two more attempts on the core's channel, each a scratch layout extracted by `signoff extract`
(DRC and LVS passed on the first), no CMRR run:

| attempt | inp, inn | d1p, d1n | to vss (inp, inn) |
|---|---|---|---|
| the product | 11.7, 14.1 fF | 30.5, 35.4 fF | 4.45, 7.33 fF |
| every single net given a column on each side, mirrored and joined by each of its tracks (core 224.9 by 378.8 um) | 14.5, 18.1 fF | 33.9, 38.2 fF | 4.85, 9.34 fF |
| as above, with each pair's n net given its track level before the p net | 19.2, 13.9 fF | 39.8, 33.2 fF | 10.36, 4.33 fF |

So the extra capacitance does not come with the side of the channel after all but with the track
level: the two nets of a pair whose tracks overlap get two levels, and the one that is given its
level second carries about 4 fF more to vss. The earlier column swap moved both the columns and
the level order. The repair is a crossover that gives each net of a pair the lower level on one
side of the axis and the upper level on the other, which the script's level allocation cannot
draw today. The mirrored single columns were not kept.
