# Latched operating point at a low source common mode

## What was seen
While the icmr bench was written, an operating point solved from scratch at tt_27c and 1.2 V with
the source CM at 0.24 V or below landed with both outputs near 35 mV and a closed-loop gain of
-30 dB. From 0.28 V up the same solve finds the working state. The icmr bench walks the source CM
outward from 0.75 V, each point starting from the last, and gives a range of 0.40 to 0.53 V at its
low end, set by the output CM moving 15 mV.

## Cause
Not established. With the inputs that low the pair's tail loses its headroom, so stage 1 gives up
its current, and the resistive feedback can then hold both outputs at ground, which is the latched
state that path A and path B exist to avoid. Whether the amplifier stays there in a transient, or
only the DC solve finds it, was not checked.

## Fix
None in this release. The state lies 0.15 V or more below the input CM range that the datasheet
gives, and the source CM of the application is 0.75 V. A transient from a source CM that ramps
down and back, with the latch bench's criteria, is the run that would show whether it is bistable.
