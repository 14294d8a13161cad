# Process, supply and temperature cross

`make cross` runs cl, ol, loop, latch and thd at every process (tt, ss, ff), supply (1.08, 1.20,
1.32 V) and temperature (-20, 27, 85 C), 27 points, with each process carrying its own resistor and
capacitor corner (tt typical, ss wcs, ff bcs). It also runs two crossings with the passives at the
opposite end to the MOS devices (ss with bcs, ff with wcs) at both supply ends and both temperature
ends, 8 points. It is not part of CI. The tables give the worst figure of each row and its point,
as printed by `signoff sim` in build/cross/cross.log.

## Schematic

Run on the repaired schematic (pair 80u/2u, tail cascode at the EA tail's VDS, Rz 2u/16u, sink
cascode gate from the bias block), with the estimated wire loads.

| row | limit | worst of 27 | point | worst of 8 passive crossings | point |
|---|---|---|---|---|---|
| gain | 5.8 to 6.2 dB | 5.911 dB | ff, 85 C, 1.08 V | 5.904 dB | ss with bcs, 85 C, 1.08 V |
| bandwidth | at least 80 MHz | 132.1 MHz | ss, 85 C, 1.08 V | 128.1 MHz | ss with bcs, 85 C, 1.08 V |
| dc_gain | at least 50 dB | 52.25 dB | ff, 85 C, 1.08 V | 51.55 dB | ss with bcs, 85 C, 1.08 V |
| pm_dm | at least 55 deg | 61.0 deg | ff, -20 C, 1.20 V | 64.0 deg | ss with bcs, -20 C, 1.08 V |
| pm_cm | at least 50 deg | 87.8 deg | ff, 85 C, 1.08 V | 87.8 deg | ss with bcs, 85 C, 1.08 V |
| recover_from_vdd | at most 200 ns | 22.8 ns | ss, 85 C, 1.32 V | 23.5 ns | ff with wcs, 85 C, 1.32 V |
| recover_from_gnd | at most 200 ns | 22.1 ns | ff, 85 C, 1.32 V | 16.1 ns | ff with wcs, 85 C, 1.08 V |
| thd | at most -50 dBc | -62.3 dBc | ff, 85 C, 1.08 V | -62.5 dBc | ss with bcs, 85 C, 1.08 V |
| thd_swing | 790 to 830 mVpp | 800.1 mV | ss, 85 C, 1.08 V | 801.9 mV | ss with bcs, 85 C, 1.08 V |

Every row is met at all 35 points. The lowest margin is the open-loop gain with slow MOS and low
passives (51.55 dB), because the low-sheet network loads stage 2 harder. It is above the
specification's 50 dB but below the 52 dB that the locked corners keep on the schematic.

## Extracted core

Run once the core was drawn and listed with its layout key (commit c0d6289), so every bench
simulates the C-only extraction of the core with the feedback network as a schematic. It took
11 minutes on 8 cores.

| row | limit | worst of 27 | point | worst of 8 passive crossings | point |
|---|---|---|---|---|---|
| gain | 5.8 to 6.2 dB | 5.911 dB | ff, 85 C, 1.08 V | 5.904 dB | ss with bcs, 85 C, 1.08 V |
| bandwidth | at least 80 MHz | 132.3 MHz | ss, 85 C, 1.08 V | 127.8 MHz | ss with bcs, 85 C, 1.08 V |
| dc_gain | at least 50 dB | 52.24 dB | ff, 85 C, 1.08 V | 51.53 dB | ss with bcs, 85 C, 1.08 V |
| pm_dm | at least 55 deg | 60.1 deg | ff, -20 C, 1.20 V | 63.0 deg | ss with bcs, -20 C, 1.08 V |
| pm_cm | at least 50 deg | 83.6 deg | ff, 85 C, 1.08 V | 83.2 deg | ss with bcs, 85 C, 1.08 V |
| recover_from_vdd | at most 200 ns | 25.1 ns | ss, 85 C, 1.32 V | 25.9 ns | ff with wcs, 85 C, 1.32 V |
| recover_from_gnd | at most 200 ns | 24.5 ns | ff, 85 C, 1.32 V | 19.8 ns | ss with bcs, 85 C, 1.32 V |
| thd | at most -50 dBc | -62.1 dBc | ff, 85 C, 1.08 V | -62.4 dBc | ss with bcs, 85 C, 1.08 V |
| thd_swing | 790 to 830 mVpp | 800.5 mV | ss, 85 C, 1.08 V | 802.3 mV | ss with bcs, 85 C, 1.08 V |

Every row is met at all 35 points on the extraction as well. The wiring costs about 1 degree of
DM margin and 4 degrees of CM margin, while the bandwidth moves by 0.2 MHz and the open-loop
gain by 0.01 dB.
