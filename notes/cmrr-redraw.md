# CMRR after the core was redrawn for power-down

## What was seen
The locked CMRR stretch row (60 dB at 10 MHz in every sample) was met at commit e3e6475, 60.42 dB
in the worst of 1000 samples. On the core redrawn with power-down the first sign-off run gave
58.73 dB (ss_m20c, 1.32 V, 8 samples under 60 dB). The schematic with the same circuit gives
60.74 dB.

## Cause
Without mismatch the extracted core alone turns CM into DM at -79 dB (75.8 dB of CMRR at ff_85c
and 1.08 V on the first redraw, against 82.4 dB on the core of commit 0a61248 and 244 dB on the
schematic). Removing every wiring capacitor brings it back to 236 dB, so the term is the wiring's
asymmetry between the halves. Making the couplings of one matched pair at a time equal (each p
net's capacitors set to the mean of its own and its n net's) shows two terms that mostly cancel:
the summing nodes (inp 11.9 fF against inn 14.2 fF, almost all of it to vss) and the pair drains
(d1p 30.4 against d1n 34.6 fF). Swapping the columns of inp and inn moved the extra capacitance
to whichever net sat right of the axis, so it comes with the side of the channel, not with the
net. The systematic term adds to the random one of the resistors' ratio match, which alone sits
near 60 dB at the worst of 1000 samples.

## Attempts
All on the extraction, balance bench, ff_85c and 1.08 V unless named.

| attempt | CMRR without mismatch | worst sample |
|---|---|---|
| first redraw (decode nets outermost) | 75.8 dB | 58.73 dB of 1000 (sign-off run), 56.37 dB of 100 here |
| cascode-gate bypass 0.1 to 0.3 pF, so that nc1 follows the tail more closely | 75.8 dB | 56.37 dB of 100 |
| the 4 uA replica leg of commit e3e6475 put back | 75.9 dB | 55.42 dB of 100 |
| the CM-moving nets (tail, nc1, nrep, tailm, tails, etail, etm) in the outermost columns | 78.9 dB | 57.61 dB of 400 (ff_85c and ss_m20c) |
| as above, with the replica and the pulls of tail and nc1 moved from the pair's row to the cascode row | 79.3 dB | 56.51 dB of 1000, all corners |

The last is the product, with the 0.3 pF bypass kept because nc1 carries about 80 fF of wiring.
The old replica leg was not kept.

## Fix (first pass)
None yet at that point. The row is a stretch row and stays listed in signoff/pending. The repair is a channel
whose right half mirrors the left in every layer, so that a net's capacitance does not depend on
its side. That belongs to the layout work of the drawn macro, where the network and its
summing-node wiring are drawn too.

## With the network drawn
The drawn feedback network is mirrored about the same axis, and its summing nodes carry the same
wiring (93.6 fF each on the first drawing). On the sign-off run with both leaves extracted the worst
of 1000 samples is 58.52 dB at ff_85c and 1.08 V, 2 samples under 60 dB. The core's channel is not
redrawn, so the row stays listed.

Two more attempts on the core's channel, each a scratch layout extracted by `signoff extract`
(DRC and LVS passed on the first), no CMRR run:

| attempt | inp, inn | d1p, d1n | to vss (inp, inn) |
|---|---|---|---|
| the product | 11.7, 14.1 fF | 30.5, 35.4 fF | 4.45, 7.33 fF |
| every single net given a column on each side, mirrored and joined by each of its tracks (core 224.9 by 378.8 um) | 14.5, 18.1 fF | 33.9, 38.2 fF | 4.85, 9.34 fF |
| as above, with each pair's n net given its track level before the p net | 19.2, 13.9 fF | 39.8, 33.2 fF | 10.36, 4.33 fF |

So the extra capacitance does not come with the side of the channel after all but with the track
level: the two nets of a pair whose tracks overlap get two levels, and the one that is given its
level second carries about 4 fF more to vss. The earlier column swap moved both the columns and
the level order. The repair is a crossover that gives each net of a pair the lower level on one
side of the axis and the upper level on the other, which the script's level allocation cannot
draw today. The mirrored single columns were not kept.

## The crossover (release 7)
layout/tahr_fda_core.tcl now gives a pair whose two nets both reach across the axis two adjacent
levels and crosses them over in the channel: left of the axis the p net runs on the lower level
and the n net on the upper, right of it the other way round. The n net steps down on Metal3 at
the axis, and the p net steps up on Metal2 0.6 um left of it and runs under the n net's step to
0.6 um right of it. Both tracks of a crossed pair run over the pair's whole span, so that the net
whose drops lie outermost (inp and d1p in the pair's ABBA row) is not the longer one. Seven pairs
cross: inp/inn below the input pair, d1p/d1n above it, pa/pcm below the loads' row and lp/ln and
ca/cb above it, pa/pcm above the EA pair and rpm/rnm above the detector (build/layout's magic log
names them). DRC and LVS pass.

`make layout`, `signoff extract signoff/tahr_fda_core.toml tahr_fda_core` and
`tclsh layout/paircap.tcl` give each pair's wiring capacitance, total and to vss, in fF. Before
is the layout of commit 5bd21bd (and of the crossover_undone fault, whose extraction gives the
same table to the last digit); after is the crossover with the equal-length tracks.

| pair | before: p, n, n - p | to vss: p, n | after: p, n, n - p | to vss: p, n |
|---|---|---|---|---|
| inp/inn | 11.72, 14.06, +2.34 | 4.45, 7.33 | 14.15, 14.15, +0.01 | 6.30, 6.19 |
| d1p/d1n | 30.46, 35.41, +4.95 | 3.86, 6.54 | 33.29, 34.91, +1.61 | 5.79, 5.34 |
| lp/ln | 48.01, 54.28, +6.27 | 1.03, 0.05 | 52.79, 51.96, -0.84 | 0.62, 0.50 |
| ca/cb | 35.89, 35.73, -0.16 | 0.07, 0.10 | 36.67, 36.92, +0.25 | 0.09, 0.12 |
| x1p/x1n | 88.39, 89.53, +1.15 | 19.66, 8.15 | 88.40, 89.55, +1.14 | 19.66, 8.15 |
| outp/outn | 87.15, 88.07, +0.92 | 12.47, 10.35 | 88.81, 89.74, +0.92 | 14.11, 11.96 |

The first cut chose the pairs to cross by their spans (the p net's track reaching right of the
channel and the n net's left of it). The core configuration's layout_cc_swapped fault then failed
to build instead of failing LVS: with the Miller capacitors' x1 ends swapped, x1p's only drop in
the detector row lies right of the axis and its column left of it, so it was taken for a crossed
pair with no left-hand drop and the script stopped. A pair now crosses only when both of its nets
have pieces on both sides of the axis; the product's layout is the same, and the fault builds
and fails LVS again.

A first cut crossed the levels but kept each track to its own drops: inp/inn then differed by
-0.83 fF (13.55 against 12.71) and d1p/d1n by +0.74 fF, the outer net now the heavier; running
both over the whole span took inp/inn to 0.01 fF. What is left on d1p/d1n is the Metal4 column
beside each: d1p's neighbour columns carry ntail, d1n's ncas and ncs, about 2.75 fF each. x1p and
x1n differ in how their capacitance divides between vss and vdd, both quiet at the signal, which
does not move the CMRR but shows in the DM supply rejection without mismatch (about 84 to 89 dB
at 1 MHz, the same before and after).

CMRR at 10 MHz without mismatch on the extracted core and network (balance bench, `signoff sim
signoff/tahr_fda.toml balance --samples 0`):

| corner | before, 1.08 / 1.32 V | after, 1.08 / 1.32 V |
|---|---|---|
| tt_27c | 75.9 / 76.7 dB | 107.5 / 111.5 dB |
| ss_85c | 74.4 / 75.8 dB | 100.3 / 112.0 dB |
| ss_m20c | 74.6 / 75.2 dB | 102.5 / 107.7 dB |
| ff_m20c | 77.3 / 77.8 dB | 113.2 / 111.5 dB |
| ff_85c | 77.7 / 78.9 dB | 121.2 / 103.1 dB |

The cmrr_systematic row (at least 80 dB at every corner and supply) holds this term, and the
crossover_undone fault (tests/faults/crossover_undone.patch) takes it back under 80 dB at every
point.

## The random term after the crossover
The locked row still misses. On the extracted core with the crossover, 1000 samples (`signoff sim
signoff/tahr_fda.toml balance`): worst 59.03 dB at ff_85c and 1.08 V (sample 32), 59.89 dB
(sample 27) next, 2 under 60 dB, every other corner and supply at 63.0 dB or more. The same seeds
before the crossover gave 58.52 and 59.98 dB at that point, so the systematic term cost about
0.5 dB in the worst sample. The inverse CMRR of those 100 samples has an rms of 0.041 % (0.043 %
before).

Why ff_85c at 1.08 V: at that point the pair and its cascode share 0.28 V between the tail and x1
(x1 = VDD - VSG of stage 2 = 0.649 V and the tail 0.367 V in the extracted sample 32). The
schematic's operating point gives the pair 0.159 V of VDS against a saturation voltage of 0.167 V and the cascode 0.124 V against
0.164 V, both at the edge of triode; at 1.32 V they get 0.194 and 0.331 V. Sample 32 gives 62.1 dB
at 1 kHz and 59.0 dB at 10 MHz, and 61.0, 60.2 and 56.7 dB with the source CM at 0.65, 0.70 and
0.80 V: the higher the input CM, the less room the pair has. The split of the term below names
the cascodes and path A, but the attempts further down show that what sets it is the pair's own
VDS: lowering nc1 makes it worse, raising nc1 makes it better, and the cascodes' or the tail's
own impedance barely matter.

The budget terms at that point, `signoff sim benches/terms.toml terms --schematic --samples 100
--corner ff_85c --at vdd=1.08` (inverse CMRR, rms of 100 samples, schematic): feedback resistors
0.023 %, gain switches 0.019 %, stage 1 0.032 %, stage 2 0.012 %, all devices 0.040 %. A second
run with the term list of benches/terms.tcl narrowed to stage 1 and 2 (a scratch edit, not kept)
split stage 1 into the NMOS cascodes xm1cp/n 0.020 %, path A xmpap/n 0.018 %, the pair 0.005 % and
the fixed share and PMOS cascodes 0.003 % each, and stage 2 into its PMOS 0.011 %.

Attempts on the random term, each on the schematic at ff_85c and 1.08 V, 100 samples, in a scratch
copy of the project (the inverse CMRR's rms is the steadier figure; the worst of 100 moves with
the draws):

| attempt | inverse CMRR rms | worst of 100 | other rows |
|---|---|---|---|
| today's circuit (schematic) | 0.040 % | 61.18 dB | |
| ideal stage-1 tail current (diagnostic) | 0.039 % | 60.99 dB | the tail's output conductance is not the path |
| gain switches 140u/0.13u, twice as wide | 0.056 % | 55.88 dB | worse: the switch term grows with its width |
| gain switches 50u and 35u | 0.037 %, 0.035 % | 61.17, 61.03 dB | with 35u and the 23.6u replica resistor below, 0.030 % and 62.74 dB, but the lowest source CM at ss_m20c, 1.08 V at 0.640 V against the 0.6 V stretch row |
| switched leg reversed, the PMOS switch at the output end (70u) | 0.034 % | 61.14 dB | gain 6.28 dB at ss_m20c and 1.32 V against 6.2 dB |
| as above, 140u and the leg shortened by 2.4 um | 0.034 % | 61.20 dB | 0.1 % settling 1000 ns (never) at ss_m20c and 1.08 V, -0.1 dB bandwidth 20 MHz |
| stage 2 350u wide, so that x1 sits higher | 0.042 % | 60.94 dB | the cascode's VDS is not the path |
| pair cascodes 80u, twice as wide | 0.037 % | 61.22 dB | |
| replica resistor 19.6u and 17.6u (nc1 18 and 36 mV lower) | 0.052 %, 0.074 % | 58.82, 55.88 dB | the pair's VDS is the path |
| replica resistor 23.6u, 25.6u, 27.6u (nc1 18, 36, 54 mV higher) | 0.036 %, 0.036 %, 0.037 % | 62.21, 62.03, 61.47 dB | |
| 23.6u with 80u cascodes | 0.042 % | 60.18 dB | |
| path A and MPA 72u/0.6u | 0.037 % | 60.43 dB | |

At the output end the switch's VSG is the output voltage, which swings 0.4 to 0.8 V with the
signal, so the PMOS turns off at the bottom of the swing; only a switch at the summing node, a
virtual ground, keeps its on-resistance still. The narrow switches would cost the input CM range,
the wide cascodes and path A gave little, and the lower nc1 is worse: the term is the pair's own
VDS. At ff_85c and 1.08 V the pair had 0.159 V against a saturation voltage of 0.167 V and its
cascode 0.124 V against 0.164 V.

## Fix
The replica resistor xrrep goes from 21.6 to 23.6 um (11.3 to 12.3 kOhm), which lifts nc1 and
the pair's drains by about 18 mV. At ff_85c and 1.08 V (schematic) the pair now has 0.171 V
against 0.166 V and the cascode 0.112 V, in triode; at 1.32 V they have 0.209 and 0.314 V. The
extracted core with the crossover and this resistor, 1000 samples (`signoff sim
signoff/tahr_fda.toml balance`): worst 60.74 dB at ff_85c and 1.08 V (sample 58), rms of the
inverse CMRR 0.034 % at that point against 0.041 %, every other point at 62.2 dB or more; 0 of
1000 samples under 60 dB. Every other row of the amplifier's configuration on the extracted
leaves at every corner moved by little: the open-loop gain at ss_85c and 1.08 V fell from 59.7
to 58.4 dB (the cascode's smaller VDS), and the -1 dB bandwidth, 0.1 % settling, CM-step
overshoot and gain-4 settling stretch rows moved slightly the right way (75.1 MHz, 10.33 ns,
30.7 %, 16.60 ns). The margin over 60 dB is 0.7 dB in the worst of 1000 samples, thin; the row
is held in every sign-off run.
