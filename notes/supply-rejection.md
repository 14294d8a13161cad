# Supply rejection and the load range

## What was built
The balance bench puts 1 V of AC on vdd after its CM run, with both sources quiet, and prints
Vod's rejection (the supply's 1 V over |Vod|) at 1 and 10 MHz in every mismatch sample. The
supply bench (benches/supply.sp) does the same on the closed loop without mismatch from 10 kHz to
1 GHz, prints the output CM's rejection at 1 and 10 MHz and its worst point up to 10 MHz, and
writes the curve for the datasheet. In both the bench current comes from an ideal source into
ibias, so the figures are the amplifier's own. The limits (40 and 34 dB for Vod, 20 dB for the
CM) come from the application, not from the runs (architecture, release 7).

The loop bench's margins are held with 1 pF on each output and with none, both gains, every
corner and supply.

## Failure met while building the bench
The first cut asked for both frequencies with `ac lin 2 1e6 10e6`. ngspice ran one point only,
1 MHz (its log says "No. of Data Rows : 1"), and indexing the second point failed. The balance
bench under signoff would have voided every sample; it showed first in a `make terms` run that
picked up the edited deck, where 92 of 100 samples stopped with "indexing a scalar
(vod_supply)". Fix: `ac dec 1 1e6 10e6`, which gives exactly 1 and 10 MHz (checked by printing
the frequency vector in a copy of a run folder).

## Figures while designing
The rows' figures of the sign-off run are in the README. All extracted, `signoff sim signoff/tahr_fda.toml supply loop` and `signoff sim
signoff/tahr_fda.toml balance` on the crossover's layout:

| figure | worst | where |
|---|---|---|
| Vod rejection at 1 / 10 MHz in sample 32, the worst CMRR sample | 55.4 / 52.6 dB | ff_85c, 1.08 V |
| Vod rejection without mismatch, 1 MHz / 10 MHz | 83.6 / 63.4 dB | ff_85c, 1.08 V |
| output CM rejection at 1 MHz | 39.3 dB | ss_85c, 1.08 V |
| output CM rejection at 10 MHz | 22.7 dB | ss_85c, 1.08 V |
| DM / CM margin at 1 pF, gain 2 | 55.3 / 54.5 deg | ff_m20c, 1.32 V |
| DM / CM margin at 1 pF, gain 4 | 61.5 / 56.9 deg | ff_m20c, 1.32 V |
| DM / CM margin with no load, gain 2 | 66.9 / 63.2 deg | ff_m20c, 1.32 V |

The CM rejection at 10 MHz is the row with the least room: the CM loop's gain falls with
frequency, and near 100 MHz the supply reaches the output CM almost unattenuated. It is set by
the CM loop's bandwidth at ss_85c, the slowest corner, and is left as it is.

Without mismatch the Vod rejection does not move with the crossover (83.2 to 88.0 dB at 1 MHz
before it, 83.6 to 88.9 dB after): x1p and x1n carry about the same wiring capacitance in all
(88.4 and 89.6 fF) but split it differently between vss (19.7 and 8.2 fF) and vdd (21.3 and
34.3 fF), so the supply reaches them unequally. That term is 40 dB under the row's limit and is
left.

## Each new row seen failing
On copies of the project, not kept: with the sign of the rejection turned (db in place of -db)
in the balance and supply benches, the four rejection rows read -84 to -26 dB and fail at
tt_27c; with tests/faults/feedback_crossed.patch the four DM margin rows at 1 pF and with no load
read -180 degrees at ff_m20c, and with tests/faults/ea_inputs_swapped.patch the four CM margin
rows do.
