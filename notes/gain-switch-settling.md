# Gain switch: where Cf sits, and the 10 ns settling stretch row

## What was seen
The switched network adds about 0.2 pF to each summing node in gain 2: the switch and its
estimated wiring and well (about 0.13 pF with the 70u switch, within the 0.15 pF budget) and the
larger resistors that the CMRR needs (about 0.07 pF more resistor capacitance at the node). As
in the trial of notes/gain-switch-budget.md, the DM loop loses phase at the fast corners. With Cf
split evenly over the two legs, so that Rf Cf stayed at 0.3 ns in both gains, the first cut (a
40u switch) gave 9.7 % step overshoot and 56.9 degrees of DM margin at ff_m20c and 1.32 V,
0.41 dB of peaking, and 10.22 ns of 0.1 % settling at ff_85c and 1.08 V.

In gain 4 the same split Cf left a pole in the signal gain at 1/(2 pi 8 kOhm Cf), while the loop,
with a feedback factor of 1/5, had 74 to 82 degrees of margin. The response was overdamped: at
ss_85c and 1.08 V the -3 dB bandwidth was 65.5 MHz, -1 dB 34.3 MHz and the 0.1 % settling
17.5 ns, missing the gain-4 stretch rows (80 MHz, 40 MHz, 15 ns).

## Cause
More capacitance on the summing node lowers the feedback factor's pole, which costs phase at the
crossover of the fast corners. Cf across Rf gives the phase back but puts a pole into the signal
gain, which the slow corners feel as lost bandwidth. In gain 4 the loop does not need the lead at
all.

## Fix
All of Cf sits on the switched legs (124 fF across each, Rf Cf 0.5 ns in gain 2). In gain 2 it
leads the summing-node pole through the closed switch. In gain 4 it leaves with its leg, except
for the switch's off capacitance in series with it, so the gain-4 response loses its extra pole.

## Attempts on the 10 ns settling stretch row
Each row is `signoff sim signoff/tahr_fda.toml` with the response, step and loop benches at
ss_85c, ss_m20c, ff_m20c and ff_85c and both supply ends (the first one at every corner), on the
working tree before commit 8e69f21 (the last row after it), the core extracted and the network a
schematic. Settling is
the worst point, which was ff_85c at 1.08 V each time.

| attempt | 0.1 % settling | overshoot | DM margin | -1 dB at ss_85c, 1.08 V |
|---|---|---|---|---|
| 40u switch with its body on vdd, Cf 37 fF on each leg | 10.22 ns | 9.67 % | 56.9 deg | 93.0 MHz |
| the same, Cf 54 fF on each leg | 10.21 ns | 6.54 % | 60.4 deg | 77.1 MHz |
| 60u switch with its body on the summing node, Cf 54 fF on each leg | 10.43 ns | 7.48 % | 59.3 deg | 80.0 MHz |
| the same, Cf 62 fF on each leg | 10.40 ns | 6.11 % | 60.8 deg | 73.4 MHz |
| the same, Cf 124 fF on the switched leg only | 10.40 ns | 6.20 % | 60.6 deg | 73.8 MHz |
| 70u switch, Cf 124 fF on the switched leg (the product) | 10.54 ns | 6.63 % | 60.1 deg | 74.9 MHz |

At ff_85c and 1.08 V the step overshoots by 4.3 % and its first undershoot, about 0.23 %, is what
leaves the 0.1 % band last. More Cf damps ff_m20c but not this point, and it costs the slow
corners' bandwidth. The binding row (15 ns) holds with 4.6 ns to spare, so the stretch row stays
missed and listed. Meeting it would need less capacitance on the summing node, which the CMRR
(notes/gain-switch-cmrr.md) and the switch's gain spread both pay for. With Cf on the switched leg
the gain-4 rows went to 88.1 MHz at -3 dB, 49.3 MHz at -1 dB and 11.06 ns of settling at ss_85c
and 1.08 V, and 63.5 degrees of DM margin at ff_m20c and 1.32 V (60u switch).
