# Operating point not found at the cold corners

## What was seen
With the sink cascode in stage 2, `op` failed at ss_m20c at 1.08 V and ff_m20c at 1.32 V. Newton from the
start values, both gmin methods and source stepping all failed, and ngspice then fell back to its
transient operating point without an error. In the ol bench, whose loop is closed only through
1 kH inductors and 1 F capacitors, that fallback settled in a wrong state and the bench printed an
open-loop gain of -57 dB.

## Cause
Every node that no nodeset names starts at 0 V, so the bias legs start with no current and the
closed loop starts far from its linear state. A run with every node preset from the transient
solution converged at once, and dropping any single group of presets still converged. With only
the amplifier nodes preset it failed until the bias nodes (ibias, nb, ncas, pb, pcas) were preset
too.

## Fix
- Every bench presets the bias nodes and the linear state (outputs at Vref, inputs at 0.7 V, x1,
  pa and pcm one VSG below VDD). These are guesses only and the solution moves off them freely.
- The sign-off setup turns the transient fallback off (`optran 1 1 1 0 0 0`), so a failed
  operating point stops the run with an error instead of giving a silent figure.
- `rshunt=1e9` in the simulator options lets source stepping finish. It moves the output CM by
  less than 0.1 mV, measured at typical with and without it.

After the fix, cl, ol, loop, latch, dc, balance, power and thd find their operating point at all
five corners and in every mismatch sample of `signoff run signoff/tahr_fda.toml`.

## Power-down decode
With the pd decode in the core, 9 of 100 mismatch samples of the dc bench lost their operating
point at tt_27c and 1.32 V, and in the failed iterations en sat at mid-rail. The presets now hold
en at vdd and off at 0 V, tail at 0.3 V and nc1 at 0.9 V, with pb and pcas nearer their solved
values (VDD - 0.45 V and VDD - 0.7 V). tail, nc1 and pst are named at the core level, so the
presets and the power-down bench reach them by one name on the schematic and on the extraction.
The model bench, which holds the transistors and the model in one deck, then still failed at
ss_85c and 1.32 V until the model's outputs and inputs were preset too (Vref and 0.7 V). The
fit's decks carry the same presets.

## Inner nodes, for CI time
A clean-clone run of .ci/run of commit d4600a8 took 1612 s on the machine of 2026-12-26 (8 cores),
1202 s of it the amplifier's rows. The balance bench took 3,424 s of simulator time over its 1000
mismatch samples: 2.2 s a sample to read and expand the extracted netlist, then three operating
points (the op and one inside each AC run) of 20 to 55 Newton steps each. The input range bench
at ff_85c and 1.08 V took 183 s, because the AC run at each input CM point starts its operating
point afresh from the presets and fell back to gmin stepping 36 times.

The presets now name the core's inner nodes too (bias, stage 1, stage 2 and CM loop), at values
mid-way between the operating points of the five corners at both supply ends, with the nodes that
follow the supply given from vdd. Given the exact solution at ff_85c and 1.08 V, Newton needs 5 steps; with the new
presets it needs 13 to 22 at the twenty points tried (sample 1 and 2 at each corner and supply),
and the input range bench at ff_85c and 1.08 V runs in 10 s with no gmin stepping. The inner names
are the extraction's (xstage1_d1p); a schematic run lacks them and ngspice drops a preset on a
node that it does not find, which was checked on a small deck and on a name under xdut.xcore.

The clean-clone run of commit 0898a5f then took 1325 s, 940 s of it the amplifier's rows. Against
the run of d4600a8 every figure of every row and point moved by solver tolerance only: the largest
moves were 0.014 MHz on a 113.6 MHz gain-4 bandwidth, 0.012 dB on a CMRR sample and 0.02 % on a
model bandwidth difference. Every row's worst figure printed the same digits except the
differential phase margin, 60.883 to 60.882 deg at ff_m20c and 1.32 V, a tenth of its margin
being 0.59 deg.

## Expressions on missing nodes
After the inner-node presets every schematic run of a closed-loop or core bench stopped at its
first line of analysis with ".nodeset syntax error", so `make terms` gave no value at all. The
small deck that had been tried held plain numbers only. ngspice drops a preset on a node that it
does not find when the value is a number, but a value given as an expression ({vdd-0.18},
{vref}, or a parameter's name) on such a node stops the run; each of the nine inner presets with
an expression failed alone on the schematic balance deck.

Plain numbers at 1.20 V in their place broke the input range bench at ff_85c and 1.08 V (no
operating point). Leaving the seven inner presets that follow the supply out (the PMOS-side bias,
load and EA nodes) ran everywhere, with every figure of the clean-clone run of commit f15d379
within solver tolerance of the run of commit 9bc096c (the largest moves 0.0058 dB on one CMRR
sample and 0.0011 MHz on the gain-2 bandwidth at ss_m20c and 1.08 V, every row's worst figure
the same digits). But the balance bench then needed 90 Newton iterations for sample 7 at ss_m20c
and 1.08 V against 63 before, and the clean-clone run took 1539 s against 1325 to 1438 s.

So those seven nodes now take plain numbers chosen by `.if` on vdd: the values at 1.08 V below
1.14 V, at 1.32 V above 1.26 V and at 1.20 V between. The stage-2 zero nodes take 0.6 V. The
balance bench also takes the operating point from its first AC run (option keepopinfo) instead of
running one of its own. Sample 7 at ss_m20c and 1.08 V then needs 42 iterations, its four figures
move by less than 0.001 mV and 0.001 dB, and the schematic balance deck and the input range bench
at ff_85c and 1.08 V (14 s) run.
