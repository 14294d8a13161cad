# CM step overshoot on the extracted core

## What was seen
The cmstep bench (a 50 mV step of Vref with 100 ps edges) gives an output CM overshoot of 9.5 to
15.2 % on the extracted core against 5.1 % on the schematic at typical, followed by a slow tail of
about 8 ns before it settles to 1 % in 20 to 32 ns.

## Cause
The CM detector is a capacitive divider at high frequency: 100 fF across each 50 kOhm resistor
against what cms carries to ground, the EA gate and, after extraction, 48 fF of wiring. The wiring
lowers the detector's high-frequency gain below its DC gain, so the fast part of the loop
over-corrects and the rest settles with the detector's RC time constant. Adding 48 fF from cms to
vss on the schematic reproduces it (13.2 % at tt_27c, 16.9 % at ff_m20c).

## Fix
Not made in this release, because no row is missed: the CM phase margin stays at 83 degrees or
more and the datasheet rows hold (cm_step_overshoot at most 20 %, cm_step_settle at most 40 ns).
Doubling the bypass capacitors cuts the overshoot to 9.4 % but slows the settling to 37.6 ns.
Shorter cms wiring in the layout is the cheaper repair when the core is next drawn.
