<!-- Written by doc/datasheet.tcl from doc/datasheet.md.in; edit those, not this file. -->

# tahr-fda datasheet

tahr-fda is a fully differential two-stage amplifier for IHP SG13G2 at 1.2 V. In the optical
receiver it drives the ADC sampler and serves as the gain stage after the TIA. An rppd feedback
network sets its closed-loop gain of 2, and a multipath CMFB loop holds its output common mode at
Vref. The IP is the subcircuit tahr_fda, which places the drawn core (tahr_fda_core) and the
feedback network (tahr_fda_fb), with the core's sense pins tied to the outputs.

```
 gp --[Rs]--[Rg]--+ inp     +------------+   x1p   +------------+
                  +-------->| fda_stage1 |-------->| fda_stage2 |---+--> outp --[cload]
                            |            |         |            |   +--[Rf]--> inn
 gn --[Rs]--[Rg]--+ inn     |            |   x1n   |            |
                  +-------->|            |-------->|   Cc, Rz   |---+--> outn --[cload]
                            +-----^------+         +-----^------+   +--[Rf]--> inp
                                  | pa (path A)          | pcm (path B)
                            +-----+----------------------+-----+  cms  +-----------+
                     vref --| fda_cmfb (EA, MPA, MPB)          |<------| fda_cmdet |<-- outp, outn
                            +----------------------------------+       +-----------+
 ibias, vref --> fda_bias --> nb, ncas, ncs, ntail, pb, pcas (to every block)
```

## Blocks

**Bias distribution (fda_bias).** The bench current on the ibias pin enters a cascoded NMOS
reference leg. Its gate node nb feeds every NMOS mirror in the core through a 2 kOhm and 1 pF
filter, so that kickback from stage 2 stays off the reference. Further legs make the PMOS load
bias pb, the PMOS cascode bias pcas, the NMOS cascode gate ncas, the stage-2 sink cascode gate ncs
and the stage-1 tail cascode gate ntail. The pb and ntail legs contain replicas of an error
amplifier device on vref. In this way the stage-1 tail, the fixed load share and the EA tail are
all copied at the EA tail's VDS and carry one common ratio error, which cancels in the CM balance.

**First stage (fda_stage1).** An NMOS pair (80u/2u on each side) runs on an NMOS tail cascoded down
to the EA tail's VDS. The long pair keeps the stage-1 gain at 1.08 V. Each side's PMOS load is
split into a fixed share on pb and a path-A share on pa, both under one PMOS cascode on pcas, so
that every load runs at one VSD. The path-A devices are 1:1 copies of MPA in the error amplifier.

**Second stage (fda_stage2).** Each side has a PMOS common-source device (280u/0.45u) and a
cascoded NMOS sink mirrored from nb. A path-B PMOS on pcm, a 1:1 copy of MPB, injects the fast CM
correction straight into each output. The Miller capacitor (1 pF cmim) is in series with a 2.1 kOhm
rppd, which places a left-half-plane zero near 80 MHz against the pole at the stage-1 output. That
zero makes the response droop ahead of its -3 dB point, which is why the -0.1 dB and -1 dB
bandwidths are given below.

**CM detector (fda_cmdet).** Two 50 kOhm rppd resistors average the sensed outputs onto cms. Each
is bypassed by 100 fF of cmim, which puts the detector's zero near 30 MHz. The match of the two
resistors sets the DM-to-CM conversion.

**CMFB error amplifier (fda_cmfb).** An NMOS pair in weak inversion compares cms with vref, and its
cascoded PMOS diode loads are MPA (on pa) and MPB (on pcm). When the output CM rises, the cms
device takes more current and turns the path-A loads further on. That lifts x1p and x1n and turns
stage 2 down. At the same time MPB carries less, so path B sources less into the outputs. Path A
gives the CM loop its DC gain and keeps the amplifier out of the latched state that the resistive
feedback invites. Path B is a fast feedforward and adds pull-up when the outputs sit at ground.

## Pins

| pin | direction | description |
|---|---|---|
| gp, gn | input | signal inputs, through Rg (1.95 kOhm) into the amplifier |
| outp, outn | output | differential outputs |
| vref | input | output CM reference and reference of the bias replicas, drives gates only |
| ibias | input | bias current, drawn from VDD into this pin |
| vdd, vss | supply | 1.08 to 1.32 V |

The subcircuit is `tahr_fda gp gn outp outn vref ibias vdd vss`. Note that the gain of 2 counts
the source resistance, because the network is Rf = 4 kOhm against Rs + Rg = 2 kOhm. A driver with
another output impedance moves the gain, so pad it with series resistance to the bench's Rs.

## Conditions

Every figure in this datasheet was simulated with these bench conditions:

| condition | value | meaning |
|---|---|---|
| vref | 0.6 V | Output CM reference, also the reference of the bias replicas |
| vicm | 0.75 V | Source common mode |
| rsrc | 50 Ohm | Source resistance on each side, part of the gain of 2 |
| cload | 500 fF | Sampler load on each output |
| tedge | 100 ps | Edge time of the step sources |
| ibias | 20 uA | Bias current from VDD into the ibias pin |

Each row runs at the corners below, each a process and temperature with its own passive corner:

| corner | MOS | temperature | rppd and cmim | own supply |
|---|---|---|---|---|
| tt_27c | tt | 27 C | typical | 1.20 V |
| ss_85c | ss | 85 C | wcs | 1.08 V |
| ss_m20c | ss | -20 C | wcs | 1.08 V |
| ff_m20c | ff | -20 C | bcs | 1.32 V |
| ff_85c | ff | 85 C | bcs | 1.32 V |

Every row that the specification holds at all corners runs at both supply ends, 1.08 and 1.32 V.
The others run at the corner's own supply. Mismatch rows run fixed-seed samples at every corner
and supply.

## Specified performance

The figures of this section and the next come from `signoff run signoff/tahr_fda.toml` at commit 9826a91, which ended SIGNOFF PASS. The run's report
records a hash of every input file, and the commit named is the one whose committed files have
exactly those hashes.

Min and max run over every corner and supply. Typical is the tt_27c value at each supply that the
row ran at. For a mismatch row judged on every sample, min and max run over every sample and
typical is the mean of the tt_27c samples. For a row judged at mean ± 3 sigma, each cell gives both
bounds. The margin is taken at the worst point, on the side nearer the limit.

| figure | limit | min | typical | max | unit | worst at | margin | source | status |
|---|---|---|---|---|---|---|---|---|---|
| Closed-loop gain at 1 MHz, typical corner | 5.8 to 6.2 | 5.958 | 5.958 at 1.20 V | 5.958 | dB | tt_27c, 1.20 V | 0.158 | extracted core, schematic feedback network | met |
| Closed-loop gain at 1 MHz | 5.8 to 6.2 | 5.911 | 5.946 at 1.08 V, 5.967 at 1.32 V | 5.992 | dB | ff_85c, 1.08 V | 0.111 | extracted core, schematic feedback network | met |
| Closed-loop -3 dB bandwidth | at least 80 | 132.3 | 174.0 at 1.08 V, 185.1 at 1.32 V | 216.0 | MHz | ss_85c, 1.08 V | 52.3 | extracted core, schematic feedback network | met |
| Open-loop DC gain | at least 50 | 52.24 | 53.65 at 1.08 V, 57.05 at 1.32 V | 58.36 | dB | ff_85c, 1.08 V | 2.24 | extracted core, schematic feedback network | met |
| DM phase margin | at least 55 | 60.11 | 67.26 at 1.08 V, 67.35 at 1.32 V | 74.09 | deg | ff_m20c, 1.32 V | 5.11 | extracted core, schematic feedback network | met |
| CM phase margin | at least 50 | 83.56 | 94.16 at 1.08 V, 95.36 at 1.32 V | 103.1 | deg | ff_85c, 1.08 V | 33.6 | extracted core, schematic feedback network | met |
| Recovery with both outputs started at VDD | at most 200 | 14.39 | 17.59 at 1.08 V, 20.50 at 1.32 V | 24.90 | ns | ss_85c, 1.32 V | 175 | extracted core, schematic feedback network | met |
| Recovery with both outputs started at ground | at most 200 | 11.78 | 15.38 at 1.08 V, 13.21 at 1.32 V | 24.70 | ns | ff_85c, 1.32 V | 175 | extracted core, schematic feedback network | met |
| Output CM error under mismatch | -15 to 15, mean ± 3 sigma | -7.681 | -6.205 to 6.313 at 1.08 V, -5.894 to 6.509 at 1.32 V | 7.079 | mV | ff_85c, 1.08 V | 7.32 | extracted core, schematic feedback network | met |
| Input offset under mismatch, untrimmed | -9 to 9, mean ± 3 sigma | -2.280 | -2.136 to 1.921 at 1.08 V, -2.145 to 1.929 at 1.32 V | 2.045 | mV | ss_85c, 1.32 V | 6.72 | extracted core, schematic feedback network | met |
| THD at 800 mVpp and 10 MHz | at most -50 | -83.11 | -67.78 at 1.08 V, -79.17 at 1.32 V | -62.13 | dBc | ff_85c, 1.08 V | 12.1 | extracted core, schematic feedback network | met |
| Supply power | at most 3.6 | 1.969 | 1.969 at 1.20 V | 1.969 | mW | tt_27c, 1.20 V | 1.63 | extracted core, schematic feedback network | met |
| Model closed-loop bandwidth against the transistors | at most 15 | 0.3300 | 1.680 at 1.08 V, 3.090 at 1.32 V | 3.850 | % | ss_m20c, 1.32 V | 11.2 | model against the extracted core | met |
| DM-to-CM conversion at 10 MHz under mismatch | at most -40, every sample | -86.61 | mean -63.96 at 1.08 V, mean -63.95 at 1.32 V | -50.35 | dB | ff_85c, 1.32 V, sample 57 | 10.3 | extracted core, schematic feedback network | met (stretch) |
| CMRR at 10 MHz under mismatch | at least 60, every sample | 61.08 | mean 67.21 at 1.08 V, mean 67.17 at 1.32 V | 75.94 | dB | ss_85c, 1.32 V, sample 84 | 1.08 | extracted core, schematic feedback network | met (stretch) |

The sign-off command labels these rows "schematic" in its own table and values file, although the run simulated tahr_fda_core as its extraction and only tahr_fda_fb as a schematic. We read the label as covering the feedback network, so the tables say "extracted core, schematic feedback network".

The project adds rows of its own for the start-up state, the swing of the THD run, the model's fit
and the model's THD against the transistors:

| figure | limit | min | typical | max | unit | worst at | margin | source | status |
|---|---|---|---|---|---|---|---|---|---|
| Output CM error after a supply ramp | at most 15 | 0.2817 | 0.2817 at 1.20 V | 1.024 | mV | ff_85c, 1.32 V | 14.0 | extracted core, schematic feedback network | met |
| Vod after a supply ramp | at most 20 | 9.000e-08 | 3.076e-07 at 1.20 V | 5.306e-07 | mV | ff_85c, 1.32 V | 20.0 | extracted core, schematic feedback network | met |
| Output swing of the THD run | 790 to 830 | 800.5 | 805.7 at 1.08 V, 807.6 at 1.32 V | 808.7 | mV | ss_85c, 1.08 V | 10.5 | extracted core, schematic feedback network | met |
| Worst error of the model's stage-2 current against its DC sweep | at most 6 | 2.471 | 3.248 at 1.20 V | 4.456 | % | ss_85c, 1.08 V | 1.54 | model against the schematic blocks | met |
| Model THD at 800 mVpp and 10 MHz | at most -50 | -87.17 | -68.03 at 1.08 V, -82.36 at 1.32 V | -62.28 | dBc | ff_85c, 1.08 V | 12.3 | model | met (stretch) |
| Model THD against the transistors at 800 mVpp | at most 6 | 0.1500 | 0.2500 at 1.08 V, 3.190 at 1.32 V | 4.060 | dB | ss_m20c, 1.32 V | 1.94 | model against the extracted core | met |

## Dynamic performance

The datasheet benches run in the same sign-off run at every corner. Their rows are stretch rows,
which the run prints and which gate nothing.

| figure | limit | min | typical | max | unit | worst at | margin | source | status |
|---|---|---|---|---|---|---|---|---|---|
| -0.1 dB bandwidth | at least 8 | 9.859 | 17.47 at 1.08 V, 17.07 at 1.32 V | 128.4 | MHz | ss_85c, 1.32 V | 1.86 | extracted core, schematic feedback network | met (stretch) |
| -1 dB bandwidth | at least 30 | 37.48 | 83.37 at 1.08 V, 86.14 at 1.32 V | 174.6 | MHz | ss_85c, 1.32 V | 7.48 | extracted core, schematic feedback network | met (stretch) |
| -3 dB bandwidth | at least 110 | 132.3 | 174.0 at 1.08 V, 185.2 at 1.32 V | 216.1 | MHz | ss_85c, 1.08 V | 22.3 | extracted core, schematic feedback network | met (stretch) |
| Peaking of the closed-loop response | at most 0.5 | 0 | 0 at 1.08 V, 0 at 1.32 V | 0.03132 | dB | ff_m20c, 1.08 V | 0.469 | extracted core, schematic feedback network | met (stretch) |
| Settling to 0.1 % after a 400 mV step | at most 30 | 8.827 | 15.17 at 1.08 V, 15.13 at 1.32 V | 22.23 | ns | ss_85c, 1.08 V | 7.77 | extracted core, schematic feedback network | met (stretch) |
| Overshoot of a 400 mV step | at most 10 | 0 | 1.205e-05 at 1.08 V, 0 at 1.32 V | 6.313 | % | ff_m20c, 1.32 V | 3.69 | extracted core, schematic feedback network | met (stretch) |
| Output noise density at 1 MHz | at most 50 | 28.85 | 34.52 at 1.08 V, 34.65 at 1.32 V | 41.96 | nV/rtHz | ss_85c, 1.32 V | 8.04 | extracted core, schematic feedback network | met (stretch) |
| Output noise density at 10 MHz | at most 40 | 24.48 | 28.97 at 1.08 V, 29.07 at 1.32 V | 34.68 | nV/rtHz | ss_85c, 1.32 V | 5.32 | extracted core, schematic feedback network | met (stretch) |
| Integrated output noise | at most 750 | 575.6 | 609.5 at 1.08 V, 630.9 at 1.32 V | 666.7 | uV | ss_85c, 1.32 V | 83.3 | extracted core, schematic feedback network | met (stretch) |
| Input CM range, low end | at most 0.6 | 0.3971 | 0.4567 at 1.08 V, 0.4507 at 1.32 V | 0.5263 | V | ss_85c, 1.08 V | 0.0737 | extracted core, schematic feedback network | met (stretch) |
| Input CM range, high end | at least 0.85 | 0.9116 | 0.9644 at 1.08 V, 1.374 at 1.32 V | 1.430 | V | ss_85c, 1.08 V | 0.0616 | extracted core, schematic feedback network | met (stretch) |
| Settling of the output CM after a 50 mV step of Vref | at most 40 | 20.41 | 25.78 at 1.08 V, 25.43 at 1.32 V | 31.68 | ns | ss_85c, 1.08 V | 8.32 | extracted core, schematic feedback network | met (stretch) |
| Overshoot of the output CM after a 50 mV step of Vref | at most 20 | 9.531 | 12.06 at 1.08 V, 11.81 at 1.32 V | 15.22 | % | ff_m20c, 1.08 V | 4.78 | extracted core, schematic feedback network | met (stretch) |

![Closed-loop response at every corner and supply](response.png)

Closed-loop response at every corner (colour) and supply (dash), extracted core, schematic feedback network. The dotted
line is the specification's bandwidth.

![Differential step response at every corner and supply](step.png)

Differential output after a 400 mV step with the bench's source edges, extracted core, schematic feedback network. The
settling rows count from the middle of the input edge until Vod stays within 0.1 % of the step
around its final value.

![Recovery from both rails](latch.png)

Output CM (top) and Vod (bottom) after both outputs are started at VDD (falling curves) and at
ground (rising curves), with the feedback network in place, extracted core, schematic feedback network. The recovery
rows count until the CM stays within 15 mV of Vref and Vod within 20 mV.

![Output noise density at every corner and supply](noise.png)

Differential output noise density from ngspice's .noise at the operating point,
extracted core, schematic feedback network.

![Output CM after a step of Vref at every corner and supply](cmstep.png)

Output CM after a 50 mV step of Vref with the bench's edges, extracted core, schematic feedback network. Vref also sets
the bias replicas, so the step moves the stage-1 and EA tails as it would in the product.

![DM loop gain and phase](loop_dm.png)

![CM loop gain and phase](loop_cm.png)

Loop gain and phase of the DM loop (first) and the CM loop (second), extracted core, schematic feedback network. The
loops are broken at both outputs by voltage and current injection. A negative loop starts near
0 degrees, and its phase margin is the distance from -180 degrees where the gain crosses 0 dB.

## Linearity

![THD against output swing](thd.png)

THD at 10 MHz against the differential output swing. The lines are the model at every corner and
the points are runs of the extracted core in the colour of their corner, both from `make thd-sweep` (build/thd_sweep/thd_sweep.csv). The dotted
line is the specification's limit.

At ss_m20c and 1.08 V the model does not hold above 806.2 mVpp. At 1608 mVpp it gives -61.9 dBc where the transistors give -37.77 dBc, 24 dB apart, while the model_thd_diff row allows 6 dB at 800 mVpp. Use the transistor points there.

At 800 mVpp the thd bench of the sign-off run runs the model after the transistors, with the
same drive, and compares the two:

| corner | supply | model THD (dBc) | transistor THD (dBc) | difference (dB) |
|---|---|---|---|---|
| tt_27c | 1.08 V | -68.03 | -67.78 | 0.2500 |
| tt_27c | 1.32 V | -82.36 | -79.17 | 3.190 |
| ss_85c | 1.08 V | -63.00 | -63.15 | 0.1500 |
| ss_85c | 1.32 V | -72.27 | -69.98 | 2.290 |
| ss_m20c | 1.08 V | -72.14 | -71.24 | 0.9000 |
| ss_m20c | 1.32 V | -87.17 | -83.11 | 4.060 |
| ff_m20c | 1.08 V | -70.90 | -70.22 | 0.6800 |
| ff_m20c | 1.32 V | -86.61 | -82.77 | 3.840 |
| ff_85c | 1.08 V | -62.28 | -62.13 | 0.1500 |
| ff_85c | 1.32 V | -69.23 | -67.46 | 1.770 |

## Matching and error budgets

![Output CM error of every mismatch sample](cm_error.png)

Output CM error of 1000 samples, 100 at each of 10 corner and supply points, extracted core, schematic feedback network, from `signoff run signoff/tahr_fda.toml` at commit 9826a91. The
dashed lines are the specification's limits, which the cm_error row holds at mean ± 3 sigma of
each point.

No trim is used, so every offset is untrimmed. Each budget term below was simulated alone by
`make terms` on the schematic of commit 9826a91, 100 samples at ff_m20c and 1.08 V, with mismatch on that device group only and every other device nominal. That corner
had the first circuit's worst CM error. The hand figures use the kit's Pelgrom coefficients
(threshold 3.9 mV um for NMOS and 2.2 mV um for PMOS, current factor 0.5 and 0.33 percent um) and
gm/ID from the nominal operating point. These runs are outside CI, because the extraction does not
keep the instance names that the terms use.

**Output CM error.** Every CM current error at x1 is absorbed by path A, so it moves Vocm by the
error over G_A = gm_EA/2. The terms add as variances. The nominal circuit, with no mismatch at all,
gives 0.383 mV, and every term's mean contains it.

| term | devices | hand sigma | simulated sigma | simulated mean |
|---|---|---|---|---|
| EA pair | xmecm, xmerf, 40u/0.4u each | 1.38 mV | 1.30 mV | 0.202 mV |
| EA tail | xmetail, 112u/2u | 0.38 mV | 0.395 mV | 0.368 mV |
| stage-1 tail | xmtail, 208u/2u | 0.52 mV | 0.538 mV | 0.402 mV |
| fixed share and pb leg | xmfixp/n 60u/0.5u, xmpb 20u/0.5u and its NMOS copy | 1.26 mV | 1.30 mV | 0.520 mV |
| MPA against path A | xmpa, xmpac, xmpap/n, 36u/0.3u | 1.04 mV | 1.09 mV | 0.348 mV |
| bias reference | xmref, xmref_cas | about 0, it scales every copy alike | 0.00845 mV | 0.382 mV |
| the rest, mostly the ntail leg | every device that no other term names | not estimated | 0.207 mV | 0.370 mV |
| all devices | every device | 2.23 mV | 2.35 mV | 0.371 mV |

**Input offset**, referred through the noise gain of 3.

| term | devices | hand sigma | simulated sigma |
|---|---|---|---|
| input pair | xm1p, xm1n, 80u/2u each | 0.44 mV | 0.405 mV |
| stage-1 loads and cascodes | xmfix, xmpa, xmcas | 0.56 mV | 0.564 mV |
| stage 2 | every stage-2 device, divided by the stage-1 gain of about 27 | 0.015 mV | 0.0164 mV |
| feedback network | Rf and Rg | 0.028 mV | 0.0298 mV |
| the rest | every device that no other term names | about 0 | 2.97e-08 mV |
| all devices | every device | 0.72 mV | 0.751 mV |

**DM-to-CM conversion** at 10 MHz, as the ratio \|Vocm\|/\|Vod\| in percent. The detector
resistors set it, at about a quarter of their ratio error divided by \|1 + j w R C\|. The magnitude
of a zero-mean error is not Gaussian, so the rms is the figure that adds up.

| term | devices | hand rms | simulated rms | simulated sigma |
|---|---|---|---|---|
| detector resistors | xrp, xrn, 0.5u/98.2u each | 0.074 to 0.11 % | 0.113 % | 0.0696 % |
| detector capacitors | xcp, xcn | 0.011 % | 0.0103 % | 0.00577 % |
| stage 2 | every stage-2 device | under 0.003 % | 0.00224 % | 0.00104 % |
| stage 1 | every stage-1 device | under 0.001 % | 6.35e-04 % | 3.42e-04 % |
| feedback network | Rf and Rg | under 0.001 % | 1.64e-04 % | 7.49e-05 % |
| all devices | every device | about the resistors | 0.0877 % (-65.3 dB mean) | 0.0510 % |

The lower hand figure for the detector resistors uses 1.5 percent over the square root of the
area, the higher one the kit's own mismatch of the pair, which counts their 0.5 um width harder.

## Layout

The core is one drawn cell, tahr_fda_core, of 51,490 um2 with 2051 fF of extracted wiring
capacitance, from `signoff run signoff/tahr_fda_core.toml` at commit 9826a91. It passes DRC (no violation) and LVS (54 devices and 10 ports match) in that run. The kit's density and
antenna rules are not run on it.

![The drawn core](tahr_fda_core.png)

The input and EA pairs are common-centroid rows with dummies at both ends. Tails and bias legs are
interleaved in four-finger units, and the PMOS loads, the fixed-share unit, MPA and MPB share one
interleaved row under their cascodes. Stage 2 is split about a vertical wiring channel, so that
matched nets get mirrored wiring. The picture is written by `make layout-png`.

## Model

A Verilog-A model carries the gain, poles, offset and CM detector coefficients, and also the
differential nonlinearity (a stage-1 current limit and a stage-2 gm and gds that vary with the
output). Its parameters are fitted at every corner from block runs and read from model/params/CORNER.inc, written by model/fit.tcl and found equal to the run's own fit by its rebuilt check.
Each corner's file holds one card for each supply end, named by its supply (tahr_fda_1v08).

| parameter | unit | meaning | tt_27c 1.08 V | tt_27c 1.32 V | ss_85c 1.08 V | ss_85c 1.32 V | ss_m20c 1.08 V | ss_m20c 1.32 V | ff_m20c 1.08 V | ff_m20c 1.32 V | ff_85c 1.08 V | ff_85c 1.32 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gm1 | mS | Input-pair transconductance of one device at the operating point | 1.565 | 1.572 | 1.290 | 1.295 | 1.730 | 1.735 | 1.863 | 1.874 | 1.385 | 1.389 |
| itail | uA | Pair tail current, the limit of the differential current | 263.3 | 265.5 | 264.6 | 267.1 | 247.3 | 247.5 | 266.0 | 267.4 | 284.2 | 286.0 |
| h3 | - | Third-order shape of the pair, tanh(x + h3 x^3) with x = gm1 vid / itail | 0.1383 | 0.1374 | 0.1315 | 0.1305 | 0.1421 | 0.1428 | 0.1421 | 0.1433 | 0.1315 | 0.1308 |
| vos | V | Systematic input offset, the extracted core's output offset over the noise gain of 3 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cin | pF | Input capacitance of each side, set from the extracted core's input admittance | 1.113 | 1.096 | 1.081 | 1.066 | 1.096 | 1.077 | 1.155 | 1.137 | 1.141 | 1.125 |
| cgd1 | fF | Input-to-x1 capacitance | 35.49 | 33.53 | 36.10 | 32.44 | 34.43 | 32.90 | 36.42 | 34.65 | 36.77 | 34.09 |
| cm1 | fF | Forward transcapacitance of the pair, from its gate to its x1 current | 359.3 | 350.4 | 347.3 | 339.7 | 353.2 | 343.3 | 375.3 | 365.5 | 369.8 | 361.7 |
| g1 | uS | First-stage output conductance at x1, differential, each side | 62.09 | 47.70 | 57.19 | 42.75 | 65.29 | 50.11 | 67.81 | 52.59 | 58.78 | 45.33 |
| c1 | pF | Capacitance of x1 to ground, set from the extracted core's transadmittance at 10 MHz | 0.9969 | 0.9937 | 0.9651 | 0.9629 | 0.9859 | 0.9890 | 1.020 | 1.046 | 1.000 | 0.9993 |
| vsg2 | mV | VDD minus x1 at the operating point | 489.8 | 487.4 | 513.3 | 511.0 | 549.3 | 546.4 | 455.7 | 453.1 | 416.6 | 414.2 |
| i1q | nA | Current that the blocks leave at x1 at the operating point | -35.50 | -48.25 | -33.12 | -45.90 | -35.34 | -47.65 | -38.99 | -47.08 | -38.84 | -51.65 |
| gm2 | mS | Second-stage transconductance | 5.722 | 5.795 | 5.179 | 5.247 | 6.108 | 6.170 | 6.271 | 6.350 | 5.410 | 5.474 |
| fnd | GHz | Non-dominant pole of the second-stage drive, set from the extracted open loop's phase at 158 MHz | 3.752 | 3.844 | 3.237 | 3.339 | 3.532 | 3.971 | 3.838 | 6.262 | 3.557 | 3.705 |
| kq | A/V^2 | Second-order term of the second-stage drive in the x1 excursion | 0.02198 | 0.02143 | 0.01775 | 0.01667 | 0.02546 | 0.02523 | 0.02655 | 0.02634 | 0.01880 | 0.01778 |
| a1 | 1/V | First-order change of gm2 with the output excursion | -0.1988 | -0.1091 | -0.1952 | -0.09911 | -0.2094 | -0.1195 | -0.2089 | -0.1199 | -0.1924 | -0.09949 |
| a2 | 1/V^2 | Second-order change of gm2 with the output excursion | -0.2859 | -0.07166 | -0.3256 | -0.06801 | -0.2768 | -0.07697 | -0.2715 | -0.07631 | -0.3109 | -0.06655 |
| gds2 | uS | Second-stage output conductance | 113.7 | 81.95 | 104.8 | 75.62 | 122.7 | 87.77 | 124.1 | 89.36 | 107.0 | 77.43 |
| b1 | 1/V | First-order change of gds2 with the output excursion | 1.010 | 0.2560 | 0.9500 | -0.1342 | 1.010 | 0.3997 | 1.000 | 0.3856 | 0.8541 | -0.2423 |
| b2 | 1/V^2 | Second-order change of gds2 with the output excursion | 2.468 | 1.268 | 3.736 | 2.613 | 1.978 | 0.7749 | 1.982 | 0.8179 | 3.933 | 2.962 |
| voq | mV | Output voltage at the operating point | 600.1 | 600.4 | 599.5 | 599.7 | 600.7 | 601.1 | 600.5 | 600.8 | 598.9 | 599.0 |
| i2q | uA | Output current at the operating point, which the feedback network takes | -27.89 | -27.86 | -25.71 | -25.70 | -26.05 | -26.02 | -30.53 | -30.41 | -30.09 | -30.09 |
| co | fF | Output capacitance to ground without the load, set from the extracted core's output admittance | 138.6 | 140.8 | 162.1 | 164.1 | 141.5 | 145.8 | 115.8 | 129.1 | 138.4 | 141.7 |
| cgd2 | fF | x1-to-output capacitance beside the Miller branch | 109.7 | 103.4 | 105.6 | 99.92 | 108.2 | 102.5 | 113.8 | 106.6 | 110.7 | 103.8 |
| cm2 | fF | Forward transcapacitance of the second stage | 150.9 | 154.0 | 142.2 | 145.0 | 153.9 | 156.1 | 159.8 | 163.6 | 147.1 | 150.8 |
| cc | pF | Miller capacitor on each side | 1.003 | 1.003 | 1.103 | 1.103 | 1.102 | 1.102 | 0.9026 | 0.9026 | 0.9030 | 0.9030 |
| rz | kOhm | Nulling resistor in series with each Miller capacitor | 2.107 | 2.107 | 2.337 | 2.337 | 2.299 | 2.299 | 1.888 | 1.888 | 1.919 | 1.919 |
| rcd | kOhm | CM detector resistor on each side | 50.00 | 50.00 | 55.59 | 55.59 | 54.60 | 54.60 | 44.70 | 44.70 | 45.51 | 45.51 |
| ccd | fF | CM detector capacitor on each side | 106.9 | 106.9 | 117.0 | 117.0 | 116.9 | 116.9 | 96.77 | 96.77 | 96.81 | 96.81 |
| k1 | - | Gain from the output CM to the detector output | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 0.9999 |
| k2 | V/V^2 | Shift of the detector output with the square of Vod | -3.953e-07 | -3.953e-07 | -3.955e-07 | -3.955e-07 | -3.954e-07 | -3.954e-07 | -3.952e-07 | -3.952e-07 | -3.953e-07 | -3.953e-07 |
| cea | fF | Capacitance at the detector output (EA input and wiring) | 127.1 | 123.1 | 123.9 | 120.1 | 127.6 | 123.7 | 131.5 | 127.3 | 127.3 | 123.2 |
| vosea | mV | Detector output minus Vref at the operating point | -0.06739 | 0.1870 | -0.7478 | -0.5678 | 0.4689 | 0.8875 | 0.2768 | 0.5944 | -1.292 | -1.216 |
| ga | uS | Path A gain, x1 current per volt of CM error on each side | 612.6 | 629.9 | 519.6 | 532.5 | 677.2 | 696.1 | 715.9 | 738.6 | 550.7 | 564.8 |
| gb | uS | Path B gain, output current per volt of CM error on each side | -696.3 | -744.9 | -572.5 | -605.5 | -788.3 | -847.3 | -846.1 | -912.5 | -614.0 | -652.3 |
| ilima | uA | Current limit of path A | 79.16 | 79.34 | 78.64 | 79.13 | 75.62 | 75.30 | 80.57 | 80.76 | 83.41 | 83.90 |
| ilimb | uA | Current limit of path B | 87.47 | 90.88 | 84.44 | 86.93 | 84.37 | 87.89 | 92.95 | 97.06 | 91.31 | 94.53 |
| fpa | MHz | Pole of path A | 285.2 | 284.3 | 274.1 | 273.7 | 297.8 | 296.6 | 290.6 | 292.5 | 274.6 | 273.7 |
| fpb | MHz | Pole of path B | 478.2 | 480.1 | 445.9 | 450.2 | 491.0 | 492.6 | 498.7 | 503.4 | 461.1 | 464.0 |
| idd | mA | Supply current without the bias pin's | 1.611 | 1.630 | 1.625 | 1.645 | 1.542 | 1.554 | 1.606 | 1.625 | 1.701 | 1.719 |
| vib | mV | Bias pin voltage at 20 uA | 330.0 | 329.9 | 348.0 | 347.9 | 389.0 | 388.6 | 308.4 | 308.3 | 267.7 | 267.6 |
| rib | kOhm | Slope resistance of the bias pin | 3.585 | 3.587 | 4.315 | 4.315 | 3.070 | 3.088 | 3.047 | 3.050 | 4.202 | 4.201 |

The model_bandwidth row of the sign-off run holds the model's closed-loop bandwidth to
at most 15 % of the transistors at every corner and supply:

| corner | supply | model bandwidth (MHz) | transistor bandwidth (MHz) | difference (%) |
|---|---|---|---|---|
| tt_27c | 1.08 V | 176.9 | 174.0 | 1.680 |
| tt_27c | 1.32 V | 190.8 | 185.1 | 3.090 |
| ss_85c | 1.08 V | 133.8 | 132.3 | 1.160 |
| ss_85c | 1.32 V | 150.6 | 145.5 | 3.530 |
| ss_m20c | 1.08 V | 212.9 | 205.4 | 3.690 |
| ss_m20c | 1.32 V | 224.3 | 216.0 | 3.850 |
| ff_m20c | 1.08 V | 207.8 | 203.7 | 2.050 |
| ff_m20c | 1.32 V | 216.6 | 215.0 | 0.7700 |
| ff_85c | 1.08 V | 140.7 | 140.2 | 0.3300 |
| ff_85c | 1.32 V | 149.7 | 148.0 | 1.160 |

Use the model for long transients and THD sweeps at system level, within the swing over which the
THD sweep above shows it to hold. Every figure in this datasheet that comes from it says "model"
in its source.
