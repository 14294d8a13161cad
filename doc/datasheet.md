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

**First stage (fda_stage1).** A short NMOS pair (40u/0.4u on each side) with an NMOS cascode on
each drain runs on an NMOS tail, which is cascoded down to the EA tail's VDS. The short pair puts
only about 90 fF of gate on each summing node, which keeps that pole far above the crossover, and
the cascode gives back the stage-1 gain. The cascode gate is a replica VGS and a 51 kOhm drop above
the tail, so it follows the tail and the pair keeps a VDS of about 0.19 V over the corners and the
input CM. A 0.5 pF cmim from the cascode gate to the tail keeps that tracking up past 10 MHz. Note
that at 1.08 V only 0.28 V remain between the tail and x1 for the pair and its cascode. The pair
gets the larger share, because a short pair near its saturation edge turns input CM into DM and
costs CMRR. Each side's PMOS load is split into a fixed share on pb and a path-A share on pa, both
under one PMOS cascode on pcas, so that every load runs at one VSD. The path-A devices are 1:1
copies of MPA in the error amplifier.

**Second stage (fda_stage2).** Each side has a PMOS common-source device (250u/0.35u) and a
cascoded 670 uA NMOS sink mirrored from nb. A path-B PMOS on pcm, a 1:1 copy of MPB, injects the
fast CM correction straight into each output. The Miller capacitor (0.6 pF cmim) sets the DM
crossover near 120 MHz. Its series rppd of 400 Ohm lies only a little above 1/gm2 (about 150 Ohm),
so the zero sits above the crossover and leaves no pole-zero doublet in the closed loop. The
-0.1 dB and -1 dB bandwidth and peaking rows below hold the flatness of the band.

**CM detector (fda_cmdet).** Two 50 kOhm rppd resistors average the sensed outputs onto cms. Each
is bypassed by 150 fF of cmim, which puts the detector's zero near 21 MHz and limits the overshoot
of the output CM after a step. The match of the two resistors sets the DM-to-CM conversion.

**CMFB error amplifier (fda_cmfb).** An NMOS pair in weak inversion compares cms with vref, and its
cascoded PMOS diode loads are MPA (on pa) and MPB (on pcm). When the output CM rises, the cms
device takes more current and turns the path-A loads further on. That lifts x1p and x1n and turns
stage 2 down. At the same time MPB carries less, so path B sources less into the outputs. Path A
gives the CM loop its DC gain and keeps the amplifier out of the latched state that the resistive
feedback invites. Path B is a fast feedforward and adds pull-up when the outputs sit at ground.

**Feedback network (tahr_fda_fb).** Rg (1.95 kOhm) and Rf (4 kOhm) are wide rppd resistors, sized
for the ratio match that the CMRR needs. A 74 fF cmim across each Rf leads the summing-node pole in
the loop. Rf and Cf put a pole in the signal gain near 540 MHz.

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

The figures of this section and the next come from two runs. Min, max, margin and status come from
`signoff run signoff/tahr_fda.toml` at commit 8ef2254, which ended SIGNOFF PASS. Typical comes from `make nominal` at commit 8ef2254 (build/nominal), which ran every bench of the datasheet at tt_27c and 1.20 V on the extraction of tahr_fda_core and the schematic of tahr_fda_fb. Both runs record a hash of every
input file, and the commit named is the one whose committed files have exactly those hashes.

Min and max run over every corner and supply of the sign-off run, and the margin is taken at the
worst point, on the side nearer the limit. Typical is the value of the nominal run. The column
beside it gives the sign-off run's tt_27c values at both supply ends, which show how much the
supply moves each row. A row without a supply sweep ran at its corner's own supply only and reads
"no sweep" there. For a mismatch row judged on every sample, min and max run over every sample and
typical is the mean of the tt_27c samples. For a row judged at mean ± 3 sigma, min and max are the
outer bounds, and typical gives the mean of the tt_27c samples ± 3 sigma.

| figure | limit | min | typical | max | unit | tt_27c at 1.08 / 1.32 V | worst at | margin | source | status |
|---|---|---|---|---|---|---|---|---|---|---|
| Closed-loop gain at 1 MHz, typical corner | 5.8 to 6.2 | 6.006 | 6.006 | 6.006 | dB | no sweep | tt_27c, 1.20 V | 0.194 | extracted core, schematic feedback network | met |
| Closed-loop gain at 1 MHz | 5.8 to 6.2 | 5.958 | 6.006 | 6.029 | dB | 5.991 / 6.007 | ff_85c, 1.08 V | 0.158 | extracted core, schematic feedback network | met |
| Closed-loop -3 dB bandwidth | at least 80 | 130.7 | 183.1 | 248.2 | MHz | 179.9 / 184.6 | ss_85c, 1.08 V | 50.7 | extracted core, schematic feedback network | met |
| Open-loop DC gain | at least 50 | 57.44 | 71.00 | 75.45 | dB | 62.56 / 72.74 | ss_85c, 1.08 V | 7.44 | extracted core, schematic feedback network | met |
| DM phase margin | at least 55 | 64.29 | 69.35 | 73.75 | deg | 69.42 / 69.36 | ff_m20c, 1.32 V | 9.29 | extracted core, schematic feedback network | met |
| CM phase margin | at least 50 | 58.87 | 62.99 | 67.05 | deg | 63.51 / 62.77 | ff_85c, 1.32 V | 8.87 | extracted core, schematic feedback network | met |
| Recovery with both outputs started at VDD | at most 200 | 9.940 | 21.62 | 27.97 | ns | 18.41 / 23.30 | ss_85c, 1.32 V | 172 | extracted core, schematic feedback network | met |
| Recovery with both outputs started at ground | at most 200 | 7.590 | 18.75 | 24.31 | ns | 19.98 / 16.32 | ss_m20c, 1.08 V | 176 | extracted core, schematic feedback network | met |
| Output CM error under mismatch | -15 to 15, mean ± 3 sigma | -8.215 | 0.03598 ± 7.25 | 7.573 | mV | 0.1834 ± 7.27 / -0.08081 ± 7.22 | ff_85c, 1.32 V | 6.79 | extracted core, schematic feedback network | met |
| Input offset under mismatch, untrimmed | -9 to 9, mean ± 3 sigma | -4.133 | -0.03104 ± 4.06 | 4.066 | mV | -0.03209 ± 4.06 / -0.03111 ± 4.06 | ss_85c, 1.32 V | 4.87 | extracted core, schematic feedback network | met |
| THD at 800 mVpp and 10 MHz | at most -50 | -88.24 | -78.77 | -66.00 | dBc | -70.69 / -82.52 | ss_85c, 1.08 V | 16.0 | extracted core, schematic feedback network | met |
| Supply power | at most 3.6 | 2.208 | 2.208 | 2.208 | mW | no sweep | tt_27c, 1.20 V | 1.39 | extracted core, schematic feedback network | met |
| Model closed-loop bandwidth against the transistors | at most 15 | 0.9100 | 2.660 | 2.800 | % | 1.650 / 1.870 | ff_85c, 1.32 V | 12.2 | model against the extracted core | met |
| DM-to-CM conversion at 10 MHz under mismatch | at most -40, every sample | -74.37 | mean -61.84 | -49.29 | dB | mean -61.78 / mean -61.88 | ff_85c, 1.08 V, sample 40 | 9.29 | extracted core, schematic feedback network | met (stretch) |
| CMRR at 10 MHz under mismatch | at least 60, every sample | 59.74 | mean 73.17 | 95.18 | dB | mean 73.25 / mean 73.23 | ss_m20c, 1.08 V, sample 4 | -0.263 | extracted core, schematic feedback network | not met (stretch) |

The sign-off command labels these rows "schematic" in its own table and values file, although the run simulated tahr_fda_core as its extraction and only tahr_fda_fb as a schematic. We read the label as covering the feedback network, so the tables say "extracted core, schematic feedback network".

The project adds rows of its own for the start-up state, the recovery after the source CM has sat
at ground, the swing of the THD run, the model's fit and the model's THD against the transistors:

| figure | limit | min | typical | max | unit | tt_27c at 1.08 / 1.32 V | worst at | margin | source | status |
|---|---|---|---|---|---|---|---|---|---|---|
| Output CM error after a supply ramp | at most 15 | 0.1776 | 0.1998 | 0.6658 | mV | no sweep | ss_m20c, 1.08 V | 14.3 | extracted core, schematic feedback network | met |
| Vod after a supply ramp | at most 20 | 2.285e-07 | 2.285e-07 | 2.905e-07 | mV | no sweep | ff_m20c, 1.32 V | 20.0 | extracted core, schematic feedback network | met |
| Recovery after the source CM rises from ground through the supply ramp | at most 200 | 0 | 13.43 | 33.68 | ns | 13.66 / 13.08 | ss_m20c, 1.08 V | 166 | extracted core, schematic feedback network | met |
| Recovery after a 1 us dip of the source CM to ground | at most 200 | 0 | 13.44 | 33.72 | ns | 13.66 / 13.08 | ss_m20c, 1.08 V | 166 | extracted core, schematic feedback network | met |
| Output swing of the THD run | 790 to 830 | 809.5 | 814.0 | 815.7 | mV | 812.4 / 814.1 | ss_m20c, 1.32 V | 14.3 | extracted core, schematic feedback network | met |
| Worst error of the model's stage-2 current against its DC sweep | at most 6 | 2.745 | 3.610 | 4.811 | % | no sweep | ss_85c, 1.08 V | 1.19 | model against the schematic blocks | met |
| Model THD at 800 mVpp and 10 MHz | at most -50 | -90.08 | -82.62 | -65.88 | dBc | -71.08 / -82.62 | ss_85c, 1.08 V | 15.9 | model | met (stretch) |
| Model THD against the transistors at 800 mVpp | at most 6 | 0.1000 | 3.850 | 1.840 | dB | 0.3900 / 0.1000 | ss_m20c, 1.32 V | 4.16 | model against the extracted core | met |

The fit is not part of the nominal run, because it rewrites the model's parameter files. The fit
row's typical is therefore the sign-off run's tt_27c fit, which spans both supply ends.

## Dynamic performance

The datasheet benches run in the same sign-off run at every corner. The -1 dB bandwidth, peaking,
settling and overshoot rows bind like those of the specification, and the -1 dB bandwidth and the
settling time have a stretch row with a tighter limit beside them. The other rows are stretch
rows, which the run prints and which gate nothing.

| figure | limit | min | typical | max | unit | tt_27c at 1.08 / 1.32 V | worst at | margin | source | status |
|---|---|---|---|---|---|---|---|---|---|---|
| -0.1 dB bandwidth | at least 30 | 22.98 | 37.70 | 83.08 | MHz | 37.13 / 37.98 | ss_85c, 1.08 V | -7.02 | extracted core, schematic feedback network | not met (stretch) |
| -1 dB bandwidth | at least 65 | 73.23 | 111.4 | 173.3 | MHz | 109.5 / 112.2 | ss_85c, 1.08 V | 8.23 | extracted core, schematic feedback network | met |
| -1 dB bandwidth, stretch limit | at least 80 | 73.23 | 111.4 | 173.3 | MHz | 109.5 / 112.2 | ss_85c, 1.08 V | -6.77 | extracted core, schematic feedback network | not met (stretch) |
| -3 dB bandwidth | at least 110 | 130.7 | 183.1 | 248.3 | MHz | 179.9 / 184.6 | ss_85c, 1.08 V | 20.7 | extracted core, schematic feedback network | met (stretch) |
| Peaking of the closed-loop response | at most 0.5 | 0 | 0 | 0 | dB | 0 / 0 | tt_27c, 1.08 V | 0.500 | extracted core, schematic feedback network | met |
| Settling to 0.1 % after a 400 mV step | at most 15 | 6.330 | 6.734 | 7.128 | ns | 6.751 / 6.706 | ff_m20c, 1.08 V | 7.87 | extracted core, schematic feedback network | met |
| Settling to 0.1 % after a 400 mV step, stretch limit | at most 10 | 6.330 | 6.734 | 7.128 | ns | 6.751 / 6.706 | ff_m20c, 1.08 V | 2.87 | extracted core, schematic feedback network | met (stretch) |
| Overshoot of a 400 mV step | at most 10 | 0.001332 | 0.9056 | 3.508 | % | 0.8724 / 0.9179 | ff_m20c, 1.32 V | 6.49 | extracted core, schematic feedback network | met |
| Output noise density at 1 MHz | at most 50 | 29.04 | 34.02 | 40.11 | nV/rtHz | 34.01 / 34.00 | ss_85c, 1.32 V | 9.89 | extracted core, schematic feedback network | met (stretch) |
| Output noise density at 10 MHz | at most 40 | 23.17 | 27.10 | 31.89 | nV/rtHz | 27.09 / 27.09 | ss_85c, 1.32 V | 8.11 | extracted core, schematic feedback network | met (stretch) |
| Integrated output noise | at most 750 | 416.1 | 458.7 | 507.5 | uV | 454.3 / 460.7 | ff_85c, 1.32 V | 243 | extracted core, schematic feedback network | met (stretch) |
| Input CM range, low end | at most 0.6 | 0.4375 | 0.4894 | 0.5509 | V | 0.4878 / 0.4901 | ss_85c, 1.08 V | 0.0491 | extracted core, schematic feedback network | met (stretch) |
| Input CM range, high end | at least 0.85 | 0.9094 | 1.153 | 1.414 | V | 0.9500 / 1.364 | ss_85c, 1.08 V | 0.0594 | extracted core, schematic feedback network | met (stretch) |
| Settling of the output CM after a 50 mV step of Vref | at most 40 | 23.09 | 28.10 | 33.73 | ns | 28.14 / 28.02 | ss_85c, 1.08 V | 6.27 | extracted core, schematic feedback network | met (stretch) |
| Overshoot of the output CM after a 50 mV step of Vref | at most 20 | 23.37 | 28.31 | 34.70 | % | 28.26 / 28.19 | ff_m20c, 1.08 V | -14.7 | extracted core, schematic feedback network | not met (stretch) |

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

At ss_m20c and 1.08 V the model does not hold above 814.6 mVpp. At 1626 mVpp it gives -63.07 dBc where the transistors give -40.85 dBc, 22 dB apart, while the model_thd_diff row allows 6 dB at 800 mVpp. Use the transistor points there.

At 800 mVpp the thd bench of the sign-off run runs the model after the transistors, with the
same drive, and compares the two:

| corner | supply | model THD (dBc) | transistor THD (dBc) | difference (dB) |
|---|---|---|---|---|
| tt_27c | 1.08 V | -71.08 | -70.69 | 0.3900 |
| tt_27c | 1.32 V | -82.62 | -82.52 | 0.1000 |
| ss_85c | 1.08 V | -65.88 | -66.00 | 0.1200 |
| ss_85c | 1.32 V | -74.27 | -73.32 | 0.9500 |
| ss_m20c | 1.08 V | -73.77 | -73.14 | 0.6300 |
| ss_m20c | 1.32 V | -90.08 | -88.24 | 1.840 |
| ff_m20c | 1.08 V | -74.40 | -73.74 | 0.6600 |
| ff_m20c | 1.32 V | -87.45 | -86.21 | 1.240 |
| ff_85c | 1.08 V | -66.39 | -66.03 | 0.3600 |
| ff_85c | 1.32 V | -73.60 | -72.12 | 1.480 |

## Matching and error budgets

![Output CM error of every mismatch sample](cm_error.png)

Output CM error of 1000 samples, 100 at each of 10 corner and supply points, extracted core, schematic feedback network, from `signoff run signoff/tahr_fda.toml` at commit 8ef2254. The
dashed lines are the specification's limits, which the cm_error row holds at mean ± 3 sigma of
each point.

No trim is used, so every offset is untrimmed. Each budget term below was simulated alone by
`make terms` on the schematic of commit 8ef2254, 100 samples at ff_m20c and 1.08 V, with mismatch on that device group only and every other device nominal. That corner
had the first circuit's worst CM error. The hand figures use the kit's Pelgrom coefficients
(threshold 3.9 mV um for NMOS and 2.2 mV um for PMOS, current factor 0.5 and 0.33 percent um) and
gm/ID from the nominal operating point. These runs are outside CI, because the extraction does not
keep the instance names that the terms use.

**Output CM error.** Every CM current error at x1 is absorbed by path A, so it moves Vocm by the
error over G_A = gm_EA/2. The terms add as variances. The nominal circuit, with no mismatch at all,
gives 0.514 mV, and every term's mean contains it.

| term | devices | hand sigma | simulated sigma | simulated mean |
|---|---|---|---|---|
| EA pair | xmecm, xmerf, 40u/0.4u each | 1.38 mV | 1.30 mV | 0.333 mV |
| EA tail | xmetail, 112u/2u | 0.38 mV | 0.397 mV | 0.500 mV |
| stage-1 tail and cascode replica leg | xmtail 212u/2u, xmrep_p 4u/0.5u (4 uA), xmrep, xrrep | 0.52 mV and 0.06 mV | 0.573 mV | 0.468 mV |
| fixed share and pb leg | xmfixp/n 60u/0.5u, xmpb 20u/0.5u and its NMOS copy | 1.26 mV | 1.34 mV | 0.655 mV |
| MPA against path A | xmpa, xmpac, xmpap/n, 36u/0.3u | 1.04 mV | 1.10 mV | 0.479 mV |
| bias reference | xmref, xmref_cas | about 0, it scales every copy alike | 6.58e-04 mV | 0.514 mV |
| the rest, mostly the ntail leg | every device that no other term names | not estimated | 0.197 mV | 0.495 mV |
| all devices | every device | 2.24 mV | 2.39 mV | 0.775 mV |

**Input offset**, referred through the noise gain of 3.

| term | devices | hand sigma | simulated sigma |
|---|---|---|---|
| input pair | xm1p, xm1n 40u/0.4u each, and their cascodes xm1cp, xm1cn | 1.38 mV | 1.32 mV |
| stage-1 loads and cascodes | xmfix, xmpa, xmcas, load current error 1.05 uA over gm1 = 2.32 mS | 0.45 mV | 0.478 mV |
| stage 2 | every stage-2 device, about 0.35 mV at x1 divided by the stage-1 gain | under 0.01 mV | 0.00455 mV |
| feedback network | Rf, Rg and Cf | 0.028 mV | 0.0299 mV |
| the rest | every device that no other term names | about 0 | 6.55e-09 mV |
| all devices | every device | 1.45 mV | 1.57 mV |

**DM-to-CM conversion** at 10 MHz, as the ratio \|Vocm\|/\|Vod\| in percent. The detector
resistors set it, at about a quarter of their ratio error divided by \|1 + j w R C\|. The magnitude
of a zero-mean error is not Gaussian, so the rms is the figure that adds up.

| term | devices | hand rms | simulated rms | simulated sigma |
|---|---|---|---|---|
| detector resistors | xrp, xrn, 0.5u/98.2u each | 0.074 to 0.11 % | 0.110 % | 0.0677 % |
| detector capacitors | xcp, xcn, 150 fF each | 0.013 % | 0.0122 % | 0.00683 % |
| stage 2 | every stage-2 device | under 0.003 % | 0.00144 % | 8.59e-04 % |
| stage 1 | every stage-1 device | under 0.001 % | 8.39e-04 % | 5.26e-04 % |
| feedback network | Rf, Rg and Cf | under 0.001 % | 2.33e-04 % | 1.28e-04 % |
| all devices | every device | about the resistors | 0.104 % (-64.5 dB mean) | 0.0610 % |

The lower hand figure for the detector resistors uses 1.5 percent over the square root of the
area, the higher one the kit's own mismatch of the pair, which counts their 0.5 um width harder.

## Layout

The core is one drawn cell, tahr_fda_core, of 60,890 um2 with 2294 fF of extracted wiring
capacitance, from `signoff run signoff/tahr_fda_core.toml` at commit 8ef2254. It passes DRC (no violation) and LVS (60 devices and 10 ports match) in that run. The kit's density and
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
At 1.20 V the project's benches take the 1.32 V card, and the typical column of the model rows
was simulated that way.

| parameter | unit | meaning | tt_27c 1.08 V | tt_27c 1.32 V | ss_85c 1.08 V | ss_85c 1.32 V | ss_m20c 1.08 V | ss_m20c 1.32 V | ff_m20c 1.08 V | ff_m20c 1.32 V | ff_85c 1.08 V | ff_85c 1.32 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gm1 | mS | Input-pair transconductance of one device at the operating point | 1.905 | 1.916 | 1.613 | 1.625 | 2.085 | 2.086 | 2.207 | 2.220 | 1.695 | 1.721 |
| itail | uA | Pair tail current, the limit of the differential current | 260.8 | 261.8 | 259.5 | 261.0 | 246.0 | 245.7 | 264.6 | 265.0 | 278.3 | 279.2 |
| h3 | - | Third-order shape of the pair, tanh(x + h3 x^3) with x = gm1 vid / itail | 0.1127 | 0.1144 | 0.1057 | 0.1090 | 0.1234 | 0.1231 | 0.1180 | 0.1210 | 0.09712 | 0.1061 |
| vos | V | Systematic input offset, the extracted core's output offset over the noise gain of 3 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cin | fF | Input capacitance of each side, set from the extracted core's input admittance | 136.7 | 138.3 | 129.9 | 133.4 | 136.9 | 138.3 | 144.8 | 144.8 | 139.0 | 140.1 |
| cgd1 | fF | Input-to-x1 capacitance | 3.296 | 1.072 | 5.105 | 1.179 | 2.765 | 0.9270 | 1.899 | 0.9719 | 3.646 | 1.222 |
| cm1 | fF | Forward transcapacitance of the pair, from its gate to its x1 current | 106.4 | 108.1 | 95.25 | 102.6 | 111.7 | 112.0 | 117.7 | 115.3 | 103.2 | 105.7 |
| g1 | uS | First-stage output conductance at x1, differential, each side | 28.04 | 10.04 | 42.69 | 10.27 | 22.98 | 8.716 | 17.53 | 10.05 | 33.81 | 12.44 |
| c1 | fF | Capacitance of x1 to ground, set from the extracted core's transadmittance at 10 MHz | 717.3 | 696.5 | 712.4 | 679.4 | 710.8 | 694.1 | 726.6 | 715.8 | 725.2 | 705.8 |
| vsg2 | mV | VDD minus x1 at the operating point | 502.2 | 499.0 | 525.8 | 522.8 | 561.9 | 558.2 | 468.2 | 464.9 | 428.7 | 425.5 |
| i1q | nA | Current that the blocks leave at x1 at the operating point | -35.17 | -48.05 | -33.88 | -46.44 | -32.73 | -44.68 | -36.64 | -49.78 | -38.86 | -52.28 |
| gm2 | mS | Second-stage transconductance | 6.696 | 6.793 | 6.080 | 6.170 | 7.117 | 7.202 | 7.321 | 7.427 | 6.364 | 6.450 |
| fnd | GHz | Non-dominant pole of the second-stage drive, set from the extracted open loop's phase at 158 MHz | 6.173 | 6.278 | 5.796 | 5.682 | 6.395 | 6.802 | 6.380 | 6.720 | 5.433 | 5.730 |
| kq | A/V^2 | Second-order term of the second-stage drive in the x1 excursion | 0.02494 | 0.02419 | 0.02035 | 0.01891 | 0.02855 | 0.02824 | 0.02989 | 0.02962 | 0.02163 | 0.02026 |
| a1 | 1/V | First-order change of gm2 with the output excursion | -0.2355 | -0.1323 | -0.2321 | -0.1208 | -0.2471 | -0.1444 | -0.2458 | -0.1446 | -0.2288 | -0.1212 |
| a2 | 1/V^2 | Second-order change of gm2 with the output excursion | -0.3287 | -0.08304 | -0.3762 | -0.07953 | -0.3153 | -0.08932 | -0.3074 | -0.08763 | -0.3598 | -0.07732 |
| gds2 | uS | Second-stage output conductance | 154.3 | 112.0 | 142.6 | 103.5 | 166.2 | 119.9 | 167.7 | 121.7 | 145.5 | 105.8 |
| b1 | 1/V | First-order change of gds2 with the output excursion | 0.9897 | 0.2620 | 0.9575 | -0.08625 | 0.9767 | 0.3908 | 0.9643 | 0.3762 | 0.8738 | -0.1805 |
| b2 | 1/V^2 | Second-order change of gds2 with the output excursion | 2.347 | 1.164 | 3.546 | 2.395 | 1.860 | 0.7105 | 1.866 | 0.7505 | 3.738 | 2.699 |
| voq | mV | Output voltage at the operating point | 600.3 | 600.1 | 599.8 | 599.4 | 600.7 | 600.6 | 600.6 | 600.5 | 599.8 | 599.4 |
| i2q | uA | Output current at the operating point, which the feedback network takes | -28.87 | -28.93 | -26.74 | -26.82 | -27.18 | -27.24 | -31.44 | -31.48 | -30.78 | -30.86 |
| co | fF | Output capacitance to ground without the load, set from the extracted core's output admittance | 168.1 | 166.0 | 184.8 | 180.5 | 164.8 | 163.4 | 153.3 | 154.1 | 167.0 | 169.3 |
| cgd2 | fF | x1-to-output capacitance beside the Miller branch | 99.79 | 93.50 | 94.69 | 89.42 | 96.73 | 91.53 | 111.2 | 101.4 | 123.0 | 106.9 |
| cm2 | fF | Forward transcapacitance of the second stage | 73.57 | 77.23 | 70.58 | 73.39 | 77.60 | 80.00 | 70.44 | 77.38 | 48.65 | 62.07 |
| cc | fF | Miller capacitor on each side | 601.4 | 602.0 | 663.0 | 663.1 | 663.0 | 663.0 | 533.7 | 536.9 | 519.3 | 529.1 |
| rz | Ohm | Nulling resistor in series with each Miller capacitor | 425.7 | 424.8 | 465.2 | 465.0 | 460.6 | 460.5 | 397.4 | 392.4 | 423.6 | 407.7 |
| rcd | kOhm | CM detector resistor on each side | 50.00 | 50.00 | 55.59 | 55.59 | 54.60 | 54.60 | 44.70 | 44.70 | 45.51 | 45.51 |
| ccd | fF | CM detector capacitor on each side | 156.3 | 156.3 | 171.3 | 171.3 | 171.3 | 171.3 | 141.3 | 141.3 | 141.3 | 141.3 |
| k1 | - | Gain from the output CM to the detector output | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 0.9999 |
| k2 | V/V^2 | Shift of the detector output with the square of Vod | -3.953e-07 | -3.953e-07 | -3.955e-07 | -3.955e-07 | -3.954e-07 | -3.954e-07 | -3.951e-07 | -3.952e-07 | -3.953e-07 | -3.953e-07 |
| cea | fF | Capacitance at the detector output (EA input and wiring) | 126.5 | 122.5 | 123.2 | 119.4 | 127.0 | 123.1 | 130.8 | 126.6 | 126.6 | 122.5 |
| vosea | uV | Detector output minus Vref at the operating point | 134.0 | -125.9 | -411.6 | -826.2 | 435.6 | 335.8 | 411.7 | 279.5 | -385.0 | -779.2 |
| ga | uS | Path A gain, x1 current per volt of CM error on each side | 613.0 | 630.0 | 519.9 | 532.6 | 677.5 | 696.0 | 716.5 | 738.8 | 551.5 | 565.3 |
| gb | uS | Path B gain, output current per volt of CM error on each side | -696.1 | -745.2 | -572.2 | -605.7 | -788.3 | -848.1 | -845.8 | -913.1 | -613.3 | -652.0 |
| ilima | uA | Current limit of path A | 79.20 | 79.39 | 78.74 | 79.11 | 75.62 | 75.37 | 80.71 | 80.78 | 83.47 | 83.94 |
| ilimb | uA | Current limit of path B | 87.42 | 90.84 | 84.46 | 86.95 | 84.34 | 87.81 | 92.86 | 97.00 | 91.29 | 94.62 |
| fpa | MHz | Pole of path A | 284.8 | 283.3 | 273.8 | 272.8 | 297.2 | 295.3 | 290.3 | 291.6 | 274.5 | 273.1 |
| fpb | MHz | Pole of path B | 477.5 | 480.2 | 445.2 | 450.3 | 490.5 | 493.0 | 498.0 | 503.3 | 459.5 | 462.9 |
| idd | mA | Supply current without the bias pin's | 1.809 | 1.829 | 1.826 | 1.847 | 1.732 | 1.744 | 1.802 | 1.822 | 1.912 | 1.931 |
| vib | mV | Bias pin voltage at 20 uA | 330.0 | 329.9 | 347.9 | 347.9 | 389.0 | 388.6 | 308.4 | 308.3 | 267.6 | 267.6 |
| rib | kOhm | Slope resistance of the bias pin | 3.585 | 3.587 | 4.315 | 4.315 | 3.070 | 3.088 | 3.047 | 3.050 | 4.202 | 4.201 |

The model_bandwidth row of the sign-off run holds the model's closed-loop bandwidth to
at most 15 % of the transistors at every corner and supply:

| corner | supply | model bandwidth (MHz) | transistor bandwidth (MHz) | difference (%) |
|---|---|---|---|---|
| tt_27c | 1.08 V | 182.8 | 179.9 | 1.650 |
| tt_27c | 1.32 V | 188.0 | 184.6 | 1.870 |
| ss_85c | 1.08 V | 132.4 | 130.7 | 1.300 |
| ss_85c | 1.32 V | 136.9 | 135.0 | 1.380 |
| ss_m20c | 1.08 V | 168.5 | 167.0 | 0.9100 |
| ss_m20c | 1.32 V | 171.2 | 169.3 | 1.130 |
| ff_m20c | 1.08 V | 248.4 | 242.5 | 2.440 |
| ff_m20c | 1.32 V | 255.1 | 248.2 | 2.740 |
| ff_85c | 1.08 V | 190.6 | 186.0 | 2.450 |
| ff_85c | 1.32 V | 199.7 | 194.3 | 2.800 |

Use the model for long transients and THD sweeps at system level, within the swing over which the
THD sweep above shows it to hold. Every figure in this datasheet that comes from it says "model"
in its source.
