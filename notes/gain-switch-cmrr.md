# Gain switch: CMRR and gain spread

## What was seen
The first cut of the switched network had a 40u/0.13u PMOS switch in each switched leg with its
body on vdd, the Rf legs at 965 um2 and Rg at 1,920 um2. The balance bench over every corner and
both supply ends (`signoff sim signoff/tahr_fda.toml balance --samples 100`, 1000 samples, the
core extracted and the network a schematic) gave a worst CMRR at 10 MHz of 55.5 dB at ss_m20c and
1.32 V, with 9 samples under the 60 dB stretch limit. The network's ratio match alone had improved
(ratio sigma 0.076 % against 0.090 % for the old network, 200 samples of the resistors and
switches at ss_m20c and 1.32 V in a scratch deck).

The same cut also spread the gain. The switch's on-resistance ran from 116 Ohm (ff_85c, 1.08 V)
to 385 Ohm (ss_m20c, 1.32 V) against the 190 Ohm that the leg was shortened by, and the gain at
1 MHz reached 6.155 dB at ss_m20c and 1.32 V against the 6.2 dB limit.

## Cause
The worst sample (ss_m20c, 1.32 V, seed 31) was taken apart in a copy of its run folder. At 1 kHz
its CMRR was the same 55.5 dB, so the term is not dynamic. With each switch replaced by a plain
resistor of its own operating-point value (433 and 458 Ohm) the CMRR rose to 74.3 dB. The
switches therefore cost the CMRR through how their on-resistance moves with the summing node,
not through their static mismatch. Each switched leg carries about 12.5 uA of DC, because the
summing node sits near 0.70 V and the outputs at 0.60 V. A CM input moves the summing node by
two thirds of itself, which changes the switch's VSG and, with its body on vdd, its body bias
too. The resulting change of the switch's drop differs between the two sides by their threshold
mismatch over the small overdrive (about 0.1 V at ss_m20c with 0.6 V of reverse body bias), and
it appears in series with Rf.

## Fix
The switch's body now sits on its own summing node, in a well of its own, and the device is
70u/0.13u. Without body effect the on-resistance runs from 52 to 113 Ohm over the corners in
single-device runs (74 Ohm at tt_27c, which the switched leg is now shortened by) and no longer
depends on the supply.
Both the drop and its sensitivity to the summing node fell. The well adds an estimated 15 fF to
each summing node, carried with the switch's wiring in a 30 fF estimated load.

The width went from 60 to 70 um for the input CM range. At 60 um the icmr bench's lowest source
CM at ss_m20c and 1.08 V was 0.605 V against the 0.6 V stretch row, set by the switch: as the
source CM falls, the summing node and the switch's VSG fall with it until its on-resistance
moves the gain by 0.1 dB. 70 um gave 0.594 V and 80 um 0.585 V in single runs at that point.

| step | worst CMRR at 10 MHz, 1000 samples | samples under 60 dB | gain at 1 MHz over the corners |
|---|---|---|---|
| 40u/0.13u, body on vdd | 55.5 dB (ss_m20c, 1.32 V) | 9 | 5.934 to 6.155 dB |
| 40u/0.13u, body on the summing node (ss_m20c, 200 samples) | 60.9 dB (ss_m20c, 1.08 V) | 0 | |
| 60u/0.13u, body on the summing node | 60.64 dB (ff_85c, 1.08 V) | 0 | 5.954 to 6.058 dB |

The last row comes from `signoff run signoff/tahr_fda.toml` at commit 8e69f21. The product's
70u switch is in the README's results. The budget of the inverse CMRR, term by term, is
in the README (make terms): the switches are about two thirds of the resistors' term.
