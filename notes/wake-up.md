# Wake-up from power-down

## What was seen
With the first power-down circuit (the reference kept on the bench current, every nb copy stopped
at its cascode or by a series switch, and the 4 uA cascode-gate replica of the flat-band core) the
wake bench took 105 to 190 ns on the schematic at tt_27c, ss_m20c and ss_85c in gain 2, and up to
209 ns at ss_85c and 1.08 V once the replica was made faster. The rows ask for 200 ns, with a
stretch row at 100 ns. At 1.32 V the same circuit woke in about 30 ns.

## Causes
Two things were slow.

The replica leg that biases nc1 charges the cascode gates and their 0.5 pF bypass from 4 uA.
nc1 has to climb one replica VGS and one I R drop above the tail, about 0.6 V, and then settles
through 51 kOhm, so it alone took about 100 ns.

nb was kicked up by about 50 mV and then relaxed with a time constant of about 90 ns at ss_85c.
In power-down every nb copy carries no current with its gate still on, so it sits in triode at
zero VDS. At wake-up its drain rises and the device goes into saturation, where its channel holds
less charge, and that charge goes to the gate line. Only the reference's gm takes it away, and nb
carries about 2,900 um2 of L = 2 um gate, three quarters of it in the stage-2 sinks. A 50 mV rise
of nb in moderate inversion more than doubles every tail and sink current, and at 1.08 V that
pushes the cascodes out of saturation. The loop gain falls, and Vod sits 0.5 % low until nb is back
within a few millivolts. With the sinks' gates on an ideal source in place of nb (a diagnosis run,
not a design) the wake-up fell to 47 ns.

## Attempts
Every figure is the wake bench (pd falling, the output CM within 15 mV of Vref and Vod within
0.1 % of its final 400 mV) at the worst point.

| attempt | wake-up | notes |
|---|---|---|
| 4 uA replica, 51 kOhm, 0.5 pF, no charge balance | 190 ns, ss_85c 1.08 V | schematic |
| 20 uA replica (a pb unit), 10.2 kOhm, 0.1 pF, four more tail fingers | 209 ns, ss_85c 1.08 V | schematic; nc1 now fast, nb kick left |
| as above, stage-2 sinks at L = 1 um (area divided by four) | 87 ns, ss_85c 1.08 V | schematic; changes the stage-2 current and every verified figure, not taken |
| as above with sinks at L = 2 um, 600u/2u charge dummy in 4 um fingers | 31 to 76 ns, schematic; 110.6 ns extracted at ss_85c 1.08 V in gain 4 | the dummy over-balances on the extraction, nb dips 15 mV |
| 400u/2u dummy, 4 um fingers | up to 91.8 ns extracted (ss_85c 1.08 V, gain 4) | under-balanced |
| 480u/2u dummy, 4 um fingers | 31 to 50 ns extracted | 120 more devices in the extraction, and the sign-off run grew to 25 minutes |
| 500u/2u dummy, 20 um fingers | 112 ns extracted (ss_85c 1.08 V, gain 4) | over-balanced: the wide fingers hold more channel charge for their area |
| 550u, 450u, 420u and 360u, 20 um fingers | 175, 50, 49 and 51 ns at the same point | the good span is about 360 to 450 um |
| 400u/2u dummy, 20 um fingers | 30 to 52 ns extracted, every corner, supply and gain | taken, in the middle of that span |

## Fix
The replica leg carries 18 uA (a pb copy with 4.5 um fingers against the pb unit's 5 um) into
11.3 kOhm, and four more tail fingers (19.4 uA) return its current. nc1 then recharges within
about 10 ns. Its bypass was 0.1 pF at first and is 0.3 pF on the drawn core, where nc1 carries
about 80 fF of wiring (notes/cmrr-redraw.md). A full pb unit (20 uA) moved the mean output CM error to
-1.6 mV at tt_27c and -2.7 mV at ff_85c, because the pair lost the 0.8 uA that the one spare tail
finger of the 4 uA leg used to give it. 18 uA brings the mean back to -1.02 to +0.67 mV over the
corners and supplies (schematic, no mismatch).

The bias block carries a charge dummy, 400u/2u NMOS in 20 um fingers with its gate on nb and its
drain and source on off. While the amplifier runs, off is low and the dummy is a MOS capacitor on
nb. At wake-up off falls as the copies' drains rise, a channel forms under the dummy and takes
from nb about the charge that the copies give back. Both are channel charges of L = 2 um devices at the same gate voltage,
so the balance tracks over the corners. Its gate area is about a quarter of the copies'. Too
large a dummy is worse than too small a one, because nb then dips, and only the 20 uA bench
current brings it back up.

The sign-off run of commit 0a40a0a gives 31.5 to 51.8 ns in gain 2 and 31.5 to 51.4 ns in gain
4 on the extracted core at every corner and supply, and 27.8 to 54.7 ns with the outputs started
at either rail.
