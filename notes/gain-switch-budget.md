# Summing-node budget for the gain switch

The gain-4 release opens one leg of each Rf through a switch at its summing-node end, which adds
about 0.15 pF a side to the node that the flat band depends on. We budget it now with a trial:
two 150 fF capacitors from inp and inn to vss added inside tahr_fda_fb on a scratch copy of commit
b079562, then `signoff sim signoff/tahr_fda.toml BENCH --corner tt_27c,ss_85c,ss_m20c,ff_m20c,ff_85c
--at vdd=1.08,1.32` for the response, step, loop, ol and srccm benches on the extracted core. The
product column is the sign-off run of the same commit.

| row | limit | product | with 0.15 pF a side | worst point of the trial |
|---|---|---|---|---|
| -1 dB bandwidth | at least 65 MHz (80 stretch) | 73.2 MHz | 91.2 MHz | ss_85c, 1.08 V |
| -0.1 dB bandwidth | at least 30 MHz (stretch) | 23.0 MHz | 36.2 MHz | ss_85c, 1.08 V |
| peaking | at most 0.5 dB | 0 dB | 0.35 dB | ff_m20c, 1.32 V |
| 0.1 % settling | at most 15 ns (10 stretch) | 7.13 ns | 10.18 ns | ff_85c, 1.08 V |
| step overshoot | at most 10 % | 3.5 % | 9.10 % | ff_m20c, 1.32 V |
| DM phase margin | at least 55 deg | 64.3 deg | 57.6 deg | ff_m20c, 1.32 V |
| CM phase margin | at least 50 deg | 58.9 deg | 59.1 deg | ff_85c, 1.32 V |
| DC gain | at least 50 dB | 57.4 dB | 57.4 dB | ss_85c, 1.08 V |
| recovery after the source CM returns | at most 200 ns | 33.7 ns | 34.1 ns | ss_m20c, 1.08 V |

Every binding row holds with the switch's capacitance in place. The 10 ns settling stretch row is
missed by 0.18 ns at ff_85c, and the DM margin at ff_m20c drops under the 58 degrees that this
release keeps, so the gain-4 release has little left for the switch. Its capacitance should stay at
0.15 pF a side or less, and the switched leg's layout must not add wiring to the summing node
beyond that.

Note that the slow corner gets flatter with the extra capacitance. The summing-node pole lowers
the loop's phase near the crossover, which raises the closed-loop Q at ss_85c, where the response
is otherwise overdamped.
