# tahr-fda

tahr-fda is a fully differential two-stage amplifier for IHP SG13G2 at 1.2 V. It is the ADC driver
and post-TIA gain stage of an optical receiver and runs at a closed-loop gain of 2, or 4 with the
gain4 pin high, with an rppd feedback network, and the pd pin powers it down. Its output common
mode is held at Vref (0.6 V) by a multipath CMFB loop. One
error amplifier compares the averaged outputs with Vref and splits its correction over two paths.
Path A trims the first-stage PMOS loads, gives the CM loop its DC gain and keeps the amplifier out
of the latched state that the resistive feedback invites. Path B injects current straight into the
outputs as a fast feedforward and adds pull-up when the outputs sit at ground.

```
 gp --[Rs 50]--+--[Rg]--+ inp                                   +-- outp --[500f]
   (bench)     |        |      +--------+  x1p  +--------+      |
               |        +----->| stage1 |------>| stage2 |------+--[Rf]--> inn
 gn --[Rs 50]--+--[Rg]--+ inn  |        |  x1n  |        |      +-- outn --[500f]
                        +----->|        |------>| Cc, Rz |------+--[Rf]--> inp
                               +---^----+       +---^----+      |
                                   | pa (path A)    | pcm (path B)
                               +---+----------------+---+  cms  +----------+
                  vref (bench)-|  fda_cmfb (EA, MPA,    |<------| fda_cmdet|<- senp, senn
                               |  MPB)                  |       +----------+
                               +------------------------+
 ibias (bench, 20 uA), vref, pd -> fda_bias -> nb, ncas, ncs, ntail, pb, pcas, en, off (to all)
```

The CM error is small because every current that enters the balance at x1 is copied at one
operating point. The stage-1 tail, the EA tail and the NMOS copy that sets the fixed share all run
at the EA tail's VDS: the stage-1 tail is cascoded with its gate (ntail) made from a replica of an
EA device on vref, and the fixed-share leg's cascode is such a replica itself. Every PMOS load, the
fixed-share unit and MPA sit under cascodes of one current density, so they share one VSD. The
reference's own VDS then only scales every copy alike. See notes/cm-ratio-errors.md.

The band is flat because the pole of each summing node lies far above the DM crossover instead of
being cancelled by a zero. The input pair is short (40u/0.4u) and puts only about 90 fF of gate on
its summing node, and an NMOS cascode on each drain gives back the stage-1 gain. The nulling
resistor sits just above 1/gm2, so its zero lies above the crossover too, and 74 fF across each Rf
gives the feedback factor a small lead. The closed loop then has no pole-zero doublet at any corner
(notes/summing-node-doublet.md).

## Feedback network

Each Rf is two 8 kOhm legs in parallel. In gain 4 a PMOS switch at the summing-node end of one
leg opens, so Rf doubles while Rs + Rg stays 2 kOhm and the source sees one load in both gains.
The gain counts the 50 Ohm source resistance, 6.02 dB and 12.04 dB nominal. The summing node sits
near 0.70 V, where an NMOS switch has too little VGS at 1.08 V, so the switch is a 70u/0.13u PMOS
with its gate at ground. Its body sits on the summing node in a well of its own, which removes the
body effect. The on-resistance then stays between 52 and 113 Ohm at every corner and supply, and
moves little with the summing node's CM, which would otherwise turn a CM input into Vod through
the switches' mismatch (notes/gain-switch-cmrr.md). The switched leg is drawn 74 Ohm short, the
switch's typical on-resistance, so only the spread moves the gain, by less than 0.03 dB.

Cf (124 fF) sits across the switched leg only. In gain 2 it leads the summing-node pole through
the closed switch. In gain 4 the loop, with a feedback factor of 1/5, has margin to spare, and Cf
leaves with its leg, so it puts no pole in the gain-4 response (notes/gain-switch-settling.md).

Two inverters decode the gain4 pin and drive the switch gates, high in gain 4. Two 0.3u/100u NMOS
in series with their gates on vdd pull the pin down with about 0.2 uA (149 to 456 nA over the
corners with the pin at vdd), so an open pin means gain 2. The pin draws that current from its
driver only while it is high. The pull was planned as four 0.15u/50u devices, but the kit's
generator draws a 0.15 um finger with its gate strap 0.12 um from the contacts (M1.b).

| quantity | value |
|---|---|
| Rg | 1.95 kOhm, 16u/119.8u, drawn as two 59.9 um segments |
| Rf legs | 8 kOhm, 5.6u/172.4u, and 7.93 kOhm, 5.6u/170.8u, with the switch, each drawn as two segments |
| switch | 70u/0.13u PMOS, 99 fF on the summing node when closed, 51 fF open |
| switch and wiring on a summing node, extracted | 62.7 to 68.4 fF in gain 2 |
| Cf | 124 fF across the switched leg |
| gain4 pull-down | two 0.3u/100u NMOS in series, about 0.2 uA |

The switch's on-resistance and capacitance and the pull-down's current come from single-device
ngspice runs on the kit's schematic models (the switch between 0.710 and 0.711 V with its gate at
ground, the capacitance by AC at 10 MHz at tt_27c, the pull-down with the pin at vdd), at the five
corners and both supply ends. Those scratch decks are not part of the project, and the figures are
not checked by a bench. The extracted figure is the fb bench's row on the drawn network (below).

## Power-down

pd = 1 turns off every current of the vdd pin. The bench current keeps flowing into ibias, where
an NMOS switch from ibias to nref turns the reference device xmref into a plain diode, so nb stays
at its on voltage and nothing has to recharge its 2,900 um2 of gate at wake-up. Every copy of nb
is then stopped by its cascode gate or by a series switch, and every gate and bypass node is
pulled to a rail, so no node is left to leakage.

| node | pulled to | why |
|---|---|---|
| pst, pb, pcas | vdd | the PMOS copies and cascodes off; pb high keeps the replica leg off |
| pa, pcm, x1p, x1n | vdd | MPA and MPB are diodes only through their cascodes, so path A, path B and stage 2 need pulls of their own |
| ncas, ncs, ntail | vss | the NMOS cascodes off |
| nc1, tail | vss | the pair cascodes off, and their bypass parked at a known voltage |

The series switches (2u/0.13u NMOS for each 20 uA, gate on en) stop xmst_n, xmnt_n, xmpb_n and
the EA tail, whose cascodes cannot be turned off. Always-on switches of the same density sit under
xmref and the stage-1 tail, so the copies that meet at x1 keep one VDS. Two inverters in the bias
block decode pd into en (high while running) and off (high in power-down), and two 0.5u/66u PMOS
in series with their gates at vss pull the pin up, so an open pin means powered down. The pull
draws 0.09 to 0.16 uA from the pin's driver while pd is low and nothing once it is high. The
ibias pin still takes the 20 uA bench current in power-down, at nb's on voltage (0.27 to 0.39 V
over the corners). These three figures come from `signoff sim` of the pd bench on the schematic
of the circuit of commit 0a40a0a, at every corner and both supply ends.

Two parts make the wake-up fast (notes/wake-up.md). The replica leg that sets the pair cascodes'
gate nc1 carries 18 uA into 12.3 kOhm, so nc1 recharges in about 10 ns. A 400u/2u NMOS with its
gate on nb and its drain and source on off forms a channel as off falls and takes from nb the
channel charge that the copies hand back when they leave triode, which would otherwise hold nb
about 50 mV high for a few hundred nanoseconds.

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row with its minimum, typical and
maximum over the corners, in tables for the specification's rows, gain 4, power-down and wake-up,
the datasheet's own figures (flatness, step, noise, input CM range, CM step), the load range,
start-up, the CMRR without mismatch and the supply rejection with its curve, the model
and the drawn cells, with the budgets, the macro's pins and views, the model's parameters and the
plots. `make datasheet` writes it with doc/datasheet.tcl from doc/datasheet.md.in and what the
runs wrote: each configuration's report.json, values.csv and table.md, the run folders' printed
figures and curves, the model's cards and the macro's LEF. Each row of a configuration goes to the
first table of the template whose name patterns match it, and a row that no table names lands in
a last table of further rows, so a new row needs no change to the generator. Each run is named by
the commit whose committed files have the hashes that the run recorded.

The figures below come from `signoff run signoff/tahr_fda.toml` in the .ci/run of commit 586f33f
on a clean clone, which ended SIGNOFF PASS. It simulates the drawn core and the drawn feedback
network, gain switches included, each as its C-only extraction, placed apart and joined in the
bench without the macro's own wiring between them (its table is
build/signoff/tahr_fda/spec/table.md). Each row gives its worst point over the five corners and
both supply ends, and its margin. Mismatch rows use 100 fixed-seed samples at every corner and
supply, and one balance run a sample gives all four of them. Every figure equals that of the run
of commit 579773f at the precision given here, and each THD figure moved by at most 0.01 dB with
the shorter THD window (notes/thd-window.md).
The figures of the first circuit's schematic are in doc/design_review.rst and in the history of
this file.

| figure | limit | core extracted | corner and supply | margin | status |
|---|---|---|---|---|---|
| closed-loop gain at 1 MHz, typical | 5.8 to 6.2 dB | 6.009 dB | tt_27c, 1.20 V | 0.19 dB | met |
| closed-loop gain at 1 MHz | 5.8 to 6.2 dB | 5.955 to 6.050 dB | ff_85c, 1.08 V and ss_m20c, 1.32 V | 0.15 dB | met |
| closed-loop -3 dB bandwidth | at least 80 MHz | 121.7 MHz | ss_85c, 1.08 V | 41.7 MHz | met |
| open-loop DC gain | at least 50 dB | 59.72 dB | ss_85c, 1.08 V | 9.72 dB | met |
| DM phase margin | at least 55 deg | 60.88 deg | ff_m20c, 1.32 V | 5.9 deg | met |
| CM phase margin | at least 50 deg | 58.85 deg | ff_85c, 1.32 V | 8.8 deg | met |
| recovery from VDD | at most 200 ns | 27.5 ns | ss_85c, 1.32 V | 172.5 ns | met |
| recovery from ground | at most 200 ns | 23.8 ns | ss_m20c, 1.08 V | 176.2 ns | met |
| output CM error, mean and 3 sigma | within 15 mV | -8.51 mV | ff_85c, 1.32 V | 6.5 mV | met |
| input offset, mean and 3 sigma | within 9 mV | 4.40 mV | ss_85c, 1.08 V | 4.6 mV | met |
| THD at 800 mVpp, 10 MHz | at most -50 dBc | -66.0 dBc | ss_85c, 1.08 V | 16.0 dB | met |
| THD run's output swing (own row) | 790 to 830 mVpp | 818.0 mV | ss_m20c, 1.32 V | 12.0 mV | met |
| supply power | at most 3.6 mW | 2.23 mW | tt_27c, 1.20 V | 1.37 mW | met |
| start-up CM error (own row) | at most 15 mV | 0.92 mV | ff_85c | 14.1 mV | met |
| start-up Vod (own row) | at most 20 mV | under 1 uV | ff_85c | 20 mV | met |
| -1 dB bandwidth (own row) | at least 65 MHz | 74.0 MHz | ss_85c, 1.08 V | 9.0 MHz | met |
| -1 dB bandwidth (own stretch row) | at least 80 MHz | 74.0 MHz | ss_85c, 1.08 V | -6.0 MHz | missed (stretch) |
| -0.1 dB bandwidth (own stretch row) | at least 30 MHz | 25.1 MHz | ss_85c, 1.08 V | -4.9 MHz | missed (stretch) |
| peaking (own row) | at most 0.5 dB | 0.077 dB | ff_m20c, 1.32 V | 0.42 dB | met; core and network apart; larger on the whole macro |
| 0.1 % settling, 400 mV step (own row) | at most 15 ns | 10.36 ns | ff_85c, 1.08 V | 4.64 ns | met |
| 0.1 % settling (own stretch row) | at most 10 ns | 10.36 ns | ff_85c, 1.08 V | -0.36 ns | missed (stretch) |
| step overshoot (own row) | at most 10 % | 6.58 % | ff_m20c, 1.32 V | 3.4 % | met; core and network apart; larger on the whole macro |
| recovery after the source CM rises from ground (own row) | at most 200 ns | 26.3 ns | ss_m20c, 1.08 V | 173.7 ns | met |
| recovery after a dip of the source CM to ground (own row) | at most 200 ns | 26.3 ns | ss_m20c, 1.08 V | 173.7 ns | met |
| model bandwidth against the extracted transistors | at most 15 % | 2.49 % | ff_85c, 1.32 V | 12.5 % | met |
| model THD against the transistors, 800 mVpp (own row) | at most 6 dB | 0.88 dB | ff_85c, 1.32 V | 5.12 dB | met |
| model fit, worst stage-2 current error (own row) | at most 6 % | 4.97 % (against the schematic blocks) | ss, 85 C, 1.08 V | 1.03 % | met |
| DM-to-CM at 10 MHz, every sample | at most -40 dB | -53.32 dB | ff_85c, 1.08 V | 13.3 dB | met (stretch) |
| CMRR at 10 MHz, every sample | at least 60 dB | 60.74 dB | ff_85c, 1.08 V | 0.74 dB | met (stretch) on the core and network apart; some samples of the whole macro fall under 60 dB (worst of 1000 samples, from the run of 25e9acc below) |

In gain 4 (gain4 high) the same run gives the rows below, the project's own, on the same
benches with the source drive halved where the output swing is held.

| figure, gain 4 | limit | core extracted | corner and supply | margin | status |
|---|---|---|---|---|---|
| closed-loop gain at 1 MHz | 11.84 to 12.24 dB | 11.969 to 12.049 dB | ff_85c, 1.08 V and ss_85c, 1.32 V | 0.13 dB | met |
| closed-loop -3 dB bandwidth | at least 60 MHz | 81.0 MHz | ss_85c, 1.08 V | 21.0 MHz | met |
| closed-loop -3 dB bandwidth (stretch) | at least 80 MHz | 81.0 MHz | ss_85c, 1.08 V | 1.0 MHz | met (stretch) |
| -1 dB bandwidth (stretch) | at least 40 MHz | 41.8 MHz | ss_85c, 1.08 V | 1.8 MHz | met (stretch) |
| 0.1 % settling, 400 mV step (stretch) | at most 15 ns | 16.76 ns | ss_85c, 1.08 V | -1.76 ns | missed (stretch) |
| DM phase margin | at least 55 deg | 65.57 deg | ff_m20c, 1.32 V | 10.6 deg | met |
| CM phase margin | at least 50 deg | 61.49 deg | ff_m20c, 1.32 V | 11.5 deg | met |
| THD at 800 mVpp, 10 MHz | at most -50 dBc | -62.3 dBc | ss_85c, 1.08 V | 12.3 dB | met |
| THD run's output swing | 790 to 830 mVpp | 805.9 mV | ff_85c, 1.08 V | 15.9 mV | met |
| recovery from VDD | at most 200 ns | 27.1 ns | ss_85c, 1.32 V | 172.9 ns | met |
| recovery from ground | at most 200 ns | 24.5 ns | ss_85c, 1.08 V | 175.5 ns | met |
| gain with the gain4 pin open, 12 nA of leakage from vdd | 5.8 to 6.2 dB | 5.955 to 6.050 dB | ff_85c, 1.08 V and ss_m20c, 1.32 V | 0.15 dB | met |

The drawn network cost the gain-4 rows against the schematic network of commit 0a40a0a: the -3 dB
bandwidth fell from 86.1 to 81.0 MHz, the -1 dB bandwidth from 47.9 to 41.8 MHz, and the settling
rose from 11.87 to 16.76 ns, now over its 15 ns stretch. The open switch and its wiring couple the
summing node to a node that lags the output (notes/network-layout.md).

Each new gain-4 row was seen to fail once on a broken copy at tt_27c and 1.08 V (`signoff sim`
with gain4 = 1, the 60u switch of commit 8e69f21): the switch gates on the wrong inverter gave
6.00 dB in gain 4, the network without its pull-down gave 12.00 dB with the pin open, the Miller
capacitors four times larger gave 23.4 MHz, 11.9 MHz at -1 dB and 48.3 ns, the crossed feedback
gave -180 degrees of DM margin, the swapped EA inputs gave -180 degrees of CM margin and
1000 ns from both rails, and the gain-4 THD run driven at the gain-2 amplitude gave -35.6 dBc
at 1613.6 mVpp.

The power-down rows, the project's own, come from the same run. The pd bench raises pd at 100 ns
and averages the vdd pin's current over 1.0 to 1.1 us, with the bench current on a supply of its
own. The wake bench holds power-down through the operating point and 1 us of transient, then lets
pd fall with a 400 mV differential output waiting at the inputs.

| figure | limit | core extracted | corner and supply | margin | status |
|---|---|---|---|---|---|
| vdd pin current in power-down, typical | at most 1 uA | 0.274 to 0.366 uA | tt_27c, 1.08 and 1.32 V | 0.63 uA | met |
| vdd pin current in power-down, fast and hot | at most 10 uA | 2.23 uA | ff_85c, 1.32 V | 7.77 uA | met |
| vdd pin current with pd and gain4 open | at most 1 uA | 0.267 to 0.358 uA | tt_27c, 1.08 and 1.32 V | 0.64 uA | met |
| turn-off, pd rising to 1 % of the on current | at most 100 ns | 12.0 ns | ss_85c, 1.08 V | 88.0 ns | met |
| pulled nodes from their rails, node by node (twelve rows) | at most 50 mV each | 0.86 mV (tail), 0.49 mV (x1p, x1n), under 0.4 mV for the rest | ff_85c, 1.08 V | 49.1 mV | met |
| wake-up, gain 2 | at most 200 ns | 51.8 ns | ss_m20c, 1.32 V | 148.2 ns | met |
| wake-up, gain 2 (stretch) | at most 100 ns | 51.8 ns | ss_m20c, 1.32 V | 48.2 ns | met (stretch) |
| wake-up, gain 4 | at most 200 ns | 51.4 ns | ss_m20c, 1.32 V | 148.6 ns | met |
| wake-up, gain 4 (stretch) | at most 100 ns | 51.4 ns | ss_m20c, 1.32 V | 48.6 ns | met (stretch) |
| wake-up with the outputs started at VDD, no latch | at most 200 ns | 54.7 ns | ss_m20c, 1.32 V | 145.3 ns | met |
| wake-up with the outputs started at ground, no latch | at most 200 ns | 51.4 ns | ss_m20c, 1.08 V | 148.6 ns | met |

The power-down current includes what the simulator's 1 GOhm shunts from every node to ground
draw from the nodes held at vdd. With 1 TOhm shunts a run of commit 0a40a0a gave 0.094 uA at
tt_27c and 1.32 V in place of 0.357 uA (a copy of one run folder, run by hand). The pull-up of pd draws 0.09
to 0.16 uA from the pin's driver while pd is low (pd bench, schematic), and the ibias pin takes
the 20 uA bench current in power-down at 0.27 to 0.39 V.

Each new power-down row was seen to fail once on a broken copy (`signoff sim`, schematic, tt_27c
and 1.08 V unless named): with each pull-up or pull-down left out in turn its node's row read
59.6 mV (tail) to 505 mV (x1p), without the pull-up of pcm the current was 11.2 uA at tt_27c and
29.5 uA at ff_85c, without the x1 pull-ups turn-off read 1000 ns, without the pd pull-up the
open-pin case drew 1843 uA at 1.08 V and had no operating point at 1.32 V, without the charge
dummy the wake-up took 205 ns in gain 2 and 241 ns in gain 4 (ss_85c, 1.08 V, binding and
stretch rows both missed), and with the EA inputs swapped both rail starts read 1000 ns.

The stretch rows gate nothing, and every missed one is listed in signoff/pending with its note.
The CMRR is set by the Rf to Rg ratio match, the gain switches (notes/gain-switch-cmrr.md and
the CMRR budget below) and, at ff_85c and 1.08 V, the input pair's VDS. On the core redrawn for
power-down the wiring's asymmetry between the halves added a systematic term near -79 dB, which
took the worst of 1000 samples from 60.42 to 56.51 dB, 58.52 dB with the network drawn. The
crossover of the pair tracks in the core's channel removed that term, and a 1 kOhm longer
cascode replica resistor gave the pair its saturation voltage back at ff_85c and 1.08 V: 60.74 dB
with the core and network apart (notes/cmrr-redraw.md and the section below). The two
bandwidth stretch rows are set by the spread of gm1/Cc between ss_85c and ff_m20c
(notes/flat-band-stretch.md), the 10 ns settling stretch row by the summing node's capacitance,
which grew with the gain switch (notes/gain-switch-settling.md), and the gain-4 settling stretch
row by the open switch's coupling (notes/network-layout.md). The datasheet's own
stretch rows (noise, input CM range, CM step) run in the same configuration. Of those, the output
CM overshoot after a Vref step is missed (31.0 % against 20 %, notes/cm-step-overshoot.md), and
the lowest source CM is 0.593 V at ss_m20c and 1.08 V against 0.6 V (run of 25e9acc), set by the gain switch.

The model rows compare the model with the extracted core at each point, and the fit row is the model
against its schematic blocks. The THD sweep on the model shows where the model holds: at ss_m20c and
1.08 V it is within 0.7 dB of the transistors at 400 and 800 mVpp, but 6.5 dB under them at 1200
mVpp and 22.2 dB under them at 1600 mVpp, where the transistors distort far more steeply (-60.6 and
-40.9 dBc). These figures are from `make thd-sweep` on the circuit of commit b079562. The model's
output terms are fitted over 0.3 V a side and it has no capacitance that varies with voltage.
doc/datasheet.md carries the curves.

With both leaves drawn the sign-off command labels the rows "met" and values.csv names their
netlist "configured", and each bench's cells.spice holds the core and the network "extracted by
Magic". Only the fit row, which runs the schematic blocks, reads "met on the schematic". The
mismatch rows also run on the extraction, with one mismatch draw a finger or resistor segment.

The extra crossings of `make cross` (every process, supply and temperature, and the passives at
the opposite end to the MOS devices) are recorded in notes/cross.md. On the power-down core and
the drawn network (commit 2199943) every binding row was met there in both gains, and the note
gives each row's worst point. The model's THD came within 4.06 dB of the transistors' at all 35
points once every process was fitted at three temperatures. The pd and wake benches are not part
of the cross.

### Balance, supply rejection and load range

The core's channel crosses the two tracks of each matched pair over on the axis (notes/cmrr-redraw.md),
the balance bench adds 1 V of AC on vdd to every mismatch sample, a supply bench measures the
output CM's rejection, and the loop bench runs with 1 pF and with no load on each output. The
figures below come from `signoff run signoff/tahr_fda.toml` in the .ci/run of commit 25e9acc on a
clean clone, which ended SIGNOFF PASS, with the core and network extracted apart as above; all
rows are the project's own but the CMRR row.

| figure | limit | core extracted | corner and supply | margin | status |
|---|---|---|---|---|---|
| CMRR at 10 MHz, every sample (locked stretch row) | at least 60 dB | 60.74 dB | ff_85c, 1.08 V, sample 58 | 0.74 dB | met (stretch) on the core and network apart; some samples of the whole macro fall under 60 dB |
| CMRR at 10 MHz without mismatch | at least 80 dB | 97.30 dB | ss_85c, 1.08 V | 17.3 dB | met on the core and network apart, missed on the whole macro |
| supply over Vod at 1 MHz, every sample | at least 40 dB | 56.00 dB | ss_85c, 1.08 V, sample 77 | 16.0 dB | met |
| supply over Vod at 10 MHz, every sample | at least 34 dB | 54.24 dB | ss_85c, 1.08 V, sample 25 | 20.2 dB | met; lower on the whole macro |
| supply over the output CM at 1 MHz | at least 20 dB | 37.73 dB | ss_85c, 1.08 V | 17.7 dB | met |
| supply over the output CM at 10 MHz | at least 20 dB | 22.44 dB | ss_85c, 1.08 V | 2.4 dB | met |
| DM phase margin, 1 pF per output | at least 45 deg | 55.27 deg | ff_m20c, 1.32 V | 10.3 deg | met |
| CM phase margin, 1 pF per output | at least 45 deg | 54.48 deg | ff_m20c, 1.32 V | 9.5 deg | met |
| DM phase margin, 1 pF per output, gain 4 | at least 45 deg | 61.44 deg | ff_m20c, 1.32 V | 16.4 deg | met |
| CM phase margin, 1 pF per output, gain 4 | at least 45 deg | 56.94 deg | ff_m20c, 1.32 V | 11.9 deg | met |
| DM phase margin, no load | at least 45 deg | 66.89 deg | ff_m20c, 1.08 V | 21.9 deg | met |
| CM phase margin, no load | at least 45 deg | 62.76 deg | ff_85c, 1.32 V | 17.8 deg | met |
| DM phase margin, no load, gain 4 | at least 45 deg | 69.70 deg | ff_m20c, 1.32 V | 24.7 deg | met |
| CM phase margin, no load, gain 4 | at least 45 deg | 65.58 deg | ff_85c, 1.32 V | 20.6 deg | met |

With the margins held at no load, 500 fF and 1 pF, the datasheet gives 0 to 1 pF on each output
as the load range. The bench current comes from an ideal source in the supply runs, so the
rejection is the amplifier's own; the limits come from the application (a quarter LSB of a 10-bit
ADC at 800 mVpp for 20 mV of ripple at 1 MHz or 10 mV at 10 MHz, and 2 mV of output CM).

Each new row was seen to fail once on a broken copy: the crossover_undone fault (the crossover
left out of the layout script) gives 73.8 to 78.7 dB without mismatch in the same run; with the
rejection's sign turned in the balance and supply benches the four rejection rows read -84 to -26
dB at tt_27c; with the crossed feedback the four DM margin rows at 1 pF and with no load read
-180 degrees at ff_m20c, and with the EA inputs swapped the four CM margin rows did
(notes/supply-rejection.md).

### Drawn core

| figure | value | run |
|---|---|---|
| area | 77,050 um2 | `signoff run signoff/tahr_fda_core.toml` in the .ci/run of commit 25e9acc, lvs |
| wiring capacitance | 2,785 fF in all | the same run, pex |
| x1p, x1n | 88.4 and 89.6 fF | `make paircap` at commit 25e9acc |
| outp, outn | 88.8 and 89.7 fF | same |
| inp, inn | 14.15 and 14.15 fF (11.7 and 14.1 fF before the crossover) | same |
| d1p, d1n | 33.3 and 34.9 fF (30.5 and 35.4 fF before the crossover) | same |
| pa, pcm | 65.9 and 77.5 fF | same |
| idle supply current (own row, 1.4 to 2.0 mA) | 1.786 to 1.965 mA over ss_m20c, tt_27c and ff_85c | the same configuration at commit 0a40a0a, core_idle bench on the gain-4 network in gain 2 |

The core passes the kit's KLayout DRC deck (density and antenna rules not run) and LVS (86 devices
and 11 ports). doc/tahr_fda_core.png shows it, written by `make layout-png`.

### Drawn network and macro

| figure | value | run |
|---|---|---|
| network area | 27,766 um2 (about 212 by 131 um) | `signoff run signoff/tahr_fda_fb.toml` at commit 579773f, lvs (16 devices after merging, 9 ports) |
| network wiring | 1,262 fF in all | the same run, pex |
| Rf over Rs + Rg, gain 2 (own row, 5.92 to 6.12 dB) | 5.986 to 6.055 dB | the same run, fb bench at tt_27c, ss_m20c and ff_85c |
| Rf over Rs + Rg, gain 4 (own row, 11.94 to 12.14 dB) | 12.014 to 12.055 dB | same |
| capacitance that the switch and its wiring add to a summing node, gain 2 (own row, at most 150 fF) | 62.7 to 68.4 fF | same |
| inp to sp, outn and g4, extracted | 18.3, 5.7 and 4.0 fF | a flat Magic extraction of the same layout, read by hand |
| macro area | 109,632 um2 (211.78 by 517.67 um) | `signoff run signoff/tahr_fda_macro.toml` at commit 579773f, lvs (102 devices, 10 ports) and lef |
| macro wiring | 4,232 fF in all | the same run, pex |
| closed-loop gain at 1 MHz, gain 2, whole macro (own row, 5.8 to 6.2 dB) | 5.972 to 6.041 dB | the same run, cl bench at tt_27c, ss_85c and ff_m20c, both supply ends |
| closed-loop -3 dB bandwidth, gain 2, whole macro (own row, at least 80 MHz) | 125.1 MHz at ss_85c and 1.08 V | same |

The network and the macro pass the kit's KLayout DRC deck and LVS, and signoff's LEF check finds
10 pins and no metal outside a pin or an obstruction. The network's own layout slip
(fb_rf_leg_crossed) is refused by LVS.

Each new row was seen to fail once on a broken copy (`signoff sim` at tt_27c): with the switch
gates on the wrong inverter the network's ratio rows read 12.036 dB in gain 2 and 6.018 dB in
gain 4, a switch three times wider (210 um, schematic and layout) gave 223.4 fF on the summing
node, and the macro with that gate slip and the Miller capacitors four times larger gave
12.001 dB and 22.9 MHz at 1.08 V.

signoff does not check antennas, so `make antenna` runs the kit's KLayout antenna deck
(run_drc.py with --antenna_only, one thread) on the core, the network and the macro, and fails
on a missing or incomplete report or on any violation. All three have no violation of the deck's
31 rules (make antenna at commit 579773f). The kit's density rules are not run on any cell, because
signoff runs them only on finished tiles (density = true) and the macro is placed inside a chip.
The specification asks for a script of our own for LU.b and the wide-line spacing rules. It is
not written, because signoff's DRC runs the kit's main deck with its maximal rule set, whose
latch-up rule LU.b and metal spacing rules (M1.e, M1.f and the MetalN ones) cover both.

`make symbol` netlists xschem/tahr_fda_test.sch, which places the symbol with a 50 Ohm source a
side and 500 fF loads, and runs it in ngspice on the schematic at tt and 27 C. It gives 6.014 dB
at a phase of -0.6 degrees in gain 2 and 12.031 dB at -0.8 degrees in gain 4. xschem/check.tcl
holds the gains to the closed-loop rows' limits and the phases within 90 degrees, because swapped
outputs or inputs leave the gain in dB as it is. On broken copies of the symbol the check failed:
outp and outn swapped gave 179.4 degrees, gp and gn swapped the same, and gain4 and pd swapped
gave -1.0 dB in gain 4.

## Model

model/tahr_fda.va is a Verilog-A model of the core with the ports of tahr_fda_core, so it stands in
for the core beside the product's feedback network in either gain. OpenVAF compiles it, and
ngspice loads it with `pre_osdi`. `tclsh model/card.tcl PROCESS TEMP VDD` prints its model card,
tahr_fda_here, at any process (tt, ss or ff), temperature and supply of the range:

```
tclsh model/card.tcl ss -20 1.08 > card.inc
```
```
.include card.inc
nmodel inp inn outp outn outp outn vref ibias pd vdd 0 tahr_fda_here
```

The model is a two-stage Miller amplifier written out node by node. The pair's differential
current is a tanh of the input with the tail current as its limit and a fitted third-order shape.
Stage 2 drives each output with a gm and gds that vary with the output excursion, behind one
non-dominant pole, and Cc with Rz, Cgd and the forward transcapacitances couple the nodes. The CM
detector's resistors and capacitors are real branches with a fitted second-order term, and the EA
feeds path A into x1 and path B into the outputs, each a tanh behind its own pole. The supply
current and the bias pin are carried too. The model has no noise, no mismatch, no dependence on the
bias current and no recovery from the rails beyond junction diodes at the outputs.

Power-down is a static state. With pd above half the supply the pair, stage 2 and both CM paths
carry no current, x1 is parked at vdd, the outputs are left to the network, and the vdd pin draws
the fitted power-down current. The bias pin keeps its bench current, as the transistors' does.
The wake-up and turn-off transients are not modelled, so the model answers for the settled states
only. The gain switch and its decode live in tahr_fda_fb, which the model benches place as
transistors, so one model serves both gains.

model/fit.tcl runs as the fit bench for each process (tt, ss and ff with their passives) at -20,
27 and 85 C and at both supply ends, 18 runs. It takes the operating point from the extracted
closed loop, holds x1, the outputs and cms of the schematic blocks there, and reads the
transconductances, conductances, Cc, Rz, the path gains and poles and the nonlinear terms from
differential DC sweeps and admittances. The capacitances of x1, the outputs and the inputs come
from the extracted core's own port admittances, and the non-dominant pole from the phase of its
loaded open loop. The power-down current is what the extracted closed loop draws from vdd with pd
high, less what the model's closed loop draws without it (the network, the junctions and the
simulator's node shunts). The fit writes build/model/params, one card a process, temperature and
supply (tt_m20c_1v08.inc is tt at -20 C and 1.08 V), and the rebuilt check holds model/params
equal to it, so a circuit change that moves the model fails CI until `make model` is run and
committed. notes/model-fit.md and notes/model-temperature.md record what went wrong on the way.

model/card.tcl interpolates between those fitted points. Each parameter is linear in the supply
between 1.08 and 1.32 V and linear in temperature between the two fitted temperatures around the
point. The power-down current is leakage, which grows exponentially with temperature, so it is
interpolated in its logarithm. The model benches and the THD bench's model half call it at their
own process, temperature and supply, so `make corners` runs the model at any point of the range.
The card is refused outside the fitted range (-20 to 85 C, 1.08 to 1.32 V).

The model rows below come from the .ci/run of commit 586f33f on a clean clone, which ended SIGNOFF
PASS on every configuration. Each gives its worst point.

| row (model against the extracted transistors) | limit | worst | where |
|---|---|---|---|
| closed-loop -3 dB bandwidth, gain 2, five corners and both supplies (locked) | at most 15 % | 2.49 % | ff_85c, 1.32 V |
| the same over tt, ss and ff at -20, 27 and 85 C and 1.08, 1.20 and 1.32 V (own row) | at most 15 % | 2.49 % | ff, 85 C, 1.32 V |
| closed-loop -3 dB bandwidth, gain 4, five corners and both supplies (own row) | at most 15 % | 3.31 % | ff_85c, 1.08 V |
| vdd pin current in power-down, tt_27c and ff_85c, both supplies (own row) | at most 20 % | 0.02 % | ff_85c, 1.08 V |
| THD at 800 mVpp and 10 MHz, five corners and both supplies (own row) | at most 6 dB | 0.88 dB | ff_85c, 1.32 V |

Each new model row was seen to fail once on a broken copy (`signoff sim`, scratch copies of the
project): the model's network left in gain 2 while the transistors ran in gain 4 gave 47.35 % at
tt_27c and 1.08 V, the temperature interpolation run backwards (each point taking the other end of
its interval, so that -20 and 85 C read the 27 C parameters) gave 16.63 % at ff, 85 C and 1.08 V,
and the pd pin ignored by the model gave 1830 uA against 0.263 uA at tt_27c and 1.08 V. The
tests of model/card.tcl (tests/measure_test.tcl on generated fits) failed with the supply ends
swapped.

The specification's example `make corners CORNER=ss VDD=1.08 T=-20` runs cl, ol, loop, latch, thd,
power and the model bench at ss, -20 C and 1.08 V. The process names the corner whose models and
passives it takes (ss_85c, with the slow resistors and capacitors), and the temperature and supply
override that corner's own. From a clean clone of commit 6626b7f with an empty HOME it ended with
exit 0 after 100 s on 8 cores, the layout build included, and every row judged on it was met.
The benches printed these lines (the loop lines are shortened to their margins), with the model's
figures beside the transistors' in the thd and model lines:

```
cl ss_85c temp=-20.0 vdd=1.08: vocm_mv=0.76021, gain_db=6.0439, bw=1.5126e+08, bw_mhz=151.26
cl ss_85c gain4=1 temp=-20.0 vdd=1.08: vocm_mv=1.3008, gain_db=12.038, bw=1.1365e+08, bw_mhz=113.65
cl ss_85c gain4_open=1 temp=-20.0 vdd=1.08: vocm_mv=0.76021, gain_db=6.0439, bw=1.5126e+08, bw_mhz=151.26
ol ss_85c temp=-20.0 vdd=1.08: gain_db=68.964, stage1_db=42.433
loop ss_85c temp=-20.0 vdd=1.08: ... pm_dm_deg=69.761, pm_cm_deg=66.897
loop ss_85c gain4=1 temp=-20.0 vdd=1.08: ... pm_dm_deg=70.796, pm_cm_deg=69.217
latch ss_85c temp=-20.0 vdd=1.08: from_vdd_ns=19.08, from_gnd_ns=23.75
latch ss_85c gain4=1 temp=-20.0 vdd=1.08: from_vdd_ns=20.4, from_gnd_ns=24.19
latch ss_85c temp=-20.0 vdd=1.08 wake=1: from_vdd_ns=51.99, from_gnd_ns=51.37
thd ss_85c temp=-20.0 vdd=1.08: thd_dbc=-73.25, vod_pp_mv=817.4, model_thd_dbc=-73.46, model_vod_pp_mv=817.3, thd_diff_db=0.21
power ss_85c temp=-20.0 vdd=1.08: supply_current=-0.0017858, supply_ma=1.7858, power_mw=1.9287
model ss_85c temp=-20.0 vdd=1.08: transistor_bw_mhz=151.26, model_bw_mhz=152.84, model_gain_db=6.044, bw_error_pct=1.04
model ss_85c gain4=1 temp=-20.0 vdd=1.08: transistor_bw_mhz=113.65, model_bw_mhz=115.8, model_gain_db=12.041, bw_error_pct=1.9
```

## Error budgets

Each term below is simulated alone by `make terms` (on the circuit of commit e3e6475): mismatch on
that device group only, every other device nominal, 100 fixed-seed samples at ff_m20c and 1.08 V
on the schematic (the corner of the first circuit's worst CM error). The hand figures use the
kit's Pelgrom coefficients (threshold 3.9 mV um for NMOS and 2.2 mV um for PMOS, current factor 0.5
and 0.33 percent um) and the gm and current of each device at the nominal operating point of the
same corner. These runs are not part of CI, because the extraction does not keep the instance
names that the term table uses (signoff/pending).

Output CM error. Every CM current error at x1 is absorbed by path A, so it moves Vocm by the
error over G_A = gm_EA/2, about 0.76 mS here. The terms add as variances.

| term | devices | hand sigma | simulated sigma | simulated mean |
|---|---|---|---|---|
| EA pair | xmecm, xmerf, 40u/0.4u each | 1.38 mV | 1.30 mV | 0.33 mV |
| EA tail | xmetail, 112u/2u | 0.38 mV | 0.40 mV | 0.50 mV |
| stage-1 tail and cascode replica leg | xmtail 212u/2u, xmrep_p 4u/0.5u (4 uA), xmrep, xrrep | 0.52 mV and 0.06 mV | 0.57 mV | 0.47 mV |
| fixed share and pb leg | xmfixp/n 60u/0.5u, xmpb 20u/0.5u and its NMOS copy | 1.26 mV | 1.33 mV | 0.66 mV |
| MPA against path A | xmpa, xmpac, xmpap/n, 36u/0.3u | 1.04 mV | 1.09 mV | 0.48 mV |
| bias reference | xmref, xmref_cas | about 0, it scales every copy alike | 0.0007 mV | 0.51 mV |
| the rest, mostly the ntail leg | | | 0.20 mV | 0.50 mV |
| all devices | | 2.24 mV | 2.38 mV | 0.78 mV |

The mean of every term is the nominal error (0.51 mV) plus a small second-order shift. The table
keeps the runs of commit e3e6475. `make terms` ran again at commit 6bb4231, on the power-down core
with the CM error and offset read from the balance deck. It gave 2.69 mV of CM error sigma for all
devices against 2.38 mV (the fixed share 1.47 against 1.33 mV) and 1.41 mV of offset sigma for all
devices against 1.56 mV, with every other CM error and offset term within 0.02 mV of the tables.
The cm_error row gives 2.37 mV of sigma for all devices together at this corner on the extracted
core (7.11 mV at 3 sigma). `make terms` could not run on the schematic at commits 0898a5f to 3c946c2
(notes/operating-point.md), and the datasheet gives every term of its run on the files of commit
205ef6c.

Input offset, referred through the noise gain of 3.

| term | devices | hand sigma | simulated sigma |
|---|---|---|---|
| input pair | xm1p, xm1n 40u/0.4u each, and their cascodes xm1cp, xm1cn | 1.38 mV | 1.32 mV |
| stage-1 loads and cascodes | xmfix, xmpa, xmcas, load current error 1.05 uA over gm1 = 2.32 mS | 0.45 mV | 0.48 mV |
| stage 2 | every stage-2 device, about 0.35 mV at x1 divided by the stage-1 gain | under 0.01 mV | 0.005 mV |
| feedback network | Rg, both Rf legs, the gain switches and Cf | 0.023 mV | 0.024 mV |
| all devices | | 1.45 mV | 1.56 mV |

The short pair dominates. Its 16 um2 a device give about 1 mV of threshold sigma each, and the
sign-off run gives at most 4.14 mV at 3 sigma against the 9 mV limit.

DM-to-CM conversion at 10 MHz, as the ratio |Vocm|/|Vod| in percent. The detector resistors set
it, at about a quarter of their ratio error divided by |1 + j w R C|. The magnitude of a zero-mean
error is not Gaussian, so the rms is the figure that adds up.

| term | devices | hand rms | simulated rms | simulated sigma |
|---|---|---|---|---|
| detector resistors | xrp, xrn, 0.5u/98.2u each | 0.074 to 0.11 % | 0.110 % | 0.067 % |
| detector capacitors | xcp, xcn, 150 fF each | 0.013 % | 0.012 % | 0.007 % |
| stage 2 | every stage-2 device | under 0.003 % | 0.0014 % | 0.0009 % |
| stage 1 | every stage-1 device | under 0.001 % | 0.0008 % | 0.0005 % |
| feedback network | Rf, Rg, Cf and the gain switches | under 0.001 % | 0.0002 % | 0.0001 % |
| all devices | | about the resistors | 0.104 % (-64.5 dB mean) | 0.061 % |

The lower hand figure for the detector resistors uses 1.5 percent over the square root of the
area, the higher one the kit's own mismatch of the pair, which counts its 0.5 um width harder.

CMRR at 10 MHz in gain 2, as its inverse |Vod|/|Vic| over the DM gain, in percent, so that 60 dB
is 0.1 %. A ratio mismatch e between Rf/Rg on the two sides gives an inverse CMRR of beta times
e, with beta = 1/3. The switches add a term of their own, because their drop (the leg's 12.5 uA
of DC times the on-resistance) moves with the summing node's CM, and by a different amount on
each side (notes/gain-switch-cmrr.md). The locked row asks for every one of 1000 samples, about
3.3 sigma, so the terms add as rms.

| term | devices | hand rms | simulated rms | simulated sigma |
|---|---|---|---|---|
| feedback resistors | xrgp/n 16u/119.8u, xrfp/n 5.6u/172.4u, xrsp/n 5.6u/170.8u | 0.023 % (ratio sigma 0.068 %) | 0.024 % | 0.013 % |
| gain switches | xmsp, xmsn, 70u/0.13u, body on the summing node | no hand figure | 0.019 % | 0.012 % |
| stage 1 | every stage-1 device | | 0.008 % | 0.004 % |
| stage 2 | every stage-2 device | | 0.004 % | 0.002 % |
| all devices | | | 0.032 % (70.0 dB) | 0.016 % |

The sign-off run's worst of 1000 samples was 60.42 dB (0.095 %) at ff_85c and 1.08 V at commit
e3e6475. On the core redrawn for power-down it is 56.51 dB at the same point (commit 0a40a0a),
because the wiring adds a systematic term that these schematic runs do not see, and 58.52 dB with
the network drawn as well (commit 579773f, notes/cmrr-redraw.md).

## Getting started

The project needs the sign-off command `signoff`, ngspice, OpenVAF, Magic, xschem, tclsh with
tcllib, GNU make, gawk, patch, a Python with the klayout module (PYTHON_EXE, else python3) and the
IHP SG13G2 kit under PDK_ROOT. `make datasheet` also needs gnuplot, which CI does not run.
Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. While rows are pending the run
ends SIGNOFF OPEN.

On a fresh machine with the kit and `signoff` installed:

```
apt-get install -y make tcl tcllib gawk patch gnuplot-nox    # as root, else through sudo
make typ check
```

`make check` is the test command. It runs the tests of the measurement scripts, builds the three
drawn cells, runs the antenna check and the symbol's testbench, fits the model (make fit) and then
runs `signoff run` on every configuration in signoff/, the three drawn cells' beside the
amplifier's, and fails unless every one exits with 0. CI calls it through .ci/run. Whole runs
of .ci/run on a clean clone with an empty HOME, on 8 cores:

| commit | machine | whole run | amplifier's rows | its planted faults |
|---|---|---|---|---|
| f8648e0 | an earlier one | 25 min | not kept | not kept |
| 586f33f | the one before 2026-12-26 | 1090 s | 794 s | 235 s |
| ccc9c96 | the one before 2026-12-26 | 1133 s | not kept | not kept |
| d4600a8 | 2026-12-26 | 1612 s | 1202 s | 312 s |
| 0898a5f | 2026-12-26 | 1325 s | 940 s | 290 s |
| e983368 | 2026-12-26 | 1539 s | 1081 s | 362 s |
| 205ef6c | 2026-12-26 | 1379 s | 973 s | 316 s |
| 25e9acc | 2026-12-26 | 1686 s | 1187 s | 404 s |

The machine of 2026-12-26 is slower than the one before: d4600a8 has the circuits and benches of
ccc9c96 and took 1612 s on it against 1133 s. On it the run stays over 20 minutes. The f8648e0
run came before the dc bench left and the THD windows were cut; 0898a5f names the core's inner
nodes in the operating-point guess. e983368 left the inner nodes that follow the supply out of
that guess, because their expressions stopped the schematic runs, and 205ef6c gives them back as
plain numbers chosen by the supply, with the balance bench taking its operating point from its
AC run (notes/operating-point.md). 25e9acc adds the supply run to every balance sample, the
supply bench, the loop runs at 1 pF and with no load, the balance runs without mismatch and the
crossover_undone fault. The planted faults take about five minutes because signoff
gives each fault one core and cc_four_times_model refits the model, 18 fits in series.

| target | what it runs |
|---|---|
| make typ | closed loop at typical: gain, bandwidth and output CM |
| make corners CORNER=ss VDD=1.08 T=-20 | cl, ol, loop, latch, thd, power and model at one process, supply and temperature, the model beside the transistors |
| make mc | the balance bench with 100 fixed-seed mismatch samples at typical |
| make terms | the error budget terms above, on the schematic, with the hashes of its inputs (about 3 minutes on 8 cores) |
| make cross | cl, ol, loop, latch, thd, thd4, response, step and srccm over the whole cross of notes/cross.md, in both gains, on the extracted core (about 23 minutes on 8 cores) |
| make layout | build/layout/tahr_fda_core.gds, tahr_fda_fb.gds and tahr_fda.gds from their scripts in layout/, with EXTBlock added over the rppd, and the macro's LEF build/layout/tahr_fda.lef |
| make lvs | LVS of the core, the network and the macro, by `signoff run ... --only lvs` on their configurations |
| make pex | the C-only extractions with the core's and the network's own rows, then every row of the amplifier on the extractions |
| make paircap | each matched pair's wiring capacitance, total and to vss, in the core's extraction (layout/paircap.tcl on `signoff extract`) |
| make antenna | the kit's KLayout antenna deck on the three drawn cells, reports under build/antenna |
| make symbol | the xschem testbench netlisted by xschem and run in ngspice in both gains, under build/symbol |
| make layout-png | doc/tahr_fda_core.png and doc/tahr_fda.png |
| make fit | the model's parameters from the block runs at every corner, into build/model/params |
| make model | make fit, then the parameters copied to model/params, where the model bench and CI read them |
| make thd-sweep | THD at 10 MHz on the model from 200 to 1600 mVpp at 1.08 V and every corner, with four transistor points at ss_m20c, into build/thd_sweep/thd_sweep.csv with the hashes of its inputs (about 5 minutes, most of it one long transistor run) |
| make nominal | every bench behind the datasheet's rows at tt_27c and 1.20 V, the datasheet's typical column, into build/nominal with the hashes of its inputs (about 5 minutes on 8 cores) |
| make datasheet | doc/datasheet.md and its plots, from the last sign-off runs of the four configurations (make check), make nominal, make terms, make thd-sweep, model/params and the macro's LEF; it stops when a run's inputs differ from the committed files |
| make check | everything CI runs |

`make corners` accepts the processes tt, ss and ff, a supply from 1.08 to 1.32 V and a temperature
from -20 to 85 C, and stops with an error outside them.

## Ports

| port | direction | description |
|---|---|---|
| gp, gn | input | signal inputs, through Rg into the amplifier |
| outp, outn | output | differential outputs, 500 fF sampler load each |
| vref | input | output CM reference, 0.6 V, also the reference of the bias replicas |
| ibias | input | 20 uA bias current drawn from VDD into this pin |
| gain4 | input | static gain select at CMOS levels on vdd, 1 for a gain of 4; pulled down inside by about 0.2 uA, so an open pin means gain 2 |
| pd | input | static power-down at CMOS levels on vdd, 1 for power-down; pulled up inside by about 0.1 uA, so an open pin means powered down |
| vdd, vss | supply | 1.08 to 1.32 V |

The subcircuits' port orders:

| cell | ports |
|---|---|
| tahr_fda | gp gn outp outn vref ibias gain4 pd vdd vss |
| tahr_fda_core | inp inn outp outn senp senn vref ibias pd vdd vss |
| tahr_fda_fb | gp gn inp inn outp outn gain4 vdd vss |

Every bench ties gain4 and pd to defined levels. Those with gain-4 rows drive gain4 at {gain4}
times vdd, and the cl bench can leave it open ({gain4_open} = 1) beside 12 nA of leakage from vdd.
The pd, wake and latch benches drive pd with 100 ps edges, and pd_open leaves both pins open.

## Macro

tahr_fda is one drawn cell of 211.78 by 517.67 um (109,630 um2), the core on top of the feedback
network. Inputs and gain4 leave at the bottom edge, the outputs, vref, ibias and pd at the top
edge, and the supplies at the sides. Positions are measured from the lower left corner.

| pin | layer | side | position |
|---|---|---|---|
| gp | Metal4, 0.4 um | bottom | x = 43.1 um |
| gn | Metal4, 0.4 um | bottom | x = 168.7 um |
| gain4 | Metal4, 0.2 um | bottom | x = 102.9 um |
| pd | Metal4, 0.2 um | top | x = 89.7 um |
| outp | Metal4, 0.2 um | top | x = 102.9 um |
| ibias | Metal4, 0.2 um | top | x = 103.5 um |
| outn | Metal4, 0.2 um | top | x = 107.1 um |
| vref | Metal4, 0.2 um | top | x = 112.5 um |
| vss | Metal5, 4 um bar | left | y = 135.2 to 139.2 um |
| vdd | Metal5, 4 um bar | right | y = 140.2 to 144.2 um |

| view | where |
|---|---|
| SPICE | ip/tahr_fda.spice with the block files under it |
| extracted netlist | build/extracted/tahr_fda.spice, from `signoff extract signoff/tahr_fda_macro.toml tahr_fda` |
| GDS | build/layout/tahr_fda.gds, from `make layout` |
| LEF | build/layout/tahr_fda.lef, written by Magic in `make layout` (pins and one obstruction a layer) |
| symbol | xschem/tahr_fda.sym, with its testbench xschem/tahr_fda_test.sch |

The GDS and LEF are built, never committed. doc/tahr_fda.png shows the macro, written by
`make layout-png`. xschem finds the symbol through XSCHEM_USER_LIBRARY_PATH set to the xschem/
folder, as `make symbol` does, or when started inside that folder.

![tahr_fda](doc/tahr_fda.png)

## Layout

layout/tahr_fda_core.tcl places the kit's Magic generators into one cell from a table of every
device's size and nets, which must match ip/. Rows run from the nb filter, the stage-2 sinks and the
nb charge dummy at the bottom through the mirrors, the cascode-gate leg, the NMOS cascodes with the
bias switches, the input pair, the loads and stage 2 to the EA pair, the passives (CM detector, Rz
and Cc) and the power-down decode at the top. The EA pair sits right below the detector, both
centred, so that cms stays short, and each pull sits in the row of the node that it pulls. A wiring
channel runs down the vertical axis. The p half of stage 2 (devices, sinks, cascodes, Rz and Cc)
lies to its left and the n half is mirrored to its right, so matched nets get mirrored wiring. Each
net has its own Metal3 track beside each row and one Metal4 column in the channel, assigned in the
script. The nets that move with the input CM (tail and the cascode-gate leg's) and the decode's nets
take the outermost columns.

| matched group | how it is drawn |
|---|---|
| input pair, EA pair | common centroid, each in a row of its own (ABBA ABBA), with a two-finger dummy at each end |
| tails, reference and bias legs | interleaved in four-finger units over two rows, not a two-dimensional centroid |
| stage-2 sinks | four rows of their own, halves mirrored, not interleaved with the other mirrors |
| nb charge dummy | one row below the sinks, in 20 um fingers, split over both halves |
| loads, fixed-share unit, replica source, MPA, MPB | interleaved in one PMOS row, the cascodes whole in the next row, mirrored |
| CM detector resistors | each drawn as two 49.1 um segments in series (ABBA), with a dummy segment at each end |
| taps | a substrate tap strip along every NMOS row and a 1 um n-well tap along every PMOS row, no guard rings |

The detector's split segments simulate a little high in the extraction, because each segment has
its own heads.

layout/tahr_fda_fb.tcl draws the feedback network the same way, with the p half left of a channel
and the n half mirrored to its right. Each half's Rg, Rf and switched leg are two series segments
each in one row, D A B C C B A D (Rg A, Rf B, switched leg C, 5.6 um dummies D at both ends), so
the three legs of a half share one centroid and a gradient leaves their ratio alone. The legs' ends
sit at the top of the row, next to the switch row above, and their middle nodes at the bottom, so
the summing-node and output columns are only about 25 um long. The gain switch sits right beside
the channel in a well of its own, tied at its outer end, with Cf beyond it. The gain4 pull-down and
the two inverters take two rows at the bottom, and gp, gn and gain4 leave the cell at its bottom
edge on Metal4 (notes/network-layout.md).

layout/tahr_fda.tcl reads both leaves back from their GDS, places the core 14 um above the network
on a common axis (0.9 um apart, so that no network column lands on a core column that runs into the
gap) and joins them in the gap: inp, inn, outp and outn on Metal3 jogs, vss and vdd on two 4 um
Metal5 bars from edge to edge. The sense pins are joined to the outputs just above the core, and
every port is labelled on metal at the cell boundary. layout/metal.tcl holds the via and wire
pieces that the three scripts share.

## Files

| path | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| layout/ | the Magic scripts of the core, the network and the macro, their shared wire pieces, the EXTBlock step, the antenna check and the PNG writer |
| xschem/ | the symbol of tahr_fda, its testbench and the testbench's check |
| benches/ | ngspice decks cl, ol, loop, latch, thd, power, balance, startup, srccm, pd, pd_open, wake, core_idle and fb, the datasheet decks response, step, noise, icmr and cmstep, the Tcl post scripts for latch and THD, the model's benches, the term bench and the cross, term and THD-sweep configurations |
| model/ | the Verilog-A model, its fit, the fitted parameters of every corner (generated by the fit, committed by make model) and the card interpolation between them |
| signoff/ | the locked limits copy, the amplifier's configuration, the configurations of the drawn core, the drawn network and the macro, and the pending list |
| tests/ | tests of the post scripts, the antenna report reader, the symbol check and the model card interpolation, their generated cases, and the planted faults |
| notes/ | design failures met on the way, with cause and fix, and the cross runs |
| doc/ | the review findings and what covers each, the layout picture, and the datasheet with its generator, template and plot scripts |

## Benches

Each bench is a plain deck that `signoff` runs at every corner with the corner's parameters. The
sources drive through 50 Ohm a side at a 0.75 V common mode, and each output carries 500 fF.

| bench | figures | method |
|---|---|---|
| cl | gain_db, bw_mhz | AC from the source, gain at 1 MHz and the -3 dB point, in either gain or with gain4 open |
| ol | gain_db | loop opened at the amplifier inputs by 1 kH with the drive through 1 F, network in place |
| loop | pm_dm_deg, pm_cm_deg | voltage and current injection at both outputs, antisymmetric for DM and symmetric for CM; a margin only for a loop whose phase at 1 kHz is within 30 degrees of 0 and whose gain crosses unity, -180 otherwise; run with 500 fF, 1 pF and no load on each output |
| latch | from_vdd_ns, from_gnd_ns | outputs started at a rail, 1 us window, CM within 15 mV and Vod within 20 mV to the end; with {wake} = 1, pd high through the operating point and falling 1 ns after the release |
| thd | thd_dbc, vod_pp_mv | 10 MHz at 800 mVpp for 0.45 us at steps of up to 0.2 ns, DFT of the three whole periods after the first 30 % (thd_post.tcl) |
| thd4 | thd_dbc, vod_pp_mv | the thd deck in gain 4, with the drive halved, and the transistors' figures alone |
| power | power_mw | supply current averaged over 200 ns of a transient |
| balance | vocm_err_mv, vos_mv, dmcm_db, cmrr_db, psrr_dm_1mhz_db, psrr_dm_10mhz_db | one run a mismatch sample: the operating point with both sources at the input CM (the offset over the noise gain of 3), then AC at 10 MHz with DM and then CM drive, then 1 V of AC on vdd with the sources quiet at 1 and 10 MHz (the supply over Vod), rppd mismatch included; run once more at each point without mismatch for cmrr_systematic |
| supply | psrr_cm_1mhz_db, psrr_cm_10mhz_db, psrr_cm_min_db | closed loop in gain 2 with 1 V of AC on vdd and the bench current from an ideal source, from 10 kHz to 1 GHz: the supply over the output CM at 1 and 10 MHz and its least up to 10 MHz, and the curve in supply.txt |
| startup | cm_err_mv, vod_mv | 100 ns ramp of supply, bench current, Vref and sources, state over the last 500 ns of 2 us |
| srccm | first_ns, second_ns | sources held at ground through the 100 ns supply ramp, ramped to 0.75 V at 1 us, dipped to ground and back; time after each return until the CM stays within 15 mV and Vod within 20 mV, 1000 if never |
| core_idle | idle_ma | the drawn core alone in closed loop on the product's feedback network, supply current from a transient |
| fb | ratio_db, sum_ff, ref_ff, added_ff | the network alone with its summing nodes, sources and outputs held at their closed-loop levels: Rf over Rs + Rg from the two legs' currents at 1 kHz, and the summing node's capacitance at 10 MHz less that of the kit's resistors and Cf alone |
| pd | pd_ua, off_ns, pulled_*_mv, on_ma, pull_ua, ibias_pd_ua | pd rising at 100 ns with 100 ps edges, the vdd pin's current averaged over 1.0 to 1.1 us with the bench current on its own supply, turn-off as the last fall through 1 % of the on current (1000 if never), each pulled node's distance from its rail at 1.1 us |
| pd_open | open_ua | pd and gain4 left open, vdd pin current averaged over 0.9 to 1 us of transient |
| wake | wake_ns | power-down held through the operating point and 1 us, then pd falling with 200 mV of differential drive in gain 2 (100 mV in gain 4); time until the CM stays within 15 mV of Vref and Vod within 0.1 % of its final value, 1000 if the end is off 400 mV by 10 %, off its CM or settles only in the last quarter of the 500 ns window |
| terms | one figure a budget term | the balance deck with mismatch on one device group at a time (make terms) |
| fit | fit_residual_pct | model/fit.tcl, once a process, temperature and supply: block sweeps and the extracted core's ports, parameters into build/model/params |
| model | bw_error_pct, model_bw_mhz, transistor_bw_mhz | the cl bench's closed loop on the model and on the extracted core in one deck, in either gain, with the model's card at the run's process, temperature and supply |
| model_pd | pd_error_pct, model_pd_ua, transistor_pd_ua | both closed loops powered down, each vdd pin on a supply of its own, operating point |
| thd, model half | model_thd_dbc, model_vod_pp_mv, thd_diff_db | the thd bench's post, benches/model_thd.tcl, reads the transistors' THD and then runs the same transient on the model |
| response | bw01_mhz, bw1_mhz, bw3_mhz, peak_db | closed-loop AC, first downward crossings of the 1 MHz gain less 0.1, 1 and 3 dB |
| step | settle_ns, overshoot_pct | 400 mV output step with 100 ps source edges, 0.1 % band |
| noise | onoise_1mhz_nv, onoise_10mhz_nv, onoise_uv | .noise of Vod against the differential source, integrated from 100 kHz to 10 GHz, with the sparse solver because KLU breaks .noise |
| icmr | vicm_min_v, vicm_max_v | source CM walked out from 0.75 V until the 1 MHz gain moves 0.1 dB or the output CM 15 mV |
| cmstep | cm_settle_ns, cm_overshoot_pct | 50 mV step of Vref with 100 ps edges, 1 % band |

Every bench presets the bias and the linear state, and the sign-off setup turns ngspice's
transient fallback for the operating point off, so a failed operating point stops the run. See
notes/operating-point.md.

## Planted faults

The figures are those of `signoff run` on each configuration in the .ci/run of commit 586f33f,
each the worst point of its row, and equal those of commit 579773f. Every fault that changes a
drawn block patches its file in ip/ and its layout script together and rebuilds the layout. The
cc_four_times_model fault refits the model with the changed Miller capacitors, so it keeps moving
the fitted parameters (model/params/ff_85c.inc differed first).

| fault | slip | caught by |
|---|---|---|
| ea_inputs_swapped | EA inputs swapped in the block and the layout | recover_from_gnd (1000 ns) |
| ea_inputs_swapped_loop | the same patch | pm_cm (-180 deg) |
| feedback_crossed | both Rf legs to the output that follows their input, in the network's file and its layout | pm_dm (-180 deg) |
| cc_four_times | each Miller capacitor as four 0.6 pF units, in the block and the layout | bandwidth (27.8 MHz) |
| cc_four_times_model | the same patch, with the model refitted | rebuilt (the fitted cc no longer equals the committed) |
| layout_cc_swapped | Miller capacitors wired to the other half's x1 in the layout only | lvs of the drawn core |
| fb_rf_leg_crossed | the first segment of each Rf drawn onto the other half's summing node, in the layout only | lvs of the drawn network |
| gain_switch_polarity | gain switches driven from the first inverter of the gain4 decode, in the network's file and its layout | gain4_gain (5.95 dB) |
| pcm_pullup_missing | the pull-up of pcm left out of the block and the layout, so path B stays on in power-down | pd_current (35.4 uA at tt_27c and 1.32 V) |
| crossover_undone | the pair tracks of the core's channel left on one level order, in the layout only (figure from the run of 25e9acc) | cmrr_systematic (73.8 dB at ss_85c and 1.08 V) |

## Later releases

The fourth release, a flat band and fast settling, is built: its rows are the project's own
(response_bw1, response_peak, step_settle, step_overshoot, recover_source_up and
recover_source_dip, binding at every corner and supply). The gain of 4 is built in the feedback
network with its own rows, power-down in the core with its own rows, and the network and the whole
IP are drawn as one macro with its LEF, symbol and antenna check. The model serves both gains and
power-down at every process, temperature and supply of the range, and the datasheet covers both
gains, power-down, the model over the range and the macro.
