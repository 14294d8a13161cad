# CM step overshoot on the extracted core

## What was seen
The cmstep bench (a 50 mV step of Vref with 100 ps edges) gave an output CM overshoot of 9.5 to
15.2 % on the first drawn core against 5.1 % on its schematic at typical, followed by a slow tail
of about 8 ns before it settled to 1 % in 20 to 32 ns. On the flat-band core the overshoot rose,
and the sign-off run of commit b079562 gives 23.4 to 34.7 % (worst at ff_m20c, 1.08 V), against
the 20 % stretch limit, with settling in 23.1 to 33.7 ns.

## Cause
The CM detector is a capacitive divider at high frequency: the bypass capacitor across each 50 kOhm
resistor against what cms carries to ground, the EA gate and, after extraction, about 47 fF of
wiring. The wiring lowers the detector's high-frequency gain below its DC gain, so the fast part of
the loop over-corrects and the rest settles with the detector's RC time constant. Adding 48 fF from
cms to vss on the first schematic reproduced it (13.2 % at tt_27c, 16.9 % at ff_m20c). The same
schematic comparison on commit b079562 gives 23.1 % without the extraction and 34.7 % with it. The
flat-band core adds to this because its CM loop is faster: Cc went from 1 to 0.6 pF, and the CM
margin fell from 83 to between 59 and 67 degrees.

## Attempts
All three were run at every corner and both supplies with the cmstep and loop benches.

| attempt | overshoot, worst | settling to 1 %, worst | pm_cm, worst |
|---|---|---|---|
| detector caps 150 fF (product, extracted) | 34.7 % | 33.7 ns | 58.9 deg |
| detector caps 250 fF (13u x 13u, extracted) | 25.6 % | 46.1 ns, over the 40 ns stretch limit | 60.2 deg |
| 0.3 pF from pa to vdd, caps 150 fF (schematic, against 23.1 % without it) | 32.5 % | 28.4 ns | 50.9 deg |

Larger bypass capacitors trade the overshoot for settling, and a slower path A adds a pole inside
the CM loop and makes it worse.

## Fix
None in this release. The CM step is a stretch row and the CM margin holds its locked limit with
8.9 degrees to spare, so the row stays missed and listed in signoff/pending. Shorter cms wiring in
the layout is the cheaper repair when the core is next drawn (release 6), since the extraction
alone adds about 12 points.

## Redraw with the EA pair beside the detector
The core redrawn with power-down puts the EA pair in its own row right below the passive row that
holds the detector, both centred on the channel, where it used to sit at the far end of the input
pair's row. cms falls from 47.4 fF (the extraction of commit 0a61248) to 33.9 fF, 21.7 fF of it to
vss. The cmstep bench's worst overshoot falls from 35.4 % (sign-off run of commit e3e6475) to
31.0 % (sign-off run of commit 0a40a0a, ff_m20c and 1.08 V), still over the 20 % stretch limit.
The rest of the doublet is the EA gate's own capacitance against the 2 x 150 fF bypass, which the
schematic alone shows (23.1 % on the schematic of commit b079562, 24.1 % on today's schematic), so
the row stays missed and listed in signoff/pending.
