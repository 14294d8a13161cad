# Stage-1 headroom at ff_85c and 1.08 V

## What was seen
With the first circuit the ol bench gave 49.84 dB at ff_85c and 1.08 V (stage 1 24.55 dB), under
the specification's 50 dB, and 52.59 dB at 1.32 V. The operating point showed the stage-1 load
cascode at a VSD of 0.13 V against a saturation voltage of 0.22 V, and the loads at 0.26 V.

## Cause
At 1.08 V the stack from the tail to VDD has 0.665 V, because the tail sits at 0.415 V (the input
CM of 0.70 V less a pair VGS of only 0.29 V when fast and hot). The pair, the load cascode and the
load need about 0.2 V each, so the 320u/0.4u stage-2 PMOS, with a VSG of 0.40 V, left no room for
the cascode. Two first tries failed. A smaller stage-2 PMOS (240u/0.5u, VSG 0.44 V) moved the
cascode only to 0.17 V, and more stage-2 current (750 uA) lowered x1 further and cut stage 1 to
24.2 dB, because the pair at L = 1 um then ran at 0.21 V of VDS and its own gds set the gain.

## Fix
- Pair 80u/2u. Its higher VGS lowers the tail by about 50 mV and its longer L halves its gds.
- Loads and cascodes at lower density (fixed share 1 uA/um, path A and MPA 36u/0.3u, every load
  cascode at 2 uA/um), so their saturation voltages fall to about 0.17 and 0.18 V.
- The pcas diode widened to 4u/1u, which moves the split to about 0.20 V for the loads and
  0.22 V for the cascode at ff_85c and 1.08 V, both above saturation.
- Stage-2 PMOS 280u/0.45u, and Rz 2u/16u (about 2.1 kOhm) to win back the DM margin that the
  larger pair's input capacitance took (49.5 degrees at ff_m20c with Rz 2u/10u).

With `signoff sim signoff/tahr_fda.toml ol` on the schematic the lowest open-loop gain is now
52.25 dB at ff_85c and 1.08 V (stage 1 27.4 dB), and every corner and supply is at 52.2 dB or more.
