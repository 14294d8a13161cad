# Process, supply and temperature cross

`make cross` runs cl, ol, loop, latch, thd, response, step and srccm at every process (tt, ss, ff),
supply (1.08, 1.20, 1.32 V) and temperature (-20, 27, 85 C), 27 points, with each process carrying
its own resistor and capacitor corner (tt typical, ss wcs, ff bcs). It also runs two crossings with
the passives at the opposite end to the MOS devices (ss with bcs, ff with wcs) at both supply ends
and both temperature ends, 8 points. It is not part of CI. The tables give the worst figure of each
row and its point, as printed by `signoff sim` in build/cross/cross.log.

## Power-down core and drawn network at commit 2199943

The run is `make cross` on the working tree of commit 2199943 with the model rows no longer let
go unmeasured, on the power-down core and the drawn network, both as their C-only extractions.
The pd and wake benches are not part of the cross, but the latch bench's wake variant is. The
whole cross took 1196 s on 8 cores. Its thd model half missed model_thd_diff at tt, -20 C and
1.32 V (10.05 dB against 6), because tt was then fitted at 27 C alone
(notes/model-temperature.md). After every process was fitted at -20, 27 and 85 C, the thd bench
alone ran again over the 27 points (`signoff sim benches/cross.toml thd` with the cross's points);
its figures replace the first run's in the thd rows below. The passive crossings sit at fitted
temperatures and supplies, where the refit changed no parameter, so their thd rows are the first
run's. Every binding row was met at all 35 points in both gains.

| row | limit | worst of 27 | point | worst of 8 passive crossings | point |
|---|---|---|---|---|---|
| gain | 5.8 to 6.2 dB | 6.050 dB | ss, -20 C, 1.32 V | 6.017 dB | ff with wcs, -20 C, 1.32 V |
| bandwidth | at least 80 MHz | 121.7 MHz | ss, 85 C, 1.08 V | 129.0 MHz | ff with wcs, 85 C, 1.08 V |
| dc_gain | at least 50 dB | 59.72 dB | ss, 85 C, 1.08 V | 59.26 dB | ff with wcs, 85 C, 1.08 V |
| pm_dm | at least 55 deg | 60.9 deg | ff, -20 C, 1.32 V | 61.9 deg | ss with bcs, -20 C, 1.32 V |
| pm_cm | at least 50 deg | 58.8 deg | ff, 85 C, 1.32 V | 58.8 deg | ss with bcs, 85 C, 1.32 V |
| recover_from_vdd | at most 200 ns | 27.5 ns | ss, 85 C, 1.32 V | 27.9 ns | ff with wcs, 85 C, 1.32 V |
| recover_from_gnd | at most 200 ns | 23.9 ns | ss, 27 C, 1.08 V | 23.3 ns | ff with wcs, 85 C, 1.08 V |
| wake_from_vdd | at most 200 ns | 54.7 ns | ss, -20 C, 1.32 V | 62.2 ns | ss with bcs, -20 C, 1.32 V |
| wake_from_gnd | at most 200 ns | 51.4 ns | ss, -20 C, 1.08 V | 59.6 ns | ss with bcs, -20 C, 1.32 V |
| thd | at most -50 dBc | -66.0 dBc | ss, 85 C, 1.08 V | -65.8 dBc | ss with bcs, 85 C, 1.08 V |
| thd_swing | 790 to 830 mVpp | 818.0 mV | ss, -20 C, 1.32 V | 815.7 mV | ss with bcs, -20 C, 1.32 V |
| model_thd_diff | at most 6 dB | 4.06 dB | ss, 27 C, 1.20 V | 1.92 dB | ss with bcs, -20 C, 1.32 V |
| response_bw1 | at least 65 MHz | 74.0 MHz | ss, 85 C, 1.08 V | 79.9 MHz | ff with wcs, 85 C, 1.08 V |
| response_peak | at most 0.5 dB | 0.077 dB | ff, -20 C, 1.32 V | 0.033 dB | ss with bcs, -20 C, 1.32 V |
| step_settle | at most 15 ns | 10.36 ns | ff, 85 C, 1.08 V | 10.55 ns | ss with bcs, 85 C, 1.08 V |
| step_overshoot | at most 10 % | 6.58 % | ff, -20 C, 1.32 V | 5.77 % | ss with bcs, -20 C, 1.32 V |
| recover_source_up | at most 200 ns | 26.3 ns | ss, -20 C, 1.08 V | 17.2 ns | ss with bcs, -20 C, 1.08 V |
| recover_source_dip | at most 200 ns | 26.3 ns | ss, -20 C, 1.08 V | 17.2 ns | ss with bcs, -20 C, 1.08 V |
| gain4_gain | 11.84 to 12.24 dB | 11.969 dB | ff, 85 C, 1.08 V | 11.967 dB | ss with bcs, 85 C, 1.08 V |
| gain4_open_pin | 5.8 to 6.2 dB | 6.050 dB | ss, -20 C, 1.32 V | 6.017 dB | ff with wcs, -20 C, 1.32 V |
| gain4_bandwidth | at least 60 MHz | 81.0 MHz | ss, 85 C, 1.08 V | 89.2 MHz | ff with wcs, 85 C, 1.08 V |
| gain4_pm_dm | at least 55 deg | 65.6 deg | ff, -20 C, 1.32 V | 67.1 deg | ss with bcs, -20 C, 1.32 V |
| gain4_pm_cm | at least 50 deg | 61.5 deg | ff, -20 C, 1.32 V | 61.5 deg | ss with bcs, 85 C, 1.32 V |
| gain4_thd | at most -50 dBc | -62.3 dBc | ss, 85 C, 1.08 V | -62.2 dBc | ss with bcs, 85 C, 1.08 V |
| gain4_thd_swing | 790 to 830 mVpp | 805.9 mV | ff, 85 C, 1.08 V | 804.8 mV | ss with bcs, 85 C, 1.08 V |
| gain4_recover_from_vdd | at most 200 ns | 27.1 ns | ss, 85 C, 1.32 V | 27.6 ns | ff with wcs, 85 C, 1.32 V |
| gain4_recover_from_gnd | at most 200 ns | 24.5 ns | ss, 85 C, 1.08 V | 24.0 ns | ff with wcs, 85 C, 1.08 V |

The stretch rows missed in the sign-off are missed here too, at the same points or at a passive
crossing: response_bw1_stretch (74.0 MHz, and 79.9 MHz at ff with wcs, 85 C, 1.08 V),
response_bw01 (25.1 and 27.9 MHz), step_settle_stretch (10.36 and 10.55 ns) and gain4_settle
(16.75 ns, and 15.67 ns at ff with wcs, 85 C, 1.08 V). The model's THD stretch row was met
(-65.8 dBc).

## Gain-4 network at commit 1efaa08

The run is `make cross` on the working tree of commit 1efaa08, whose circuit is that of e3e6475
(the switched feedback network with its 70u switch), with thd4 added to the cross. The gain-4 rows
sweep gain4 on their own benches, so every row below ran in its gain at all 35 points. The
network is a schematic and the core its C-only extraction, as in the sign-off run. The whole cross
took 22.5 minutes on 8 cores. In the point names the process's corner name stands for its
process only: "ss_85c at -20 C" is ss at -20 C.

| row | limit | worst of 27 | point | worst of 8 passive crossings | point |
|---|---|---|---|---|---|
| gain | 5.8 to 6.2 dB | 6.055 dB | ss, -20 C, 1.32 V | 6.022 dB | ss with bcs, -20 C, 1.32 V |
| bandwidth | at least 80 MHz | 121.6 MHz | ss, 85 C, 1.08 V | 128.0 MHz | ff with wcs, 85 C, 1.08 V |
| dc_gain | at least 50 dB | 57.43 dB | ss, 85 C, 1.08 V | 57.48 dB | ff with wcs, 85 C, 1.08 V |
| pm_dm | at least 55 deg | 60.1 deg | ff, -20 C, 1.32 V | 61.2 deg | ss with bcs, -20 C, 1.32 V |
| pm_cm | at least 50 deg | 58.6 deg | ff, 85 C, 1.32 V | 58.5 deg | ss with bcs, 85 C, 1.32 V |
| recover_from_vdd | at most 200 ns | 28.0 ns | ss, 85 C, 1.32 V | 28.5 ns | ff with wcs, 85 C, 1.32 V |
| recover_from_gnd | at most 200 ns | 24.3 ns | ss, -20 C, 1.08 V | 23.7 ns | ff with wcs, -20 C, 1.08 V |
| thd | at most -50 dBc | -65.8 dBc | tt, 85 C, 1.08 V | -65.6 dBc | ss with bcs, 85 C, 1.08 V |
| thd_swing | 790 to 830 mVpp | 818.5 mV | ss, -20 C, 1.32 V | 816.3 mV | ss with bcs, -20 C, 1.32 V |
| response_bw1 | at least 65 MHz | 74.9 MHz | ss, 85 C, 1.08 V | 80.4 MHz | ff with wcs, 85 C, 1.08 V |
| response_peak | at most 0.5 dB | 0.075 dB | ff, -20 C, 1.32 V | 0.030 dB | ss with bcs, -20 C, 1.32 V |
| step_settle | at most 15 ns | 10.54 ns | ff, 85 C, 1.08 V | 10.80 ns | ss with bcs, 85 C, 1.08 V |
| step_overshoot | at most 10 % | 6.63 % | ff, -20 C, 1.32 V | 5.79 % | ss with bcs, -20 C, 1.32 V |
| recover_source_up, _dip | at most 200 ns | 24.0 ns | ss, -20 C, 1.08 V | 15.1 ns | ss with bcs, -20 C, 1.08 V |
| gain4_gain | 11.84 to 12.24 dB | 11.967 dB | ff, 85 C, 1.08 V | 11.965 dB | ss with bcs, 85 C, 1.08 V |
| gain4_open_pin | 5.8 to 6.2 dB | 6.055 dB | ss, -20 C, 1.32 V | 6.022 dB | ss with bcs, -20 C, 1.32 V |
| gain4_bandwidth | at least 60 MHz | 87.7 MHz | ss, 85 C, 1.08 V | 95.7 MHz | ff with wcs, 85 C, 1.08 V |
| gain4_pm_dm | at least 55 deg | 63.5 deg | ff, -20 C, 1.32 V | 65.2 deg | ss with bcs, -20 C, 1.32 V |
| gain4_pm_cm | at least 50 deg | 61.4 deg | ff, 85 C, 1.32 V | 61.3 deg | ss with bcs, 85 C, 1.32 V |
| gain4_thd | at most -50 dBc | -62.1 dBc | tt, 85 C, 1.08 V | -62.1 dBc | ss with bcs, 85 C, 1.08 V |
| gain4_thd_swing | 790 to 830 mVpp | 815.6 mV | ss, -20 C, 1.32 V | 816.1 mV | ff with wcs, -20 C, 1.32 V |
| gain4_recover_from_vdd | at most 200 ns | 27.7 ns | ss, 85 C, 1.32 V | 28.2 ns | ff with wcs, 85 C, 1.32 V |
| gain4_recover_from_gnd | at most 200 ns | 24.7 ns | ss, 27 C, 1.08 V | 23.9 ns | ff with wcs, -20 C, 1.08 V |
| gain4_bw1 (stretch, 40 MHz) | | 48.9 MHz | ss, 85 C, 1.08 V | 55.0 MHz | ff with wcs, 85 C, 1.08 V |
| gain4_settle (stretch, 15 ns) | | 12.09 ns | ss, 85 C, 1.08 V | 11.47 ns | ff with wcs, -20 C, 1.08 V |

Every binding row and every gain-4 row is met at every point. The stretch rows missed are those of
the sign-off run: response_bw1_stretch (74.9 MHz, met at the passive crossings), response_bw01
(25.9 MHz) and step_settle_stretch (10.54 ns, 10.80 ns with ss MOS and bcs passives). The lowest
margin of a binding row stays the open-loop gain at ss, 85 C and 1.08 V.

## Extracted core at commit 8ef2254

The run is `make cross` at commit 8ef2254, whose circuit is that of b079562: the short cascoded
input pair (40u/0.4u) with its pair VDS near 0.19 V, Rz 2u/3u, Cc 0.6 pF, Cf 74 fF across each Rf
and stage 2 at 250u/0.35u, about 570 uA, on 560u/2u sinks. Every bench prints "Not a sign-off.
Schematic of tahr_fda_fb", and every cells.spice in build/cross holds the core "extracted by
Magic", so the cross simulates the C-only extraction of the core with the feedback network as a
schematic. The rows still read "met on the schematic", as in the sign-off run. The whole cross
took 13 minutes on 8 cores.

| row | limit | worst of 27 | point | worst of 8 passive crossings | point |
|---|---|---|---|---|---|
| gain | 5.8 to 6.2 dB | 5.958 dB | ff, 85 C, 1.08 V | 5.957 dB | ss with bcs, 85 C, 1.08 V |
| bandwidth | at least 80 MHz | 130.7 MHz | ss, 85 C, 1.08 V | 139.2 MHz | ff with wcs, 85 C, 1.08 V |
| dc_gain | at least 50 dB | 57.44 dB | ss, 85 C, 1.08 V | 57.48 dB | ff with wcs, 85 C, 1.08 V |
| pm_dm | at least 55 deg | 64.3 deg | ff, -20 C, 1.32 V | 65.3 deg | ss with bcs, -20 C, 1.32 V |
| pm_cm | at least 50 deg | 58.9 deg | ff, 85 C, 1.32 V | 58.7 deg | ss with bcs, 85 C, 1.32 V |
| recover_from_vdd | at most 200 ns | 28.0 ns | ss, 85 C, 1.32 V | 28.5 ns | ff with wcs, 85 C, 1.32 V |
| recover_from_gnd | at most 200 ns | 24.3 ns | ss, -20 C, 1.08 V | 23.7 ns | ff with wcs, -20 C, 1.08 V |
| thd | at most -50 dBc | -65.9 dBc | tt, 85 C, 1.08 V | -65.8 dBc | ss with bcs, 85 C, 1.08 V |
| thd_swing | 790 to 830 mVpp | 815.7 mV | ss, -20 C, 1.32 V | 815.9 mV | ff with wcs, -20 C, 1.32 V |
| response_bw1 | at least 65 MHz | 73.2 MHz | ss, 85 C, 1.08 V | 78.9 MHz | ff with wcs, 85 C, 1.08 V |
| response_peak | at most 0.5 dB | 0 dB | every point | 0 dB | every point |
| step_settle | at most 15 ns | 7.56 ns | tt, 85 C, 1.20 V | 7.29 ns | ss with bcs, 85 C, 1.08 V |
| step_overshoot | at most 10 % | 3.51 % | ff, -20 C, 1.32 V | 2.80 % | ss with bcs, -20 C, 1.32 V |
| recover_source_up | at most 200 ns | 33.7 ns | ss, -20 C, 1.08 V | 25.3 ns | ss with bcs, -20 C, 1.08 V |
| recover_source_dip | at most 200 ns | 33.7 ns | ss, -20 C, 1.08 V | 25.2 ns | ss with bcs, -20 C, 1.08 V |

Every binding row is met at all 35 points. The gain_typical row gives the same figures as gain,
because the cross's corners replace its tt_27c. The closed-loop gain never rises above its 1 MHz
value, so the peaking is 0 dB at every point. At ff and 85 C the srccm bench reads 0 ns, because
the outputs are already in their bands when the source CM returns.

The lowest margin is the open-loop gain at ss, 85 C and 1.08 V (57.44 dB against 50 dB), where
the pair cascode has the least headroom, followed by the -1 dB bandwidth at the same point
(73.2 MHz against 65 MHz). The flatness rows are set by the slow hot end, and the DM margin and
the overshoot by ff at -20 C.

### Stretch rows

| row | limit | worst of 27 | point | worst of 8 passive crossings | point |
|---|---|---|---|---|---|
| response_bw1_stretch | at least 80 MHz | 73.2 MHz, missed at 3 points | ss, 85 C, 1.08 V | 78.9 MHz, missed at 1 point | ff with wcs, 85 C, 1.08 V |
| response_bw01 | at least 30 MHz | 23.0 MHz, missed at 6 points | ss, 85 C, 1.08 V | 25.0 MHz, missed at 2 points | ff with wcs, 85 C, 1.08 V |
| response_bw3 | at least 110 MHz | 130.7 MHz | ss, 85 C, 1.08 V | 139.2 MHz | ff with wcs, 85 C, 1.08 V |
| step_settle_stretch | at most 10 ns | 7.56 ns | tt, 85 C, 1.20 V | 7.29 ns | ss with bcs, 85 C, 1.08 V |

Two stretch rows are missed, as in the sign-off run (notes/flat-band-stretch.md). The -1 dB
bandwidth falls under 80 MHz at ss and 85 C at all three supplies (73.2 to 75.5 MHz) and with ff
and wcs at 85 C and 1.08 V (78.9 MHz). The -0.1 dB bandwidth falls under 30 MHz at ss and 85 C
(23.0 to 23.7 MHz) and ss and 27 C (27.1 to 27.5 MHz) at all three supplies, and with ff and wcs
at 85 C (25.0 and 25.7 MHz).

### Model rows

The thd bench runs the model after the transistors only where model/params holds the corner at
its own temperature, so model_thd and model_thd_diff are not measured at 18 of the 27 points and
at none of the passive crossings. The recipe lets those two rows go unmeasured and stops on any
other. Where the model ran (tt at 27 C, ss and ff at 85 C, every supply), the worst model THD is
-65.9 dBc (ss, 85 C, 1.08 V) and the worst difference from the transistors is 3.85 dB (tt, 27 C,
1.20 V), where the model takes its 1.32 V card.

### Against the locked corners

Ten points of the cross are the sign-off corners at the supply ends (tt at 27 C, ss and ff at
-20 and 85 C, 1.08 and 1.32 V). They carry the worst figure of the 27 for every row except two.
The THD is worst at tt, 85 C and 1.08 V (-65.9 dBc against -66.0 dBc at ss_85c, 1.08 V), and the
settling is longest at tt, 85 C and 1.20 V (7.56 ns against 7.13 ns at ff_m20c, 1.08 V). Both
differences are small, and both figures are far from their limits. The passive crossings are
slightly worse than the 27 points for gain, pm_cm, recover_from_vdd, thd and thd_swing, and better for
every other row, among them the flatness, settling and source-CM recovery.
