# DM phase margin of 49 degrees at typical

## What was seen
The first loop bench run at tt_27c at 1.2 V gave pm_dm_deg = 49.5 with a DM crossover of 81 MHz,
against at least 55. The CM margin was 72.8 degrees.

## Cause
The nulling resistor was sized near 1/gm2 (rppd 2u/1.2u, about 160 Ohm), which only removes the
RHP zero. Two poles sit close to the crossover. The 100u/1u input pair loads the inputs with about
0.5 pF against the network (4 kOhm parallel to 2 kOhm), which puts a pole near 240 MHz, and the
second stage with 1 pF of gate load on x1 puts the output pole near 500 MHz.

## Fix
Rz was raised so that Cc and Rz give a LHP zero near 140 MHz. A sweep of the rppd length at
typical (loop bench, schematic) gave:

| Rz length | pm_dm_deg | DM crossover |
|---|---|---|
| 1.2 um | 49.5 | 81 MHz |
| 3 um | 54.8 | 82 MHz |
| 5 um | 60.1 | 84 MHz |
| 8 um | 66.8 | 91 MHz |
| 10 um | 69.9 | 98 MHz |
| 13 um | 70.9 | 114 MHz |

10 um (about 1.3 kOhm) was taken. Its worst corner is ff_m20c at 1.32 V at 63.1 degrees. The zero also
shows in the closed loop, so the -3 dB point moved from 151 to 215 MHz at typical with a slow
roll-off and no peaking (1 MHz gain 5.95 dB, 4.76 dB at 100 MHz).

The first loop deck also had the sign of the current-injection ratio wrong. The formulas now in
benches/loop.sp were checked in a scratch deck on a single-pole loop whose gain is known in closed
form, where they gave the exact magnitude and phase. That scratch check is not part of the project.
