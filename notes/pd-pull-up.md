# The pd pin's pull-up

## What was seen
The first pull-up, two 0.15u/20u PMOS in series with their gates at vss, was drawn 21.36 um wide
by the generator against the 21.30 um that the layout script expects, so `make layout` stopped.
At 0.3u/40u the layout built, but the kit's DRC found four M1.b spaces (0.18 um) at the gate
contacts of the narrow devices. Four 0.5u/33u PMOS in series passed DRC and LVS, and then the
icmr bench lost its operating point at ff_85c and 1.32 V, on the schematic and on the extraction:
Newton, gmin stepping and source stepping all failed at a source CM of 0.682 V, a normal point of
the walk.

## Cause
The generator widens the diffusion of a finger narrower than a contact, and the gate contact of a
0.3 um finger sits too close to the source and drain straps. The convergence failure came with the
three inner nodes of the four-device chain. With the pin at 0 V each carries 0.1 uA at a few
microvolts from its neighbours, and two in series (one inner node) converged where four did not.

## Fix
Two 0.5u/66u PMOS in series, one on each side of the decode row. The pull draws 0.09 to 0.16 uA
from the pin's driver while pd is low, and nothing once pd is high. The icmr bench runs at every
corner again, and the core passes DRC and LVS.
