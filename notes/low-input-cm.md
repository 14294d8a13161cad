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
only the DC solve finds it, is what the srccm bench below shows.

## Fix
None is needed in the circuit. The srccm bench holds both sources at ground through the 100 ns
supply ramp, ramps them to 0.75 V at 1 us, dips them to ground and back at 3 us, and prints the
time after each return until the output CM stays within 15 mV of Vref and Vod within 20 mV (1000
when that never holds). On the extracted core with the short cascoded pair, both returns recover
within 35 ns at every corner and supply (worst ss_m20c at 1.08 V), so the state that the DC solve
finds is not a trap in a transient. With the EA inputs swapped on a copy, the bench prints 1000 at
every point. The rows recover_source_up and recover_source_dip hold it at 200 ns.
