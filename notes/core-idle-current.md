# Core idle current over 2 mA with stage 2 at 800 uA

## What was seen
To win back phase margin at ff_m20c, the stage-2 sinks had gone from 600 to 800 uA a side
(640u/2u, ng=160) with the common-source device at 290u/0.35u. The core configuration's
core_idle_current row (1.4 to 2.0 mA, the extracted core at rest) then read 2.02 mA at tt_27c and
2.14 mA at ff_85c.

## Cause
The two stage-2 halves carry about 80 % of the core's current, so 200 uA more in each moved the
total by 0.4 mA, past the window that the row keeps around the planned 1.7 mA.

## Fix
The sinks went to 560u/2u (ng=140, about 670 uA at tt_27c and 1.2 V) and the common-source
devices to 250u/0.35u (ng=25, 570 uA), at the same current density and VSG. The margin that the
lower gm2 took was given back by a larger Cf (7u x 7u, 74 fF, Rf Cf 0.3 ns). On the schematic at
ff_m20c and 1.32 V this gave:

| stage 2 a side | Cf | pm_dm | trial overshoot | trial pm_dm | -1 dB at ss_85c, 1.08 V |
|---|---|---|---|---|---|
| 800 uA | 60 fF | 66.1 deg | 7.87 % | 59.2 deg | 69.0 MHz |
| 700 uA | 60 fF | 64.5 deg | 9.29 % | 57.5 deg | 73.1 MHz |
| 700 uA | 74 fF | 66.0 deg | 7.95 % | 59.1 deg | 68.5 MHz |
| 700 uA, Rz 2u/3.6u | 60 fF | 65.9 deg | 8.19 % | 58.9 deg | 69.5 MHz |

The trial columns have 0.15 pF more on each summing node. On the extracted core the idle current
is now 1.75 to 1.95 mA (ss_m20c to ff_85c).
