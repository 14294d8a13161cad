# Zero-current state of the cascode-gate leg

## What was found
The leg that makes ncas was first drawn like the pb and pcas legs, with its NMOS copy of nb under
a cascode on ncas. With ncas at ground that cascode is off, so the PMOS diode and its copy carry
nothing and ncas stays at ground. The reference leg's cascode is then off as well, which leaves a
second solution with the whole bias dead and ibias pulled to VDD. The state was found by reading
the netlist. An `op` of that variant at ss_m20c at 1.08 V still reached the working state from zero
start values, and the startup bench (100 ns supply ramp) brought that variant up at tt_27c at 1.2 V,
ss_m20c at 1.08 V and ff_m20c at 1.32 V through subthreshold current. The simulation never showed the dead
state, so the fix rests on the reading alone.

## Fix
The ncas leg takes its current from an uncascoded nb copy (16u/2u), which conducts as soon as the
bench current sets nb, so ncas is driven up whatever its start value. The same `op` on the
current bias gives nb 0.389 V, ncas 0.746 V, pb 0.508 V and pcas 0.228 V at ss_m20c at 1.08 V.
