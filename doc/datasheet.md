<!-- Written by doc/datasheet.tcl from doc/datasheet.md.in; edit those, not this file. -->


# tahr-fda datasheet

tahr-fda is a fully differential two-stage amplifier for IHP SG13G2 at 1.2 V. In the optical
receiver it drives the ADC sampler and serves as the gain stage after the TIA. An rppd feedback
network sets its closed-loop gain of 2, or 4 with the gain4 pin high, and the pd pin powers it
down. A multipath CMFB loop holds its output common mode at Vref. The IP is one drawn macro,
tahr_fda, which holds the drawn core (tahr_fda_core) and the feedback network (tahr_fda_fb), with
the core's sense pins tied to the outputs.

```
 gp --[Rs]--[Rg]--+ inp     +------------+   x1p   +------------+
                  +-------->| fda_stage1 |-------->| fda_stage2 |---+--> outp --[cload]
                            |            |         |            |   +--[Rf, switched leg]--> inn
 gn --[Rs]--[Rg]--+ inn     |            |   x1n   |            |
                  +-------->|            |-------->|   Cc, Rz   |---+--> outn --[cload]
                            +-----^------+         +-----^------+   +--[Rf, switched leg]--> inp
                                  | pa (path A)          | pcm (path B)
                            +-----+----------------------+-----+  cms  +-----------+
                     vref --| fda_cmfb (EA, MPA, MPB)          |<------| fda_cmdet |<-- outp, outn
                            +----------------------------------+       +-----------+
 ibias, vref, pd --> fda_bias --> nb, ncas, ncs, ntail, pb, pcas, en, off (to every block)
 gain4 --> tahr_fda_fb (two inverters and one PMOS switch a side)
```

## Blocks

**Bias distribution (fda_bias).** The bench current on the ibias pin enters a cascoded NMOS
reference leg. Its gate node nb feeds every NMOS mirror in the core through a 2 kOhm and 1 pF
filter, so that kickback from stage 2 stays off the reference. Further legs make the PMOS load
bias pb, the PMOS cascode bias pcas, the NMOS cascode gate ncas, the stage-2 sink cascode gate ncs
and the stage-1 tail cascode gate ntail. The pb and ntail legs contain replicas of an error
amplifier device on vref. In this way the stage-1 tail, the fixed load share and the EA tail are
all copied at the EA tail's VDS and carry one common ratio error, which cancels in the CM balance.
Two inverters decode pd into en (high while running) and off (high in power-down).

**First stage (fda_stage1).** A short NMOS pair (40u/0.4u on each side) with an NMOS cascode on
each drain runs on an NMOS tail, which is cascoded down to the EA tail's VDS. The short pair puts
only about 90 fF of gate on each summing node, which keeps that pole far above the crossover, and
the cascode gives back the stage-1 gain. The cascode gate nc1 is a replica VGS and a 12.3 kOhm
drop above the tail, so it follows the tail and the pair keeps its VDS over the corners and the
input CM. Each side's PMOS load is split into a fixed share on pb and a path-A share on pa, both
under one PMOS cascode on pcas, so that every load runs at one VSD. The path-A devices are 1:1
copies of MPA in the error amplifier.

**Second stage (fda_stage2).** Each side has a PMOS common-source device and a cascoded NMOS sink
mirrored from nb. A path-B PMOS on pcm, a 1:1 copy of MPB, injects the fast CM correction straight
into each output. The Miller capacitor and its series rppd sit on each side, with the nulling
resistor just above 1/gm2, so its zero lies above the crossover and leaves no pole-zero doublet in
the closed loop.

**CM detector (fda_cmdet).** Two rppd resistors average the sensed outputs onto cms. Each is
bypassed by cmim, which puts the detector's zero near 21 MHz and limits the overshoot of the
output CM after a step. The match of the two resistors sets the DM-to-CM conversion.

**CMFB error amplifier (fda_cmfb).** An NMOS pair in weak inversion compares cms with vref, and its
cascoded PMOS diode loads are MPA (on pa) and MPB (on pcm). When the output CM rises, the cms
device takes more current and turns the path-A loads further on. That lifts x1p and x1n and turns
stage 2 down. At the same time MPB carries less, so path B sources less into the outputs. Path A
gives the CM loop its DC gain and keeps the amplifier out of the latched state that the resistive
feedback invites. Path B is a fast feedforward and adds pull-up when the outputs sit at ground.

**Feedback network (tahr_fda_fb).** Rg (1.95 kOhm) and each Rf are wide rppd resistors, sized for
the ratio match that the CMRR needs. Each Rf is two 8 kOhm legs in parallel. In gain 4 a PMOS
switch at the summing-node end of one leg opens, so Rf doubles while the source still sees
Rs + Rg. A 124 fF cmim across the switched leg leads the summing-node pole in gain 2 and leaves
with its leg in gain 4.

## Pins

| pin | direction | description |
|---|---|---|
| gp, gn | input | signal inputs, through Rg (1.95 kOhm) into the amplifier |
| outp, outn | output | differential outputs |
| vref | input | output CM reference and reference of the bias replicas, drives gates only |
| ibias | input | bias current, drawn from VDD into this pin, also in power-down |
| gain4 | input | static gain select at CMOS levels on vdd, high for a gain of 4; pulled down inside by about 0.2 uA, so an open pin means gain 2 |
| pd | input | static power-down at CMOS levels on vdd, high to power down; pulled up inside by about 0.1 uA, so an open pin means powered down |
| vdd, vss | supply | 1.08 to 1.32 V |

The subcircuit is `tahr_fda gp gn outp outn vref ibias gain4 pd vdd vss`. The gain counts the
source resistance, because the network is Rf = 4 kOhm (8 kOhm in gain 4) against Rs + Rg = 2 kOhm.
A driver with another output impedance moves the gain, so pad it with series resistance to the
bench's Rs. Each control pin draws its pull's current from its driver only while it is driven
against the pull.

## Modes

**Gain.** gain4 is a static select. The transient of a change of gain is not characterised here,
so change it while the output is not in use. Both gains hold the same loop and swing rows, listed
in their own tables below.

**Power-down.** With pd high the vdd pin draws only the leakage given below. x1, the CM paths
and the PMOS biases are pulled to vdd and the NMOS cascode gates to vss, so no node is left
floating. The outputs are left to the feedback network and sit near the levels that the source
drives through it. The bench current keeps flowing into ibias in power-down, where it holds the reference node nb
at its running voltage, so that nothing has to recharge the mirrors' gates at wake-up. The
wake-up figures below hold only with the bench current on throughout. A wake-up with the bench
current switched off together with the amplifier is not characterised in this datasheet.

## Conditions

Every figure in this datasheet was simulated with these bench conditions:

| condition | value | unit | meaning |
|---|---|---|---|
| vref | 0.6 | V | Output CM reference, also the reference of the bias replicas |
| vicm | 0.75 | V | Source common mode |
| rsrc | 50 | Ohm | Source resistance on each side, part of the closed-loop gain |
| cload | 5e-13 | F | Sampler load on each output |
| tedge | 1e-10 | s | Edge time of the step and pd sources |
| ibias | 20u | A | Bias current from VDD into the ibias pin |

Each row runs at the corners below, each a process and temperature with its own passive corner:

| corner | process | supply | temperature | passives |
|---|---|---|---|---|
| tt_27c | tt | 1.2 V | 27 C | typical |
| ss_85c | ss | 1.08 V | 85 C | res wcs, cap wcs, hbt wcs |
| ss_m20c | ss | 1.08 V | -20 C | res wcs, cap wcs, hbt wcs |
| ff_m20c | ff | 1.32 V | -20 C | res bcs, cap bcs, hbt bcs |
| ff_85c | ff | 1.32 V | 85 C | res bcs, cap bcs, hbt bcs |

Every row that the specification holds at all corners runs at both supply ends, 1.08 and 1.32 V.
The others run at the corner's own supply. Mismatch rows run fixed-seed samples at every corner
and supply.

## Specified performance

The tables of this datasheet come from two runs. Min, max, the tt_27c column at both supply ends,
the worst point, margin and status come from `signoff run signoff/tahr_fda.toml` on the files of commit fbe791d, which ended SIGNOFF PASS. Typical comes from
`make nominal` on the files of commit fbe791d (every bench of the rows at tt_27c and 1.20 V). Each run records a hash of every input file, and the commit named is the one
whose committed files have exactly those hashes. In these runs the core and the network are their
extracted layouts, placed apart and joined in the bench, without the macro's own wiring between
them, and the five blocks of the model's fit are their schematics. That wiring couples the two
summing nodes unequally, so on the whole macro the peaking and the step overshoot are larger than
these rows give, the supply rejection of Vod at 10 MHz is lower, the CMRR at 10 MHz without
mismatch fails its 80 dB row, and some mismatch samples fall under 60 dB of CMRR at 10 MHz.

Min and max run over every corner and supply, and the margin is taken at the worst point, on the
side nearer the limit. For a mismatch row judged on every sample, min and max run over every
sample and typical is the mean of the tt_27c samples. For a row judged at mean ± 3 sigma, min and
max are the outer bounds, and typical gives the mean of the tt_27c samples ± 3 sigma. A stretch
row is printed and gates nothing.

| figure | limit | min | typical | max | unit | tt_27c at 1.08 / 1.32 V | worst at | margin | source | status |
|---|---|---|---|---|---|---|---|---|---|---|
| Closed-loop differential gain at 1 MHz, nominally 6.02 dB, typical | at least 5.8, at most 6.2 | 6.009 | 6.009 | 6.009 | dB | no sweep | tt_27c | 0.191 | extracted | met |
| Closed-loop differential gain at 1 MHz, nominally 6.02 dB, all corners | at least 5.8, at most 6.2 | 5.952 | 6.009 | 6.05 | dB | 5.997 / 6.011 | ss_m20c, 1.32 V | 0.15 | extracted | met |
| Closed-loop -3 dB bandwidth at gain 2, extracted, all corners | at least 80 | 123 | 168.1 | 221.9 | MHz | 165.8 / 169.2 | ss_85c, 1.08 V | 43 | extracted | met |
| Open-loop differential DC gain, extracted, all corners | at least 50 | 58.45 | 71.05 | 75.49 | dB | 63.69 / 72.73 | ss_85c, 1.08 V | 8.45 | extracted | met |
| Differential loop phase margin, extracted, all corners | at least 55 | 60.7 | 66.07 | 70.95 | deg | 66.19 / 66.06 | ff_m20c, 1.32 V | 5.7 | extracted | met |
| Common-mode loop phase margin, extracted, all corners | at least 50 | 58.68 | 62.77 | 66.83 | deg | 63.36 / 62.48 | ff_m20c, 1.32 V | 8.68 | extracted | met |
| Recovery to the output CM from both outputs at VDD, no latch, all corners | at most 200 | 9.66 | 21.12 | 27.35 | ns | 17.7 / 22.9 | ss_85c, 1.32 V | 173 | extracted | met |
| Recovery to the output CM from both outputs at ground, no latch, all corners | at most 200 | 9.53 | 17.02 | 23.96 | ns | 19.78 / 9.53 | ss_85c, 1.08 V | 176 | extracted | met |
| Output CM error Vocm - Vref, mean +- 3 sigma, with the error amplifier's offset, mismatch | at least -15, at most 15, mean ± 3 sigma | -8.059 | -0.3288 ± 6.54 | 6.934 | mV | 0.3786 ± 6.55 / -0.7622 ± 6.51 | ff_85c, 1.32 V | 6.94 | extracted | met |
| Input offset, untrimmed, mean +- 3 sigma, mismatch | at least -9, at most 9, mean ± 3 sigma | -4.511 | 0.099 ± 4.57 | 4.717 | mV | 0.09895 ± 4.57 / 0.09943 ± 4.57 | ss_m20c, 1.32 V | 4.28 | extracted | met |
| THD at 800 mVpp differential output and 10 MHz, extracted, all corners | at most -50 | -89.54 | -79.25 | -66.07 | dBc | -70.84 / -83.53 | ss_85c, 1.08 V | 16.1 | extracted | met |
| Supply power with the bias reference, typical corner | at most 3.6 | 2.227 | 2.227 | 2.227 | mW | no sweep | tt_27c | 1.37 | extracted | met |
| Verilog-A model's closed-loop bandwidth against the extracted transistors, all corners | at most 15 | 1.04 | 1.31 | 2.49 | % | 1.59 / 1.82 | ff_85c, 1.32 V | 12.5 | model against the extracted core and network | met |
| DM-to-CM conversion Vocm/Vod at 10 MHz, every sample, mismatch | at most -40, every sample (stretch) | -88.63 | mean -63.78 | -52.07 | dB | mean -63.78 / mean -63.77 | ff_85c, 1.08 V, sample 3 | 12.1 | extracted | met (stretch) |
| CMRR at 10 MHz, every sample, mismatch | at least 60, every sample (stretch) | 60.74 | mean 76.1 | 102.9 | dB | mean 75.16 / mean 75.77 | ff_85c, 1.08 V, sample 58 | 0.742 | extracted | met (stretch) |

## Gain of 4

With gain4 high the same core runs with a feedback factor of 1/5 instead of 1/3, so the loop
crosses lower and has more margin. The gain-4 rows hold the same limits as the gain-2 rows where
they apply, and gain4_open_pin checks that an open gain4 pin gives the gain of 2.

| figure | limit | min | typical | max | unit | tt_27c at 1.08 / 1.32 V | worst at | margin | source | status |
|---|---|---|---|---|---|---|---|---|---|---|
| Closed-loop differential gain at 1 MHz in gain 4, nominally 12.04 dB, all corners | at least 11.84, at most 12.24 | 11.96 | 12.03 | 12.05 | dB | 12 / 12.03 | ff_85c, gain4=1, 1.08 V | 0.125 | extracted | met |
| Closed-loop gain at 1 MHz with the gain4 pin left open beside 12 nA of leakage from vdd, all corners | at least 5.8, at most 6.2 | 5.952 | 6.009 | 6.05 | dB | 5.997 / 6.011 | ss_m20c, gain4_open=1, 1.32 V | 0.15 | extracted | met |
| Closed-loop -3 dB bandwidth in gain 4, all corners | at least 60 | 82.25 | 117.6 | 160.3 | MHz | 114.7 / 118.8 | ss_85c, gain4=1, 1.08 V | 22.3 | extracted | met |
| Closed-loop -3 dB bandwidth in gain 4, all corners | at least 80 (stretch) | 82.25 | 117.6 | 160.3 | MHz | 114.7 / 118.8 | ss_85c, gain4=1, 1.08 V | 2.25 | extracted | met (stretch) |
| Closed-loop -1 dB bandwidth in gain 4, all corners | at least 40 (stretch) | 42.59 | 64.33 | 100.3 | MHz | 62.63 / 65.17 | ss_85c, gain4=1, 1.08 V | 2.59 | extracted | met (stretch) |
| Settling to 0.1 % after a 400 mV differential output step in gain 4, all corners | at most 15 (stretch) | 10.65 | 13.03 | 16.6 | ns | 13.2 / 12.94 | ss_85c, gain4=1, 1.08 V | -1.6 | extracted | missed (stretch) |
| Differential loop phase margin in gain 4, all corners | at least 55 | 65.4 | 69.65 | 73.88 | deg | 69.99 / 69.54 | ff_m20c, gain4=1, 1.32 V | 10.4 | extracted | met |
| Common-mode loop phase margin in gain 4, all corners | at least 50 | 61.28 | 65.3 | 69.13 | deg | 65.71 / 65.13 | ff_m20c, gain4=1, 1.32 V | 11.3 | extracted | met |
| THD at 800 mVpp differential output and 10 MHz in gain 4, all corners | at most -50 | -86.8 | -75.61 | -62.34 | dBc | -66.95 / -80.56 | ss_85c, gain4=1, 1.08 V | 12.3 | extracted | met |
| Differential output swing of the gain-4 THD run, all corners | at least 790, at most 830 | 805.7 | 811.7 | 813.5 | mV | 809.4 / 812 | ff_85c, gain4=1, 1.08 V | 15.7 | extracted | met |
| Recovery to the output CM from both outputs at VDD in gain 4, no latch, all corners | at most 200 | 13.81 | 21.11 | 27.04 | ns | 18.31 / 22.76 | ss_85c, gain4=1, 1.32 V | 173 | extracted | met |
| Recovery to the output CM from both outputs at ground in gain 4, no latch, all corners | at most 200 | 9.75 | 17.21 | 24.91 | ns | 20.18 / 9.75 | ss_85c, gain4=1, 1.08 V | 175 | extracted | met |
| Wake-up in gain 4, from pd falling to the output CM within 15 mV of Vref and Vod within 0.1 % of its final 400 mV, all corners | at most 200 | 30.68 | 38.77 | 51.62 | ns | 41.03 / 40.63 | ss_m20c, gain4=1, 1.32 V | 148 | extracted | met |
| Wake-up in gain 4, from pd falling to the output CM within 15 mV of Vref and Vod within 0.1 % of its final 400 mV, all corners | at most 100 (stretch) | 30.68 | 38.77 | 51.62 | ns | 41.03 / 40.63 | ss_m20c, gain4=1, 1.32 V | 48.4 | extracted | met (stretch) |

![response gain4](response_gain4.png)

Closed-loop response in gain 4 at every corner (colour) and supply (dash), extracted core and
network, from the sign-off run. The dotted line is the gain-4 bandwidth row's limit.

![step gain4](step_gain4.png)

Differential output in gain 4 after a step of 400 mV at the output, extracted, from the sign-off
run. The settling rows count from the middle of the input edge until Vod stays within 0.1 % of the
step around its final value.

## Power-down and wake-up

| figure | limit | min | typical | max | unit | tt_27c at 1.08 / 1.32 V | worst at | margin | source | status |
|---|---|---|---|---|---|---|---|---|---|---|
| vdd pin current in power-down, the average over 1.0 to 1.1 us after pd rises, typical | at most 1 | 0.2741 | 0.3153 | 0.3663 | uA | 0.2741 / 0.3663 | tt_27c, 1.32 V | 0.634 | extracted | met |
| vdd pin current in power-down, the average over 1.0 to 1.1 us after pd rises, fast and hot at 1.32 V | at most 10 | 2.229 | not run at tt_27c | 2.229 | uA | no sweep | ff_85c, 1.32 V | 7.77 | extracted | met |
| vdd pin current with pd and gain4 both left open, the average over 0.9 to 1 us of transient, typical | at most 1 | 0.2675 | 0.3088 | 0.3584 | uA | 0.2675 / 0.3584 | tt_27c, 1.32 V | 0.642 | extracted | met |
| Time from pd rising to the vdd pin current staying under 1 % of its on value, all corners | at most 100 | 4.304 | 6.837 | 12.05 | ns | 8.636 / 5.76 | ss_85c, 1.08 V | 87.9 | extracted | met |
| pb from vdd 1 us after pd rises, all corners | at most 50 | 0.06019 | 0.08019 | 0.1019 | mV | 0.08248 / 0.07937 | ss_85c, 1.08 V | 49.9 | extracted | met |
| pcas from vdd 1 us after pd rises, all corners | at most 50 | 0.08112 | 0.1127 | 0.3777 | mV | 0.1161 / 0.1114 | ff_85c, 1.08 V | 49.6 | extracted | met |
| pst from vdd 1 us after pd rises, all corners | at most 50 | 0.01564 | 0.0208 | 0.02672 | mV | 0.0214 / 0.02063 | ss_85c, 1.08 V | 50 | extracted | met |
| pa from vdd 1 us after pd rises, all corners | at most 50 | 0.02737 | 0.03756 | 0.08104 | mV | 0.03913 / 0.03676 | ff_85c, 1.08 V | 49.9 | extracted | met |
| pcm from vdd 1 us after pd rises, all corners | at most 50 | 0.02295 | 0.03054 | 0.03959 | mV | 0.03145 / 0.03024 | ss_85c, 1.08 V | 50 | extracted | met |
| x1p from vdd 1 us after pd rises, all corners | at most 50 | 0.02704 | 0.04245 | 0.4892 | mV | 0.04428 / 0.04166 | ff_85c, 1.08 V | 49.5 | extracted | met |
| x1n from vdd 1 us after pd rises, all corners | at most 50 | 0.02704 | 0.04246 | 0.4891 | mV | 0.0443 / 0.04167 | ff_85c, 1.08 V | 49.5 | extracted | met |
| ncas from vss 1 us after pd rises, all corners | at most 50 | 4.412e-06 | 6.826e-05 | 0.00239 | mV | 8.301e-05 / 6.476e-05 | ff_85c, 1.08 V | 50 | extracted | met |
| ncs from vss 1 us after pd rises, all corners | at most 50 | 6.582e-05 | 8.273e-05 | 0.002351 | mV | 9.098e-05 / 8.342e-05 | ff_85c, 1.08 V | 50 | extracted | met |
| ntail from vss 1 us after pd rises, all corners | at most 50 | 9.377e-05 | 0.001575 | 0.09312 | mV | 0.001862 / 0.001397 | ff_85c, 1.08 V | 49.9 | extracted | met |
| nc1 from vss 1 us after pd rises, all corners | at most 50 | 6.137e-06 | 9.383e-06 | 0.004894 | mV | 6.137e-06 / 2.349e-05 | ff_85c, 1.08 V | 50 | extracted | met |
| tail from vss 1 us after pd rises, all corners | at most 50 | 2.681e-04 | 0.0166 | 0.8565 | mV | 0.01859 / 0.01539 | ff_85c, 1.08 V | 49.1 | extracted | met |
| Wake-up in gain 2, from pd falling to the output CM within 15 mV of Vref and Vod within 0.1 % of its final 400 mV, all corners | at most 200 | 31.21 | 40.29 | 52.1 | ns | 39.99 / 40.15 | ss_m20c, 1.32 V | 148 | extracted | met |
| Wake-up in gain 2, from pd falling to the output CM within 15 mV of Vref and Vod within 0.1 % of its final 400 mV, all corners | at most 100 (stretch) | 31.21 | 40.29 | 52.1 | ns | 39.99 / 40.15 | ss_m20c, 1.32 V | 47.9 | extracted | met (stretch) |
| Recovery with both outputs started at VDD and pd falling 1 ns after their release, no latch, all corners | at most 200 | 29.55 | 41.37 | 54.03 | ns | 39.26 / 43.7 | ss_m20c, wake=1, 1.32 V | 146 | extracted | met |
| Recovery with both outputs started at ground and pd falling 1 ns after their release, no latch, all corners | at most 200 | 27.66 | 38.44 | 50.95 | ns | 38.1 / 40.03 | ss_m20c, wake=1, 1.08 V | 149 | extracted | met |

pd_current is the vdd pin's current in power-down at tt_27c, and pd_current_hot the same at
ff_85c, the leakiest corner. pd_open_pins leaves both control pins open, so the pulls alone set
the mode. The pulled_* rows give each pulled node's distance from its rail in power-down. The
wake-up rows count from the middle of pd's falling edge until the output CM is within 15 mV of
Vref and Vod within 0.1 % of its final value, with a 400 mV output step applied throughout, and
turn-off counts until the supply current is below the power-down row's limit.

![wake](wake.png)

Outputs and pd at wake-up at the corner of the slowest wake-up, both supplies (dash) and both gains
(colour), extracted, from the sign-off run, with the bench current on throughout. With pd high the
outputs sit where the network and the sources leave them. About 5 ns after pd falls both outputs
rise to near vdd and stay there for about 20 ns, then fall to near ground before the CM loop
takes hold, and they settle at Vref ± 200 mV. The integrator should keep the ADC from sampling
and the next stage tolerant of the rails during the wake-up time.

## Dynamic performance

The datasheet benches run in the same sign-off run at every corner, in gain 2. The -1 dB
bandwidth, peaking, settling and overshoot rows bind like those of the specification, and the -1
dB bandwidth and the settling time have a stretch row with a tighter limit beside them. The other
rows are stretch rows.

| figure | limit | min | typical | max | unit | tt_27c at 1.08 / 1.32 V | worst at | margin | source | status |
|---|---|---|---|---|---|---|---|---|---|---|
| Closed-loop -1 dB bandwidth at gain 2, all corners | at least 65 | 75.12 | 114.5 | 170.3 | MHz | 112.7 / 115.2 | ss_85c, 1.08 V | 10.1 | extracted | met |
| Closed-loop -1 dB bandwidth at gain 2, all corners | at least 80 (stretch) | 75.12 | 114.5 | 170.3 | MHz | 112.7 / 115.2 | ss_85c, 1.08 V | -4.88 | extracted | missed (stretch) |
| Closed-loop -0.1 dB bandwidth at gain 2, all corners | at least 30 (stretch) | 25.63 | 50.2 | 123.2 | MHz | 49.28 / 50.6 | ss_85c, 1.08 V | -4.37 | extracted | missed (stretch) |
| Closed-loop gain above its 1 MHz value, all corners | at most 0.5 | 0 | 0 | 0.08525 | dB | 0 / 0 | ff_m20c, 1.32 V | 0.415 | extracted, core and network apart; larger on the whole macro | met |
| Settling to 0.1 % after a 400 mV differential output step with 100 ps input edges, all corners | at most 15 | 8.174 | 9.306 | 10.33 | ns | 9.408 / 9.258 | ff_85c, 1.08 V | 4.67 | extracted | met |
| Settling to 0.1 % after a 400 mV differential output step with 100 ps input edges, all corners | at most 10 (stretch) | 8.174 | 9.306 | 10.33 | ns | 9.408 / 9.258 | ff_85c, 1.08 V | -0.333 | extracted | missed (stretch) |
| Overshoot of a 400 mV differential output step, all corners | at most 10 | 0.9533 | 3.148 | 6.702 | % | 3.07 / 3.171 | ff_m20c, 1.32 V | 3.3 | extracted, core and network apart; larger on the whole macro | met |
| Closed-loop -3 dB bandwidth at gain 2 from the datasheet's response bench, all corners | at least 110 (stretch) | 123 | 168.2 | 222 | MHz | 165.8 / 169.2 | ss_85c, 1.08 V | 13 | extracted | met (stretch) |
| Differential output noise density at 1 MHz, all corners | at most 50 (stretch) | 29.07 | 34.09 | 40.29 | nV/rtHz | 34.12 / 34.07 | ss_85c, 1.08 V | 9.71 | extracted | met (stretch) |
| Differential output noise density at 10 MHz, all corners | at most 40 (stretch) | 23.21 | 27.17 | 32.04 | nV/rtHz | 27.18 / 27.16 | ss_85c, 1.08 V | 7.96 | extracted | met (stretch) |
| Differential output noise integrated from 100 kHz to 10 GHz, rms, all corners | at most 750 (stretch) | 407.5 | 450.7 | 502.4 | uV | 447.2 / 452.5 | ff_85c, 1.32 V | 248 | extracted | met (stretch) |
| Lowest source CM with the 1 MHz gain within 0.1 dB and the output CM within 15 mV, all corners | at most 0.6 (stretch) | 0.4506 | 0.5039 | 0.5927 | V | 0.5016 / 0.5055 | ss_m20c, 1.08 V | 0.00728 | extracted | met (stretch) |
| Highest source CM with the 1 MHz gain within 0.1 dB and the output CM within 15 mV, all corners | at least 0.85 (stretch) | 0.8928 | 1.135 | 1.399 | V | 0.9363 / 1.342 | ss_85c, 1.08 V | 0.0428 | extracted | met (stretch) |
| Output CM settling to 1 % after a 50 mV step of Vref with 100 ps edges, all corners | at most 40 (stretch) | 22.5 | 27.41 | 33.09 | ns | 27.56 / 27.32 | ss_85c, 1.08 V | 6.91 | extracted | met (stretch) |
| Output CM overshoot after a 50 mV step of Vref, all corners | at most 20 (stretch) | 20.17 | 24.7 | 30.73 | % | 24.62 / 24.56 | ff_m20c, 1.08 V | -10.7 | extracted | missed (stretch) |

![response gain2](response_gain2.png)

Closed-loop response in gain 2 at every corner (colour) and supply (dash), extracted, from the
sign-off run. The dotted line is the specification's bandwidth.

![step gain2](step_gain2.png)

Differential output in gain 2 after a step of 400 mV at the output with the bench's source edges,
extracted, from the sign-off run.

![latch](latch.png)

Output CM (top) and Vod (bottom) after both outputs are started at VDD (falling curves) and at
ground (rising curves), with the feedback network in place, in gain 2, extracted, from the
sign-off run. The recovery rows count until the CM stays within 15 mV of Vref and Vod within
20 mV.

![noise](noise.png)

Differential output noise density from ngspice's .noise at the operating point in gain 2,
extracted, from the sign-off run.

![cmstep](cmstep.png)

Output CM after a 50 mV step of Vref with the bench's edges, extracted, from the sign-off run.
Vref also sets the bias replicas, so the step moves the stage-1 and EA tails as it would in the
product.

![loop dm](loop_dm.png)

![loop cm](loop_cm.png)

Loop gain and phase of the DM loop (first) and the CM loop (second) in gain 2, extracted, from the
sign-off run. The loops are broken at both outputs by voltage and current injection. A negative
loop starts near 0 degrees, and its phase margin is the distance from -180 degrees where the gain
crosses 0 dB.

## Load range

The loop margins are held with no load, with the sampler's 500 fF (the pm_dm and pm_cm rows in
Specified performance and their gain-4 rows above) and with 1 pF on each output, at every corner
and supply and in both gains, so the amplifier is specified for **0 to 1 pF on each output**. The
margins fall as the load grows; beyond 1 pF nothing is run. The step, flatness and settling rows
hold at 500 fF only.

| figure | limit | min | typical | max | unit | tt_27c at 1.08 / 1.32 V | worst at | margin | source | status |
|---|---|---|---|---|---|---|---|---|---|---|
| Differential loop phase margin with 1 pF per output, all corners | at least 45 | 55.27 | 61.24 | 66.83 | deg | 61.45 / 61.18 | ff_m20c, cload=1e-12, 1.32 V | 10.3 | extracted | met |
| Common-mode loop phase margin with 1 pF per output, all corners | at least 45 | 54.48 | 59.09 | 63.26 | deg | 59.73 / 58.73 | ff_m20c, cload=1e-12, 1.32 V | 9.48 | extracted | met |
| Differential loop phase margin in gain 4 with 1 pF per output, all corners | at least 45 | 61.44 | 66.25 | 71.11 | deg | 66.68 / 66.11 | ff_m20c, cload=1e-12, gain4=1, 1.32 V | 16.4 | extracted | met |
| Common-mode loop phase margin in gain 4 with 1 pF per output, all corners | at least 45 | 56.94 | 61.49 | 65.51 | deg | 61.96 / 61.25 | ff_m20c, cload=1e-12, gain4=1, 1.32 V | 11.9 | extracted | met |
| Differential loop phase margin with no load on the outputs, all corners | at least 45 | 66.89 | 71.43 | 75.45 | deg | 71.46 / 71.46 | ff_m20c, cload=0, 1.08 V | 21.9 | extracted | met |
| Common-mode loop phase margin with no load on the outputs, all corners | at least 45 | 62.76 | 66.67 | 70.58 | deg | 67.2 / 66.46 | ff_85c, cload=0, 1.32 V | 17.8 | extracted | met |
| Differential loop phase margin in gain 4 with no load on the outputs, all corners | at least 45 | 69.7 | 73.25 | 76.81 | deg | 73.51 / 73.18 | ff_m20c, cload=0, gain4=1, 1.32 V | 24.7 | extracted | met |
| Common-mode loop phase margin in gain 4 with no load on the outputs, all corners | at least 45 | 65.58 | 69.34 | 72.99 | deg | 69.68 / 69.24 | ff_85c, cload=0, gain4=1, 1.32 V | 20.6 | extracted | met |

## Start-up and recovery

The project adds rows for the state after a supply ramp, the recovery after the source CM has sat
at ground and the swing of the THD run:

| figure | limit | min | typical | max | unit | tt_27c at 1.08 / 1.32 V | worst at | margin | source | status |
|---|---|---|---|---|---|---|---|---|---|---|
| Recovery to the output CM and Vod bands after the source CM rises from ground, held there through the supply ramp, all corners | at most 200 | 0 | 11.45 | 26.21 | ns | 12.53 / 10.76 | ss_m20c, 1.08 V | 174 | extracted | met |
| Recovery to the output CM and Vod bands after the source CM returns from a 1 us dip to ground, all corners | at most 200 | 0 | 11.48 | 26.23 | ns | 12.55 / 10.74 | ss_m20c, 1.08 V | 174 | extracted | met |
| Output CM error over the last quarter of a 2 us window after a 100 ns supply ramp, all corners | at most 15 | 0.1161 | 0.1161 | 0.9351 | mV | no sweep | ss_m20c | 14.1 | extracted | met |
| Differential output over the last quarter of a 2 us window after a 100 ns supply ramp, all corners | at most 20 | 4.531e-07 | 5.826e-07 | 1.573e-06 | mV | no sweep | ss_85c | 20 | extracted | met |
| Differential output swing of the THD run, all corners | at least 790, at most 830 | 809.5 | 814.6 | 818 | mV | 813.4 / 814.8 | ss_m20c, 1.32 V | 12 | extracted | met |

## Linearity

![thd](thd.png)

THD at 10 MHz against the differential output swing at 1.08 V. The lines are the model at every
corner and the points are runs of the extracted core in the colour of their corner, both from
`make thd-sweep` on the files of commit fbe791d. The dotted line is the specification's limit.

The transistor points of the sweep beside the model at the same drive:

| point | transistors at 400 mVpp (dBc) | model at 400 mVpp (dBc) | transistors at 800 mVpp (dBc) | model at 800 mVpp (dBc) | transistors at 1200 mVpp (dBc) | model at 1200 mVpp (dBc) | transistors at 1600 mVpp (dBc) | model at 1600 mVpp (dBc) |
|---|---|---|---|---|---|---|---|---|
| ss_m20c, 1.08 V | -87.31 | -85.45 | -73.2 | -73.44 | -60.32 | -66.73 | -40.32 | -62.71 |

The model follows the transistors up to about 800 mVpp. Above that the transistors' second stage
runs out of headroom faster than the model's gm and gds terms describe, so the model reads
optimistic at 1200 and 1600 mVpp. At 800 mVpp the thd bench of the sign-off run runs the model
after the transistors, with the same drive, and compares the two:

| point | transistor THD (dBc) | model THD (dBc) | difference (dB) |
|---|---|---|---|
| tt_27c, 1.08 V | -70.84 | -70.95 | 0.11 |
| tt_27c, 1.32 V | -83.53 | -82.98 | 0.55 |
| ss_85c, 1.08 V | -66.07 | -65.75 | 0.32 |
| ss_85c, 1.32 V | -74.31 | -74.64 | 0.33 |
| ss_m20c, 1.08 V | -73.2 | -73.44 | 0.24 |
| ss_m20c, 1.32 V | -89.54 | -89.72 | 0.18 |
| ff_m20c, 1.08 V | -73.84 | -74.26 | 0.42 |
| ff_m20c, 1.32 V | -87.04 | -87.49 | 0.45 |
| ff_85c, 1.08 V | -66.3 | -66.36 | 0.06 |
| ff_85c, 1.32 V | -73.05 | -73.92 | 0.87 |

## Balance and supply rejection

The core's channel crosses the two tracks of each matched pair over on the axis, so that each net
of a pair lies on the lower level on one side and on the upper level on the other. Without
mismatch the extracted core and network, placed apart, turn CM into DM at 10 MHz at the level of
this row:

| figure | limit | min | typical | max | unit | tt_27c at 1.08 / 1.32 V | worst at | margin | source | status |
|---|---|---|---|---|---|---|---|---|---|---|
| CMRR at 10 MHz without mismatch, extracted core and network, all corners | at least 80 | 97.3 | 112.2 | 112.4 | dB | 103.8 / 111.5 | ss_85c, 1.08 V | 17.3 | extracted | met |

The whole macro fails this row, because its summing-node wiring is unbalanced.

With 1 V of AC on vdd and the bench current from an ideal source into ibias, so that only the
amplifier's own rejection is seen (a bias generator's rejection adds to it), the rejection is
the supply's amplitude over what reaches Vod (in every mismatch sample of the balance bench) and
the output CM (supply bench, gain 2, no mismatch). The limits come from the application: 20 mV
of ripple at 1 MHz or 10 mV at 10 MHz may move Vod by a quarter LSB of a 10-bit ADC at 800 mVpp
(40 and 34 dB) and the output CM by 2 mV (20 dB).

| figure | limit | min | typical | max | unit | tt_27c at 1.08 / 1.32 V | worst at | margin | source | status |
|---|---|---|---|---|---|---|---|---|---|---|
| Supply rejection of Vod at 1 MHz, 1 V on vdd over Vod, every sample, mismatch | at least 40, every sample | 55.99 | mean 81.82 | 117.6 | dB | mean 71.65 / mean 83.87 | ss_85c, 1.08 V, sample 77 | 16 | extracted | met |
| Supply rejection of Vod at 10 MHz, 1 V on vdd over Vod, every sample, mismatch | at least 34, every sample | 54.24 | mean 67.01 | 93.31 | dB | mean 64.74 / mean 67.11 | ss_85c, 1.08 V, sample 25 | 20.2 | extracted | met |
| Supply rejection of the output CM at 1 MHz, 1 V on vdd over the output CM, all corners | at least 20 | 37.73 | 46.01 | 51.02 | dB | 40.9 / 48.46 | ss_85c, 1.08 V | 17.7 | extracted | met |
| Supply rejection of the output CM at 10 MHz, 1 V on vdd over the output CM, all corners | at least 20 | 22.44 | 26.52 | 30.35 | dB | 25.74 / 26.91 | ss_85c, 1.08 V | 2.44 | extracted | met |

On the whole macro the rejection of Vod at 10 MHz is lower than these rows give.

The DM rows are the worst of 1000 samples, 100 at each of 10 corner and supply points; the mean over
them is 77.8 dB at 1 MHz and
65.7 dB at 10 MHz, extracted, from the sign-off run.

![supply](supply.png)

Supply rejection of the output CM from 10 kHz to 1 GHz in gain 2 at every corner (colour) and
supply (dash), extracted, from the sign-off run. The grey bar is the project's limit at 1 and
10 MHz. The CM loop's gain falls with frequency: from about 100 to 300 MHz the supply reaches the
output CM unattenuated, with up to 0.7 dB of gain near 180 MHz at the fast corners.

## Matching and error budgets

![cm error](cm_error.png)

Output CM error of 1000 samples, 100 at each of 10 corner and supply points, extracted, from the sign-off run.
The dashed lines are the specification's limits, which the cm_error row holds at mean ± 3 sigma
of each point.

No trim is used, so every offset is untrimmed. Each budget term below was simulated alone by
`make terms` on the files of commit fbe791d, with 100 samples at ff_m20c and 1.08 V, with mismatch on that device group only
and every other device nominal, on the schematic. That corner had the first circuit's worst CM
error. The hand figures use the kit's Pelgrom coefficients (threshold 3.9 mV um for NMOS and
2.2 mV um for PMOS, current factor 0.5 and 0.33 percent um) and gm/ID from the nominal operating
point. These runs are outside CI, because the extraction does not keep the instance names that
the terms use.

**Output CM error.** Every CM current error at x1 is absorbed by path A, so it moves Vocm by the
error over G_A = gm_EA/2. The terms add as variances. The nominal circuit, with no mismatch at all,
gives 0.73 mV, and every term's mean contains it.

| term | devices | hand sigma | simulated sigma (mV) | simulated mean (mV) |
|---|---|---|---|---|
| EA pair | xmecm, xmerf, 40u/0.4u each | 1.38 mV | 1.31 | 0.549 |
| EA tail | xmetail, 112u/2u | 0.38 mV | 0.396 | 0.716 |
| stage-1 tail and cascode replica leg | xmtail, xmrep_p, xmrep, xrrep | 0.52 mV and 0.06 mV | 0.57 | 0.804 |
| fixed share and pb leg | xmfixp/n 60u/0.5u, xmpb 20u/0.5u and its NMOS copy | 1.26 mV | 1.47 | 0.883 |
| MPA against path A | xmpa, xmpac, xmpap/n, 36u/0.3u | 1.04 mV | 1.1 | 0.695 |
| bias reference | xmref, xmref_cas | about 0, it scales every copy alike | 0.0209 | 0.733 |
| the rest, mostly the ntail leg | every device that no other term names | not estimated | 0.205 | 0.733 |
| all devices | every device | 2.24 mV | 2.69 | 0.53 |

**Input offset**, referred through the noise gain of 3.

| term | devices | hand sigma | simulated sigma (mV) |
|---|---|---|---|
| input pair | xm1p, xm1n 40u/0.4u each, and their cascodes | 1.38 mV | 1.32 |
| stage-1 loads and cascodes | xmfix, xmpa, xmcas, load current error 1.05 uA over gm1 = 2.32 mS | 0.45 mV | 0.48 |
| stage 2 | every stage-2 device, about 0.35 mV at x1 divided by the stage-1 gain | under 0.01 mV | 0.00426 |
| feedback network | Rf, Rg, Cf and the gain switches | 0.028 mV | 0.0237 |
| the rest | every device that no other term names | about 0 | 3.35e-06 |
| all devices | every device | 1.45 mV | 1.41 |

**DM-to-CM conversion** at 10 MHz, as the ratio \|Vocm\|/\|Vod\| in percent. The detector
resistors set it, at about a quarter of their ratio error divided by \|1 + j w R C\|. The magnitude
of a zero-mean error is not Gaussian, so the rms is the figure that adds up.

| term | devices | hand rms | simulated rms (%) | simulated sigma (%) |
|---|---|---|---|---|
| detector resistors | xrp, xrn, 0.5u/98.2u each | 0.074 to 0.11 % | 0.11 | 0.0678 |
| detector capacitors | xcp, xcn | 0.013 % | 0.0122 | 0.00684 |
| stage 2 | every stage-2 device | under 0.003 % | 0.00144 | 8.58e-04 |
| stage 1 | every stage-1 device | under 0.001 % | 8.44e-04 | 4.97e-04 |
| feedback network | Rf, Rg, Cf and the gain switches | under 0.001 % | 2.13e-04 | 1.12e-04 |
| all devices | every device | about the resistors | 0.101 | 0.0542 |

**CMRR** at 10 MHz, as the ratio \|Vod\| for a CM input over \|Vod\| for the same DM input, in
percent, from the same runs.

| term | devices | simulated rms (%) | simulated sigma (%) |
|---|---|---|---|
| feedback resistors | Rf and Rg | 0.0234 | 0.0133 |
| gain switches | the two PMOS switches | 0.0187 | 0.0123 |
| stage 1 | every stage-1 device | 0.00878 | 0.00445 |
| stage 2 | every stage-2 device | 0.00348 | 0.00199 |
| all devices | every device | 0.0327 | 0.0159 |

The lower hand figure for the detector resistors uses 1.5 percent over the square root of the
area, the higher one the kit's own mismatch of the pair, which counts their 0.5 um width harder.

## Layout

### Macro

The macro tahr_fda is one drawn cell of 211.8 by 519.7 um (110056 um2),
the core above the feedback network, with 4246 fF of
extracted wiring capacitance, from `signoff run signoff/tahr_fda_macro.toml` on the files of commit fbe791d, which ended SIGNOFF PASS. DRC: no violation.
LVS: 102 devices and 10 ports match; as the configuration's ports. LEF: 0 pieces of metal under no PIN or OBS; 10 pins; 211.78 by 519.67 um. The kit's density and
antenna rules are not run by signoff, and `make antenna` runs the kit's antenna deck beside it.
Pins, from the LEF that `make layout` writes, with each position measured from the lower left
corner along the side that the pin reaches:

| pin | layer | side | position (um) |
|---|---|---|---|
| gp | Metal4 | bottom | 43.09 from the left |
| gn | Metal4 | bottom | 168.7 from the left |
| outp | Metal4 | top | 102.9 from the left |
| outn | Metal4 | top | 107.1 from the left |
| vref | Metal4 | top | 112.5 from the left |
| ibias | Metal4 | top | 103.5 from the left |
| gain4 | Metal4 | bottom | 102.9 from the left |
| pd | Metal4 | top | 89.69 from the left |
| vdd | Metal5 | right | 142.2 from the bottom |
| vss | Metal5 | left | 137.2 from the bottom |

The whole extracted macro holds the closed-loop gain and bandwidth in gain 2 at three corners:

| figure | limit | min | typical | max | unit | tt_27c at 1.08 / 1.32 V | worst at | margin | source | status |
|---|---|---|---|---|---|---|---|---|---|---|
| Closed-loop gain at 1 MHz in gain 2 on the whole extracted macro | at least 5.8, at most 6.2 | 5.971 | no 1.20 V run | 6.041 | dB | 5.997 / 6.011 | ss_85c, 1.32 V | 0.159 | extracted | met |
| Closed-loop -3 dB bandwidth in gain 2 on the whole extracted macro | at least 80 | 126.4 | no 1.20 V run | 223.8 | MHz | 169.1 / 172.7 | ss_85c, 1.08 V | 46.4 | extracted | met |

| view | where |
|---|---|
| SPICE | ip/tahr_fda.spice, with ip/tahr_fda_core.spice, ip/tahr_fda_fb.spice and the five block files |
| GDS | build/layout/tahr_fda.gds, written by `make layout` from layout/tahr_fda.tcl and the two cell scripts |
| LEF | build/layout/tahr_fda.lef, written by Magic in `make layout` |
| extracted netlist | build/signoff/tahr_fda_macro/netlists/tahr_fda.spice, written by signoff's extraction |
| model | model/tahr_fda.va with the cards in model/params, through model/card.tcl |
| symbol | xschem/tahr_fda.sym, with its testbench xschem/tahr_fda_test.sch |

The GDS, LEF and extraction are built, never committed.

![The macro](tahr_fda.png)

### Core

The core is one drawn cell, tahr_fda_core, of 77050 um2
with 2785 fF of extracted wiring capacitance, from
`signoff run signoff/tahr_fda_core.toml` on the files of commit fbe791d, which ended SIGNOFF PASS. DRC: no violation. LVS: 86 devices and 11 ports match; as the configuration's ports.

| figure | limit | min | typical | max | unit | tt_27c at 1.08 / 1.32 V | worst at | margin | source | status |
|---|---|---|---|---|---|---|---|---|---|---|
| Supply current of the extracted core in closed loop at rest, the 20 uA bench current included | at least 1.4, at most 2 | 1.786 | 1.855 | 1.965 | mA | no sweep | ff_85c | 0.035 | extracted | met |

![The drawn core](tahr_fda_core.png)

The input and EA pairs are common-centroid rows with dummies at both ends. Tails and bias legs are
interleaved in four-finger units, and the PMOS loads, the fixed-share unit, MPA and MPB share one
interleaved row under their cascodes. Stage 2 is split about a vertical wiring channel, so that
matched nets get mirrored wiring. The pictures are written by `make layout-png`.

### Feedback network

The network is one drawn cell, tahr_fda_fb, of 27766 um2,
from `signoff run signoff/tahr_fda_fb.toml` on the files of commit fbe791d, which ended SIGNOFF PASS. DRC: no violation. LVS: 16 devices and 9 ports match; as the configuration's ports.

| figure | limit | min | typical | max | unit | tt_27c at 1.08 / 1.32 V | worst at | margin | source | status |
|---|---|---|---|---|---|---|---|---|---|---|
| Rf over Rs + Rg of the extracted network in gain 2, the switch on, at its closed-loop levels | at least 5.92, at most 6.12 | 5.986 | 6.018 | 6.055 | dB | no sweep | ss_m20c, gain4=0 | 0.0646 | extracted | met |
| Rf over Rs + Rg of the extracted network in gain 4, the switch off | at least 11.94, at most 12.14 | 12.01 | 12.04 | 12.05 | dB | no sweep | ff_85c, gain4=1 | 0.0745 | extracted | met |
| Capacitance that the switch and the wiring add to a summing node in gain 2, over the kit's resistors and Cf alone | at most 150 | 62.7 | 65.83 | 68.4 | fF | no sweep | ff_85c, gain4=0 | 81.6 | extracted | met |

## Model

A Verilog-A model carries the gain, poles, offset and CM detector coefficients, the differential
nonlinearity (a stage-1 current limit and a stage-2 gm and gds that vary with the output), the
gain4 pin and the pd pin. Power-down is a static state in the model: it draws the fitted supply
current, and its drives and both CM paths are off. The wake-up and turn-off transients are not
modelled. The parameters are fitted from block runs for each process at -20, 27 and 85 C and at
both supply ends, 18 cards in model/params, written by model/fit.tcl, and model/card.tcl interpolates linearly in supply and temperature
between them. Here are the tt_27c cards and the span over every card:

| parameter | unit | meaning | tt_27c 1.08 V | tt_27c 1.32 V | least | greatest |
|---|---|---|---|---|---|---|
| gm1 | mS | Input-pair transconductance of one device at the operating point | 1.904 | 1.912 | 1.61 | 2.214 |
| itail | uA | Pair tail current, the limit of the differential current | 263.6 | 261.8 | 245.9 | 280.2 |
| h3 | - | Third-order shape of the pair, tanh(x + h3 x^3) with x = gm1 vid / itail | 0.108 | 0.1133 | 0.09111 | 0.1226 |
| vos | V | Systematic input offset, the extracted core's output offset over the noise gain of 3 | 0 | 0 | 0 | 0 |
| cin | fF | Input capacitance of each side, from the extracted core's input admittance | 142.2 | 142.9 | 136 | 149.8 |
| cgd1 | fF | Input-to-x1 capacitance | 2.821 | 1.063 | 0.9168 | 4.403 |
| cm1 | fF | Forward transcapacitance of the pair, from its gate to its x1 current | 107.8 | 108.1 | 97.61 | 118 |
| g1 | uS | First-stage output conductance at x1, differential, each side | 24.78 | 10.05 | 8.698 | 38.18 |
| c1 | fF | Capacitance of x1 to ground, from the extracted core's transadmittance at 10 MHz | 728.5 | 711.1 | 693.1 | 751.6 |
| vsg2 | mV | VDD minus x1 at the operating point | 502.8 | 499 | 425.6 | 563.1 |
| i1q | nA | Current that the blocks leave at x1 at the operating point | -58.09 | -71.18 | -75.96 | -54.41 |
| gm2 | mS | Second-stage transconductance | 6.727 | 6.795 | 6.119 | 7.425 |
| fnd | GHz | Non-dominant pole of the second-stage drive, from the extracted open loop's phase at 158 MHz | 6.697 | 6.874 | 6.009 | 8.953 |
| kq | A/V^2 | Second-order term of the second-stage drive in the x1 excursion | 0.02503 | 0.02426 | 0.019 | 0.02993 |
| a1 | 1/V | First-order change of gm2 with the output excursion | -0.2361 | -0.1322 | -0.2471 | -0.1207 |
| a2 | 1/V^2 | Second-order change of gm2 with the output excursion | -0.3316 | -0.08292 | -0.3823 | -0.07727 |
| gds2 | uS | Second-stage output conductance | 155.4 | 112.1 | 103.5 | 168.6 |
| b1 | 1/V | First-order change of gds2 with the output excursion | 1.004 | 0.2794 | -0.137 | 1.018 |
| b2 | 1/V^2 | Second-order change of gds2 with the output excursion | 2.331 | 1.098 | 0.6927 | 3.66 |
| voq | mV | Output voltage at the operating point | 600.8 | 599.7 | 599.2 | 600.9 |
| i2q | uA | Output current at the operating point, which the feedback network takes | -29.05 | -29.21 | -31.74 | -26.93 |
| co | fF | Output capacitance to ground without the load, from the extracted core's output admittance | 180.1 | 178.9 | 165.2 | 197.5 |
| cgd2 | fF | x1-to-output capacitance beside the Miller branch | 99.83 | 93.49 | 89.41 | 123.1 |
| cm2 | fF | Forward transcapacitance of the second stage | 73.81 | 77.25 | 48.79 | 80.9 |
| cc | fF | Miller capacitor on each side | 601.4 | 602 | 519.3 | 663.1 |
| rz | Ohm | Nulling resistor in series with each Miller capacitor | 425.7 | 424.8 | 392.5 | 465.2 |
| rcd | kOhm | CM detector resistor on each side | 50 | 50 | 44.7 | 55.59 |
| ccd | fF | CM detector capacitor on each side | 156.3 | 156.3 | 141.3 | 171.3 |
| k1 | - | Gain from the output CM to the detector output | 0.9999 | 0.9999 | 0.9999 | 0.9999 |
| k2 | V/V^2 | Shift of the detector output with the square of Vod | -3.953e-07 | -3.953e-07 | -3.955e-07 | -3.951e-07 |
| cea | fF | Capacitance at the detector output (EA input and wiring) | 112.9 | 109.1 | 106 | 117.3 |
| vosea | uV | Detector output minus Vref at the operating point | 610.9 | -530 | -1075 | 706.4 |
| ga | uS | Path A gain, x1 current per volt of CM error on each side | 614.3 | 630.1 | 521.8 | 738.6 |
| gb | uS | Path B gain, output current per volt of CM error on each side | -696.7 | -746 | -914.5 | -572.5 |
| ilima | uA | Current limit of path A | 78.87 | 79.43 | 75.54 | 83.79 |
| ilimb | uA | Current limit of path B | 87.59 | 90.97 | 83.77 | 97.15 |
| fpa | MHz | Pole of path A | 292.4 | 289.8 | 279.7 | 306 |
| fpb | MHz | Pole of path B | 463.9 | 465.3 | 430.7 | 489.3 |
| idd | mA | Supply current without the bias pin's | 1.831 | 1.842 | 1.76 | 1.945 |
| idd_pd | nA | Supply current in power-down | 236.9 | 288.6 | 201.7 | 1930 |
| vib | mV | Bias pin voltage at 20 uA | 330.7 | 330.2 | 267.9 | 390.2 |
| rib | kOhm | Slope resistance of the bias pin | 3.629 | 3.605 | 3.063 | 4.384 |

| figure | limit | min | typical | max | unit | tt_27c at 1.08 / 1.32 V | worst at | margin | source | status |
|---|---|---|---|---|---|---|---|---|---|---|
| Worst error of the model's second-stage current against its DC sweep, over the swept span, each process at -20, 27 and 85 C and 1.08 and 1.32 V | at most 6 | 0.289 | no 1.20 V run | 5.01 | % | 3.699 / 0.875 | ss_85c, temp=85, 1.08 V | 0.99 | model against the schematic blocks | met |
| Model's THD at 800 mVpp and 10 MHz against the extracted transistors', all corners | at most 6 | 0.06 | 3.61 | 0.87 | dB | 0.11 / 0.55 | ff_85c, 1.32 V | 5.13 | model against the extracted core and network | met |
| Model's THD at 800 mVpp and 10 MHz, all corners | at most -50 (stretch) | -89.72 | -75.64 | -65.75 | dBc | -70.95 / -82.98 | ss_85c, 1.08 V | 15.8 | model | met (stretch) |
| Verilog-A model's closed-loop bandwidth against the extracted transistors, each process at -20, 27 and 85 C and 1.08, 1.20 and 1.32 V | at most 15 | 0.86 | 1.31 | 2.49 | % | 1.59 / 1.82 | ff_85c, temp=85, 1.32 V | 12.5 | model against the extracted core and network | met |
| Verilog-A model's closed-loop bandwidth in gain 4 against the extracted transistors, all corners | at most 15 | 1.91 | 1.66 | 3.28 | % | 2.4 / 2.31 | ff_85c, gain4=1, 1.08 V | 11.7 | model against the extracted core and network | met |
| Verilog-A model's vdd pin current in power-down against the extracted transistors', operating point | at most 20 | 0 | 0.3 | 0.02 | % | 0 / 0.01 | ff_85c, 1.08 V | 20 | model against the extracted core and network | met |

The model's closed-loop bandwidth against the transistors over the whole range, as the
difference in percent, from the model_bandwidth_range row of the sign-off run:

| point | 1.08 V | 1.2 V | 1.32 V |
|---|---|---|---|
| tt_27c, temp=-20 | 1.4 | 1.32 | 1.64 |
| tt_27c, temp=27 | 1.59 | 1.31 | 1.82 |
| tt_27c, temp=85 | 1.79 | 1.08 | 1.96 |
| ss_85c, temp=-20 | 1.04 | 1.01 | 1.24 |
| ss_85c, temp=27 | 1.29 | 1.08 | 1.45 |
| ss_85c, temp=85 | 1.51 | 0.86 | 1.61 |
| ff_85c, temp=-20 | 1.95 | 1.68 | 1.98 |
| ff_85c, temp=27 | 1.84 | 1.47 | 2.01 |
| ff_85c, temp=85 | 2.22 | 1.55 | 2.49 |

At the sign-off points, in both gains:

| point | transistor bandwidth (MHz) | model bandwidth (MHz) | difference (%) |
|---|---|---|---|
| tt_27c, 1.08 V | 165.8 | 168.4 | 1.59 |
| tt_27c, gain4=1, 1.08 V | 114.8 | 117.5 | 2.4 |
| tt_27c, 1.32 V | 169.2 | 172.3 | 1.82 |
| tt_27c, gain4=1, 1.32 V | 118.8 | 121.6 | 2.31 |
| ss_85c, 1.08 V | 123 | 124.8 | 1.51 |
| ss_85c, gain4=1, 1.08 V | 82.25 | 84.57 | 2.82 |
| ss_85c, 1.32 V | 126.5 | 128.6 | 1.61 |
| ss_85c, gain4=1, 1.32 V | 86.36 | 88.21 | 2.15 |
| ss_m20c, 1.08 V | 151.9 | 153.5 | 1.04 |
| ss_m20c, gain4=1, 1.08 V | 114.3 | 116.5 | 1.91 |
| ss_m20c, 1.32 V | 153 | 154.9 | 1.24 |
| ss_m20c, gain4=1, 1.32 V | 116.1 | 118.4 | 2.01 |
| ff_m20c, 1.08 V | 217.9 | 222.1 | 1.95 |
| ff_m20c, gain4=1, 1.08 V | 155.6 | 159.3 | 2.38 |
| ff_m20c, 1.32 V | 221.9 | 226.3 | 1.98 |
| ff_m20c, gain4=1, 1.32 V | 160.3 | 164.1 | 2.39 |
| ff_85c, 1.08 V | 173.6 | 177.4 | 2.22 |
| ff_85c, gain4=1, 1.08 V | 111.1 | 114.7 | 3.28 |
| ff_85c, 1.32 V | 180.6 | 185.1 | 2.49 |
| ff_85c, gain4=1, 1.32 V | 118.6 | 121.8 | 2.7 |

In power-down:

| point | transistor supply current (uA) | model supply current (uA) | difference (%) |
|---|---|---|---|
| tt_27c, 1.08 V | 0.2631 | 0.2631 | 0 |
| tt_27c, 1.32 V | 0.3557 | 0.3557 | 0.01 |
| ff_85c, 1.08 V | 1.832 | 1.832 | 0.02 |
| ff_85c, 1.32 V | 2.222 | 2.222 | 0 |

The THD rows hold the model at the supply ends, where its cards are fitted. Between them the card
is interpolated linearly in the supply, and there the model's THD is further off the
transistors'. At 1.20 V, from `make nominal` on the files of commit fbe791d (every bench of the rows at tt_27c and 1.20 V):

| point | transistor THD (dBc) | model THD (dBc) | difference (dB) |
|---|---|---|---|
| tt_27c, 1.20 V | -79.25 | -75.64 | 3.61 |

Use the model for long transients and THD sweeps at system level, within the swing over which the
THD sweep above shows it to hold, and allow for that difference between the supply ends. Every figure in this datasheet that comes from it says "model"
in its source.
