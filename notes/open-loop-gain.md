# Open-loop gain under 50 dB at ff_85c at 1.32 V

## What was seen
The first cut with plain NMOS sinks (480u/2u) gave an open-loop gain of 50.1 dB at typical and
49.16 dB at ff_85c at 1.32 V in the ol bench (schematic). Stage 1 alone gave 27 dB, well below the
38 dB that the plan assumed.

## Cause
The stage-1 gain is set by the pair's own output conductance (about 0.1 mS a side at L = 1 um,
130 uA), not by the cascoded loads, so A1 is near 27 dB. That left stage 2 to carry 23 dB or more,
and at fast and hot the sink ro pulled it under that.

## Fix
The sinks got a cascode (60u/0.3u ng=12) biased from a resistor-fed diode inside stage 2. The
bottom device keeps its 2 um length and exact nb ratio. Run with
`signoff sim signoff/tahr_fda.toml ol --corner ff_85c --at vdd=1.32` on the schematic, the gain is now
52.59 dB (stage 1 26.19 dB), and the lowest corner is ss_85c at 1.08 V at 50.73 dB. That corner keeps
only 0.7 dB of margin, so stage 1 needs more gain before extraction (longer pair or a lower
current density) when the corners are closed.
