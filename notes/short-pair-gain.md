# Open-loop gain of 48.6 dB with a short uncascoded pair

## What was seen
The first cut of the flat-band input stage was a 40u/0.5u pair (ng=8) straight into the folded
loads, with Rz at 2u/3u and Cc at 1 pF. It settled a 400 mV step to 0.1 % in 13.4 ns at ss_85c
and gave -1 dB at 44.6 MHz, but the ol bench put the DC gain at 48.6 dB at ff_85c and 1.08 V, under
the 50 dB row and well under the 52 dB that the earlier core kept.

## Cause
Stage 1 took its gain from the pair's own output resistance, as it did in the first circuit
(see open-loop-gain.md). Shortening the pair from 2 um to 0.5 um cut that resistance about
four times, so stage 1 fell to roughly 24 dB at fast and hot.

## Fix
Each pair device got an NMOS cascode (40u/0.3u, ng=8) whose gate nc1 sits one replica VGS and
one I R above the tail (xmrep_p, xmrep and xrrep in fda_stage1). Because nc1 follows the tail,
the pair keeps about 0.15 V of VDS over the corners and the input CM, which matters at 1.08 V,
where only 0.28 V lie between the tail and x1. The pair length went to 0.4 um at the same time.
On the extracted core of commit b079562, where the pair's share of the headroom was raised for
the CMRR (pair-vds-cmrr.md), the lowest DC gain is 57.4 dB (ss_85c, 1.08 V).
