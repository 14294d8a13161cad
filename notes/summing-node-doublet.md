# Closed-loop droop from a pole-zero doublet

## What was seen
The datasheet run of commit 9826a91 (extracted core, 80u/2u pair, Rz 2u/16u, Cc 1 pF) put the
-3 dB point at 132 MHz at ss_85c and 1.08 V, but the gain was already 0.1 dB down at 9.9 MHz and
1 dB down at 37.5 MHz, and a 400 mV step took 22.2 ns to settle to 0.1 %. The response had a
shelf, not a roll-off.

## Cause
Rz (about 2.1 kOhm) put a left-half-plane zero near 70 MHz, under the DM crossover, to cancel the
pole of the summing node. That pole came from about 1.1 pF of pair gate at Rf || (Rs + Rg), near
110 MHz. The zero follows the rppd and cmim corners and the pole follows the MOS gate capacitance,
so the two never meet over the corners, and the closed loop keeps a doublet whose slow settling
tail and early droop both show at ss_85c. Shortening Rz to about 1/gm2 on the schematic removed
the droop (-0.1 dB at 67 MHz at ss_85c) but left 40 degrees of DM margin at ff_m20c, because the
summing-node pole was still inside the loop's band.

## Fix
The summing-node pole was moved far above the crossover instead of being cancelled. The pair is
now 40u/0.4u with an NMOS cascode on each drain (about 90 fF of gate a side), Rz is 2u/3u, a
little above 1/gm2, so that its zero sits above the crossover, Cc is 0.6 pF, and 74 fF of cmim
across each Rf gives the feedback factor a lead. The gain lost with the short pair came back with
the cascodes (short-pair-gain.md), and the margin at ff_m20c is covered in ff-cold-margin.md.

Before and after, extracted core at ss_85c and 1.08 V, the worst point of every bandwidth below:

| figure | 9826a91 | b079562 |
|---|---|---|
| -0.1 dB bandwidth | 9.9 MHz | 23.0 MHz |
| -1 dB bandwidth | 37.5 MHz | 73.2 MHz |
| -3 dB bandwidth | 132 MHz | 130.7 MHz |
| 0.1 % settling, 400 mV step | 22.2 ns | 6.77 ns |

The figures after come from `signoff run signoff/tahr_fda.toml` at commit b079562. Over every
corner and supply that run gives no peaking, at most 7.13 ns of settling (ff_m20c, 1.08 V) and at
most 3.5 % overshoot (ff_m20c, 1.32 V). The -1 dB and -0.1 dB stretch limits of 80 and 30 MHz are
not met at ss_85c (flat-band-stretch.md).
