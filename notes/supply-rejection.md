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

## Figures
From `signoff run signoff/tahr_fda.toml` in the .ci/run of commit 25e9acc, extracted:

| figure | worst | where |
|---|---|---|
| Vod rejection at 1 MHz, 1000 samples | 55.99 dB | ss_85c, 1.08 V, sample 77 |
| Vod rejection at 10 MHz, 1000 samples | 54.24 dB | ss_85c, 1.08 V, sample 25 |
| output CM rejection at 1 MHz | 37.73 dB | ss_85c, 1.08 V |
| output CM rejection at 10 MHz | 22.44 dB | ss_85c, 1.08 V |
| DM / CM margin at 1 pF, gain 2 | 55.27 / 54.48 deg | ff_m20c, 1.32 V |
| DM / CM margin at 1 pF, gain 4 | 61.44 / 56.94 deg | ff_m20c, 1.32 V |
| DM / CM margin with no load, gain 2 | 66.89 / 62.76 deg | ff_m20c, 1.08 V / ff_85c, 1.32 V |
| DM / CM margin with no load, gain 4 | 69.70 / 65.58 deg | ff_m20c, 1.32 V / ff_85c, 1.32 V |

Without mismatch (`signoff sim signoff/tahr_fda.toml balance --samples 0` on the crossover's layout
before the replica resistor changed) the Vod rejection was 83.6 dB at 1 MHz and 63.4 dB at 10 MHz
at ff_85c and 1.08 V.

The CM rejection at 10 MHz is the row with the least room: the CM loop's gain falls with
frequency, and from about 100 to 300 MHz the supply reaches the output CM unattenuated (up to
0.7 dB of gain near 180 MHz at ff_m20c). It is set by
the CM loop's bandwidth at ss_85c, the slowest corner, and is left as it is.

Without mismatch the Vod rejection does not move with the crossover (82.8 to 88.0 dB at 1 MHz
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
