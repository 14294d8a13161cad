# CMRR at 10 MHz lost with the short pair

## What was seen
The sign-off run of commit d3d991d gave a CMRR at 10 MHz of 52.0 dB at ff_85c and 1.08 V, and 65
of the 1000 mismatch samples fell under the 60 dB stretch limit (30 of them at ff_85c and 1.08 V,
17 at ss_85c and 1.08 V). The earlier core with its 80u/2u pair had a worst sample of 61.98 dB.

## Cause
We took one sample (ff_85c, 1.08 V, seed 90) apart in a scratch copy of its deck, turning the
mismatch of one device group on at a time over 16 seeds. At 1 kHz the feedback network's ratio
mismatch sets the CMRR (72.5 dB rms), as planned. At 10 MHz the pair cascodes were the largest
term (61.8 dB rms), followed by the stage-1 loads (69.3 dB rms).

At 1.08 V and 85 C only about 0.28 V lie between the tail and x1. The cascode gate sat 0.15 V of
I R above the tail, so the pair ran at 0.15 to 0.16 V of VDS, close to its saturation edge in
weak inversion, where a 0.4 um device has a high gds. When the input CM moves, d1 follows the tail
by only about 80 %, so the pair's VDS moves with the input CM, and any difference between the two
sides (a cascode VT offset moves the two VDS apart) turns that into a DM current. Above about
20 MHz the cascode gate also stopped following the tail, because of its 39 kOhm and the cascode
gates on nc1. Narrowing the pair or lowering the I R made it worse, and the scratch runs tracked
the pair's VDS closely:

| change on the scratch deck, 16 seeds | pair VDS | rms at 10 MHz | worst of 16 |
|---|---|---|---|
| as drawn | 0.16 V | 60.2 dB | 52.6 dB |
| I R times 0.6 | 0.12 V | 48.6 dB | 41.8 dB |
| pair width halved | 0.18 V | 55.1 dB | 47.3 dB |
| I R times 1.3 | 0.19 V | 66.3 dB | 60.0 dB |
| I R times 1.3, 1 pF from nc1 to the tail | 0.19 V | 68.5 dB | 62.9 dB |

## Fix
The cascode-gate resistor went from 39 to 51 kOhm (rppd 0.5u/97.5u), which raises the pair's VDS
to about 0.19 V and leaves the cascode 0.09 V at ff_85c and 1.08 V, and 0.5 pF of cmim from nc1 to
the tail keeps the cascode gate on the tail past 10 MHz. Three runs on the extracted core were
recorded against the stretch row:

| attempt | worst CMRR at 10 MHz | samples under 60 dB |
|---|---|---|
| d3d991d, 39 kOhm, no bypass (every corner, 1000 samples) | 52.0 dB | 65 |
| 51 kOhm alone (ff_85c, ss_85c, tt_27c at 1.08 V, 300 samples) | 55.5 dB | 10 |
| 51 kOhm and 0.5 pF (every corner, 1000 samples) | 59.74 dB | 4 |

With the fix the worst sample of every corner lies between 59.7 and 60.3 dB, and the amplifier's
own terms sit under the network's, so what is left is the Rf to Rg ratio mismatch that the
network was sized for (three sigma at about 60 dB, see the design review). The stretch row stays
missed by 0.26 dB in 4 of 1000 samples and is listed in signoff/pending. Meeting it would need
larger Rf and Rg, whose extra capacitance lands on the summing node that the flat band depends
on. The cost is in the cascode's headroom. The lowest open-loop gain fell from 60.5 dB (ff_85c,
1.08 V) to 57.4 dB (ss_85c, 1.08 V) and the CM margin from 60.4 to 58.9 degrees (ff_85c, 1.32 V),
while the -1 dB bandwidth at ss_85c rose from 71.1 to 73.2 MHz. The figures after the fix come from
`signoff run signoff/tahr_fda.toml` at commit b079562.
