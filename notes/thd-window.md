# THD window of 0.45 us and step of 0.2 ns

The thd and thd4 benches drive the extracted amplifier with a 10 MHz sine sized for about
800 mVpp at the output. benches/thd_post.tcl then takes a DFT of the differential output. It skips
the first 30 % of the window and uses the whole periods after it, and it needs at least three. With
the old 1 us transient the DFT saw seven periods. The transient is now 0.45 us, which leaves three
periods from 0.15 to 0.45 us. The model half of the thd bench (thd_run in benches/model_thd.tcl)
runs the same transient on the Verilog-A model and takes the same window.

The output settles well inside the first period. We took a DFT of single periods of the 1 us runs,
one every 25 ns. From 25 ns on, they agree with the final THD within 0.05 dB and with the final
swing within 0.1 mV at every corner, at both supplies and in both gains. The window is therefore
bounded by thd_post and not by settling. Below 0.43 us it finds fewer than three periods and fails
the run. The 30 % skip was left as it is.

The figures below come from `signoff sim` runs on the extracted core and network at the five
corners and both supplies, once with 1 us and once with 0.45 us. The thd bench was run on commit
4388e35 and the thd4 bench (gain4 = 1) on commit 932dcbd. The two commits have the same circuit,
layout, THD deck and post script, and the thd bench gave the same figures on both. Every figure at
each of the 20 points moved by at most 0.01 dB or 0.0 mV, and every row kept its worst point.

| row | worst point | 1 us | 0.45 us | difference | a tenth of the margin |
|---|---|---|---|---|---|
| thd | ss_85c, 1.08 V | -66.01 dBc | -66.02 dBc | 0.01 dB | 1.60 dB |
| thd_swing | ss_m20c, 1.32 V | 818.0 mV | 818.0 mV | 0.0 mV | 1.2 mV |
| model_thd (stretch) | ss_85c, 1.08 V | -65.78 dBc | -65.78 dBc | 0.00 dB | 1.58 dB |
| model_thd_diff | ff_85c, 1.32 V | 0.89 dB | 0.89 dB | 0.00 dB | 0.51 dB |
| gain4_thd | ss_85c, 1.08 V | -62.31 dBc | -62.31 dBc | 0.00 dB | 1.23 dB |
| gain4_thd_swing | ff_85c, 1.08 V | 805.9 mV | 805.9 mV | 0.0 mV | 1.59 mV |

One run of the thd bench at ss_85c and 1.08 V on one core took 128.8 s of wall time with 1 us and
57.4 s with 0.45 us. The thd4 bench took 120.2 s and 53.3 s. That is about 70 s less for each
point, or about 23 minutes of simulator time over the 20 THD points of a sign-off. The model half
accounts for about 7 s of the old thd run and 4 s of the new one. These times and the two failing
runs below are from commit 932dcbd.

The bench can still fail. A 0.4 us window made thd_post stop with "2.8 periods at 1e+07 Hz after
the first 30 % of the window, need at least 3", and every row of the thd bench came out
unmeasured. A drive of 115 mV a side in place of 102 mV, with the 0.45 us window at ss_m20c and
1.32 V, gave 922.2 mVpp and failed the thd_swing row.

The new window also shortens `make thd-sweep`, which calls thd_run. Its run at ss_m20c and 1.08 V
(15 model points from 200 to 1600 mVpp and the four transistor points) gave the same 38 figures
with both windows and took 4 min 6 s in place of 9 min 24 s. The other corners of the sweep were
not run.

The .ci/run of commit af0f290 on a clean clone, the first whole sign-off with the new window, gave
the same worst points: -66.02 dBc, 818.0 mV, -65.78 dBc, 0.89 dB, -62.31 dBc and 805.9 mV. Its
amplifier rows took 753 s on 8 cores.

## Step of 0.2 ns

With the window cut the THD benches still took about 50 s a run under a full sign-off, a sixth of
its simulator time, so the largest time step went from 0.1 to 0.2 ns. The output is still
resampled on the 0.1 ns grid for the DFT, and 50 steps a period leave the ninth harmonic well
resolved. The thd and thd4 benches ran at the five corners and both supplies on a scratch copy of
commit 2d7986f with the new step (`signoff sim`), against the same points of that commit's
clean-clone .ci/run.

| row | worst point | 0.1 ns | 0.2 ns | largest change over the 10 points | a tenth of the margin |
|---|---|---|---|---|---|
| thd | ss_85c, 1.08 V | -66.02 dBc | -66.02 dBc | 0.01 dB | 1.60 dB |
| thd_swing | ss_m20c, 1.32 V | 818.0 mV | 818.0 mV | 0.1 mV | 1.2 mV |
| model_thd (stretch) | ss_85c, 1.08 V | -65.78 dBc | -65.78 dBc | 0.01 dB | 1.58 dB |
| model_thd_diff | ff_85c, 1.32 V | 0.89 dB | 0.88 dB | 0.01 dB | 0.51 dB |
| gain4_thd | ss_85c, 1.08 V | -62.31 dBc | -62.32 dBc | 0.01 dB | 1.23 dB |
| gain4_thd_swing | ff_85c, 1.08 V | 805.9 mV | 805.9 mV | 0.1 mV | 1.59 mV |

The ten points of each bench took 66 s (thd) and 61 s (thd4) on 8 cores, about 30 s a run.
`make thd-sweep` at ss_m20c and 1.08 V, the only corner of the sweep that was run again, gave its
38 figures within 0.01 dB of the 0.1 ns step's (-40.31 dBc at 1600 mVpp on the transistors).
