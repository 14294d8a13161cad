# tahr-fda

tahr-fda is a fully differential two-stage amplifier for IHP SG13G2 at 1.2 V. It is the ADC driver
and post-TIA gain stage of an optical receiver and runs at a closed-loop gain of 2 with an rppd
feedback network. Its output common mode is held at Vref (0.6 V) by a multipath CMFB loop. One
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
 ibias (bench, 20 uA), vref -> fda_bias -> nb, ncas, ncs, ntail, pb, pcas (to every block)
```

The CM error is small because every current that enters the balance at x1 is copied at one
operating point. The stage-1 tail, the EA tail and the NMOS copy that sets the fixed share all run
at the EA tail's VDS: the stage-1 tail is cascoded with its gate (ntail) made from a replica of an
EA device on vref, and the fixed-share leg's cascode is such a replica itself. Every PMOS load, the
fixed-share unit and MPA sit under cascodes of one current density, so they share one VSD. The
reference's own VDS then only scales every copy alike. See notes/cm-ratio-errors.md.

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every row with its minimum, typical and
maximum over the corners, the datasheet's own figures (flatness, step, noise, input CM range, CM
step), the budgets, the model's parameters and the plots. `make datasheet` writes it from the last
sign-off runs.

The extracted figures come from `signoff run signoff/tahr_fda.toml` at commit b34d104, which
simulates the drawn core as its C-only extraction (build/signoff/tahr_fda/spec/table.md) with the
feedback network as a schematic. The model's rows and the extracted figures beside them come from
the same run at commit 9826a91. That run gave every other row's figure below again, except the
recovery times, which moved by 0.2 ns at most when the latch bench's time step was capped at
2 ns (24.9 and 24.7 ns). The schematic figures come from `signoff sim` on the same blocks
with estimated wire loads at commit 3d389ba, before the layout key was set. Each row gives its worst
point over the five corners and both supply ends, and the margin of the extracted figure. Mismatch
rows use 100 fixed-seed samples at every corner and supply.

| figure | specification | schematic | extracted | corner and supply | margin | status |
|---|---|---|---|---|---|---|
| closed-loop gain at 1 MHz, typical | 5.8 to 6.2 dB | 5.959 dB | 5.959 dB | tt_27c, 1.20 V | 0.16 dB | met |
| closed-loop gain at 1 MHz | 5.8 to 6.2 dB | 5.911 dB | 5.911 dB | ff_85c, 1.08 V | 0.11 dB | met |
| closed-loop -3 dB bandwidth | at least 80 MHz | 132.1 MHz | 132.3 MHz | ss_85c, 1.08 V | 52.3 MHz | met |
| open-loop DC gain | at least 50 dB | 52.25 dB | 52.24 dB | ff_85c, 1.08 V | 2.24 dB | met |
| DM phase margin | at least 55 deg | 61.05 deg | 60.11 deg | ff_m20c, 1.32 V | 5.1 deg | met |
| CM phase margin | at least 50 deg | 87.85 deg | 83.56 deg | ff_85c, 1.08 V | 33.6 deg | met |
| recovery from VDD | at most 200 ns | 22.8 ns | 25.1 ns | ss_85c, 1.32 V | 174.9 ns | met |
| recovery from ground | at most 200 ns | 22.1 ns | 24.5 ns | ff_85c, 1.32 V | 175.5 ns | met |
| output CM error, mean and 3 sigma | within 15 mV | 8.86 mV | 7.68 mV | ff_85c, 1.08 V | 7.3 mV | met |
| input offset, mean and 3 sigma | within 9 mV | 2.61 mV | 2.28 mV | ss_85c, 1.32 V | 6.7 mV | met |
| THD at 800 mVpp, 10 MHz | at most -50 dBc | -62.31 dBc | -62.13 dBc | ff_85c, 1.08 V | 12.1 dB | met |
| THD run's output swing (own row) | 790 to 830 mVpp | 800.1 mV | 800.5 mV | ss_85c, 1.08 V | 10.5 mV | met |
| supply power | at most 3.6 mW | 1.98 mW | 1.97 mW | tt_27c, 1.20 V | 1.63 mW | met |
| start-up CM error (own row) | at most 15 mV | 1.07 mV | 1.02 mV | ff_85c | 14.0 mV | met |
| start-up Vod (own row) | at most 20 mV | under 1 uV | under 1 uV | ff_85c | 20 mV | met |
| model bandwidth against the extracted transistors | at most 15 % | | 3.85 % (model 224.4 MHz, transistors 216.0 MHz) | ss_m20c, 1.32 V | 11.15 % | met |
| model THD against the transistors, 800 mVpp (own row) | at most 6 dB | | 4.06 dB (model -87.17, transistors -83.11 dBc) | ss_m20c, 1.32 V | 1.94 dB | met |
| model fit, worst stage-2 current error (own row) | at most 6 % | 4.46 % | | ss_85c | 1.54 % | met |
| DM-to-CM at 10 MHz, every sample | at most -40 dB | -51.09 dB | -50.35 dB | ff_85c, 1.32 V | 10.3 dB | met (stretch) |
| CMRR at 10 MHz, every sample | at least 60 dB | 61.67 dB | 61.08 dB | ss_85c, 1.32 V | 1.08 dB | met (stretch) |

The model rows compare the model with the extracted core at each point, and the fit row is the
model against its schematic blocks. The THD sweep on the model (`make thd-sweep`) shows where the
model holds: at ss_m20c and 1.08 V it is within 1.5 dB of the transistors at 400 and 800 mVpp, but
7.5 dB under them at 1200 mVpp and 29 dB under them at 1600 mVpp, where the transistors distort
far more steeply (-58.0 and -37.8 dBc). The model's output terms are fitted over 0.3 V a side and
it has no capacitance that varies with voltage. doc/datasheet.md carries the curves.

The sign-off command labels every row of this configuration "met on the schematic", also in
values.csv, although each bench's cells.spice holds the core "extracted by Magic". We read the
label as covering the feedback network, which stays a schematic cell in every bench. The mismatch
rows also run on the extraction, with one mismatch draw a finger.

The extra crossings of `make cross` (every process, supply and temperature, and the passives at
the opposite end to the MOS devices) are recorded in notes/cross.md. Every row is met there, and
the lowest margin is an open-loop gain of 51.55 dB with slow MOS and low-sheet passives.

### Drawn core

| figure | value | run |
|---|---|---|
| area | 51,490 um2 (about 230 by 224 um) | `signoff run signoff/tahr_fda_core.toml`, lvs |
| wiring capacitance | 2,051 fF in all, most of it on vss (1,143 fF) and nb (702 fF) | same run, pex |
| x1p, x1n | 92.1 and 97.5 fF | summed from the same extraction |
| outp, outn | 72.0 and 71.9 fF | same |
| pa, pcm, cms | 58.4, 88.6 and 48.0 fF | same |
| idle supply current (own row, 1.4 to 2.0 mA) | 1.562 to 1.739 mA over tt_27c, ss_m20c and ff_85c | same run, core_idle bench |

The core passes the kit's KLayout DRC deck (density and antenna rules not run) and LVS (54 devices
and 10 ports). doc/tahr_fda_core.png shows it, written by `make layout-png`.

## Model

model/tahr_fda.va is a Verilog-A model of the core with the ports of tahr_fda_core, so it can stand
in for the core beside the product's feedback network. OpenVAF compiles it, and ngspice loads it
with `pre_osdi`. Each corner has its parameters in model/params/CORNER.inc as two model cards,
tahr_fda_1v08 and tahr_fda_1v32, one for each supply end:

```
.include model/params/tt_27c.inc
nmodel inp inn outp outn outp outn vref ibias vdd 0 tahr_fda_1v08
```

The model is a two-stage Miller amplifier written out node by node. The pair's differential
current is a tanh of the input with the tail current as its limit and a fitted third-order shape.
Stage 2 drives each output with a gm and gds that vary with the output excursion, behind one
non-dominant pole, and Cc with Rz, Cgd and the forward transcapacitances couple the nodes. The CM
detector's resistors and capacitors are real branches with a fitted second-order term, and the EA
feeds path A into x1 and path B into the outputs, each a tanh behind its own pole. The supply
current and the bias pin are carried too. The model has no noise, no mismatch, no dependence on the
bias current and no recovery from the rails beyond junction diodes at the outputs.

model/fit.tcl runs as the fit bench at every corner. It takes the operating point from the
extracted closed loop, holds x1, the outputs and cms of the schematic blocks there, and reads the
transconductances, conductances, Cc, Rz, the path gains and poles and the nonlinear terms from
differential DC sweeps and admittances. The capacitances of x1, the outputs and the inputs come from
the extracted core's own port admittances, and the non-dominant pole from the phase of its loaded
open loop. The fit writes build/model/params, and the rebuilt check holds model/params equal to
it, so a circuit change that moves the model fails CI until `make model` is run and committed.
notes/model-fit.md records what went wrong on the way.

## Error budgets

Each term below is simulated alone by `make terms` (on the circuit of commit b34d104): mismatch on that device group only, every
other device nominal, 100 fixed-seed samples at ff_m20c and 1.08 V on the schematic (the corner of
the first circuit's worst CM error). The hand figures use the kit's Pelgrom coefficients (threshold
3.9 mV um for NMOS and 2.2 mV um for PMOS, current factor 0.5 and 0.33 percent um) and gm/ID from
the nominal operating point. These runs are not part of CI, because the extraction does not keep
the instance names that the term table uses (signoff/pending).

Output CM error. Every CM current error at x1 is absorbed by path A, so it moves Vocm by the
error over G_A = gm_EA/2, about 0.76 mS here. The terms add as variances.

| term | devices | hand sigma | simulated sigma | simulated mean |
|---|---|---|---|---|
| EA pair | xmecm, xmerf, 40u/0.4u each | 1.38 mV | 1.30 mV | 0.20 mV |
| EA tail | xmetail, 112u/2u | 0.38 mV | 0.40 mV | 0.37 mV |
| stage-1 tail | xmtail, 208u/2u | 0.52 mV | 0.54 mV | 0.40 mV |
| fixed share and pb leg | xmfixp/n 60u/0.5u, xmpb 20u/0.5u and its NMOS copy | 1.26 mV | 1.30 mV | 0.52 mV |
| MPA against path A | xmpa, xmpac, xmpap/n, 36u/0.3u | 1.04 mV | 1.09 mV | 0.35 mV |
| bias reference | xmref, xmref_cas | about 0, it scales every copy alike | 0.008 mV | 0.38 mV |
| the rest, mostly the ntail leg | | | 0.21 mV | 0.37 mV |
| all devices | | 2.23 mV | 2.35 mV | 0.37 mV |

The mean of every term is the nominal error (0.38 mV) plus a small second-order shift. The dc
bench's cm_error row gives the same 2.35 mV sigma for all devices together.

Input offset, referred through the noise gain of 3.

| term | devices | hand sigma | simulated sigma |
|---|---|---|---|
| input pair | xm1p, xm1n, 80u/2u each | 0.44 mV | 0.41 mV |
| stage-1 loads and cascodes | xmfix, xmpa, xmcas | 0.56 mV | 0.56 mV |
| stage 2 | every stage-2 device, divided by the stage-1 gain of about 27 | 0.015 mV | 0.016 mV |
| feedback network | Rf and Rg | 0.028 mV | 0.030 mV |
| all devices | | 0.72 mV | 0.75 mV |

DM-to-CM conversion at 10 MHz, as the ratio |Vocm|/|Vod| in percent. The detector resistors set
it, at about a quarter of their ratio error divided by |1 + j w R C|. The magnitude of a zero-mean
error is not Gaussian, so the rms is the figure that adds up.

| term | devices | hand rms | simulated rms | simulated sigma |
|---|---|---|---|---|
| detector resistors | xrp, xrn, 0.5u/98.2u each | 0.074 to 0.11 % | 0.113 % | 0.070 % |
| detector capacitors | xcp, xcn | 0.011 % | 0.010 % | 0.006 % |
| stage 2 | every stage-2 device | under 0.003 % | 0.0022 % | 0.0010 % |
| stage 1 | every stage-1 device | under 0.001 % | 0.0006 % | 0.0003 % |
| feedback network | Rf and Rg | under 0.001 % | 0.0002 % | 0.0001 % |
| all devices | | about the resistors | 0.088 % (-65.3 dB mean) | 0.051 % |

The lower hand figure for the detector resistors uses 1.5 percent over the square root of the
area, the higher one the kit's own mismatch of the pair, which counts its 0.5 um width harder.

## Getting started

The project needs the sign-off command `signoff`, ngspice, OpenVAF, Magic, tclsh with tcllib, GNU
make, gawk, patch, a Python with the klayout module (PYTHON_EXE, else python3) and the IHP SG13G2
kit under PDK_ROOT. `make datasheet` also needs gnuplot, which CI does not run.
Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. While rows are pending the run
ends SIGNOFF OPEN.

On a fresh machine with the kit and `signoff` installed:

```
sudo apt-get install -y make tcl tcllib gawk patch gnuplot-nox
make typ check
```

`make check` is the test command. It runs the tests of the measurement scripts, builds the drawn
core, fits the model (make fit) and then runs `signoff run` on every configuration in signoff/. CI
calls it through .ci/run, and a whole run of .ci/run on a clean clone of commit b456af7 took 17
minutes on 8 cores.

| target | what it runs |
|---|---|
| make typ | closed loop at typical: gain, bandwidth and output CM |
| make corners CORNER=ss VDD=1.08 T=-20 | cl, ol, loop, latch, thd and power at one process, supply and temperature |
| make mc | dc and balance benches with 100 fixed-seed mismatch samples at typical |
| make terms | the error budget terms above, on the schematic (about 65 s on 8 cores) |
| make cross | cl, ol, loop, latch and thd over the whole cross of notes/cross.md (about 11 minutes on 8 cores on the extracted core) |
| make layout | build/layout/tahr_fda_core.gds from layout/tahr_fda_core.tcl, with EXTBlock added over the rppd |
| make lvs | LVS of the drawn core against its schematic, by `signoff run signoff/tahr_fda_core.toml --only lvs` |
| make pex | the C-only extraction with the core's own row, then every row of the amplifier on the extraction |
| make layout-png | doc/tahr_fda_core.png |
| make fit | the model's parameters from the block runs at every corner, into build/model/params |
| make model | make fit, then the parameters copied to model/params, where the model bench and CI read them |
| make thd-sweep | THD at 10 MHz on the model from 200 to 1600 mVpp at 1.08 V and every corner, with four transistor points at ss_m20c, into build/thd_sweep/thd_sweep.csv (about 9 minutes on 3 jobs) |
| make datasheet | doc/datasheet.md and its plots, from the last sign-off runs, make terms, model/params and make thd-sweep |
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
| vdd, vss | supply | 1.08 to 1.32 V |

## Layout

layout/tahr_fda_core.tcl places the kit's Magic generators into one cell from a table of every
device's size and nets, which must match ip/. Rows run from the nb filter and the stage-2 sinks at
the bottom through the mirrors, the pairs, the loads and stage 2 to the passives at the top. A
wiring channel runs down the vertical axis. The p half of stage 2 (devices, sinks, cascodes, Rz
and Cc) lies to its left and the n half is mirrored to its right, so matched nets get mirrored
wiring. Each net has its own Metal3 track beside each row and one Metal4 column in the channel,
assigned in the script.

| matched group | how it is drawn |
|---|---|
| input pair, EA pair | common centroid in one row (ABBA ABBA) with a two-finger dummy at each end |
| tails, reference and bias legs | interleaved in four-finger units over two rows, not a two-dimensional centroid |
| stage-2 sinks | four rows of their own, halves mirrored, not interleaved with the other mirrors |
| loads, fixed-share unit, MPA, MPB | interleaved in one PMOS row, the cascodes whole in the next row, mirrored |
| CM detector resistors | each drawn as two 49.1 um segments in series (ABBA), with a dummy segment at each end |
| taps | a substrate tap strip along every NMOS row and a 1 um n-well tap along every PMOS row, no guard rings |

The detector's split segments simulate a little high in the extraction, because each segment has
its own heads.

## Files

| path | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| layout/ | the Magic script of the core, the EXTBlock step and the PNG writer |
| benches/ | ngspice decks cl, ol, loop, latch, dc, thd, power, balance, startup and core_idle, the datasheet decks response, step, noise, icmr and cmstep, the Tcl post scripts for latch and THD, the model's benches, the term bench and the cross, term and THD-sweep configurations |
| model/ | the Verilog-A model, its fit and the fitted parameters of every corner (generated by the fit, committed by make model) |
| signoff/ | the locked limits copy, the amplifier's configuration, the drawn core's configuration and the pending list |
| tests/ | tests of the post scripts, their generated cases and the planted faults |
| notes/ | design failures met on the way, with cause and fix, and the cross runs |
| doc/ | the review findings and what covers each, the layout picture, and the datasheet with its generator, template and plot scripts |

## Benches

Each bench is a plain deck that `signoff` runs at every corner with the corner's parameters. The
sources drive through 50 Ohm a side at a 0.75 V common mode, and each output carries 500 fF.

| bench | figures | method |
|---|---|---|
| cl | gain_db, bw_mhz | AC from the source, gain at 1 MHz and the -3 dB point |
| ol | gain_db | loop opened at the amplifier inputs by 1 kH with the drive through 1 F, network in place |
| loop | pm_dm_deg, pm_cm_deg | voltage and current injection at both outputs, antisymmetric for DM and symmetric for CM; a margin only for a loop whose phase at 1 kHz is within 30 degrees of 0 and whose gain crosses unity, -180 otherwise |
| latch | from_vdd_ns, from_gnd_ns | outputs started at a rail, 1 us window, CM within 15 mV and Vod within 20 mV to the end |
| dc | vocm_err_mv, vos_mv | operating point, offset over the noise gain of 3 |
| thd | thd_dbc, vod_pp_mv | 10 MHz at 800 mVpp, DFT of whole settled periods (thd_post.tcl) |
| power | power_mw | supply current averaged over 200 ns of a transient |
| balance | dmcm_db, cmrr_db | AC at 10 MHz with DM and then CM drive, rppd mismatch included |
| startup | cm_err_mv, vod_mv | 100 ns ramp of supply, bench current, Vref and sources, state over the last 500 ns of 2 us |
| core_idle | idle_ma | the drawn core alone in closed loop on the product's feedback network, supply current from a transient |
| terms | one figure a budget term | the dc and balance decks with mismatch on one device group at a time (make terms) |
| fit | fit_residual_pct | model/fit.tcl, once a corner for both supply ends: block sweeps and the extracted core's ports, parameters into build/model/params |
| model | bw_error_pct, model_bw_mhz, transistor_bw_mhz | the cl bench's closed loop on the model and on the extracted core in one deck |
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

| fault | slip | caught by |
|---|---|---|
| ea_inputs_swapped | EA inputs swapped in the block and the layout | recover_from_gnd (1000 ns) |
| ea_inputs_swapped_loop | the same patch | pm_cm (-180 deg) |
| feedback_crossed | Rf to the output that follows its input | pm_dm (-180 deg) |
| cc_four_times | each Miller capacitor as four 1 pF units, in the block and the layout | bandwidth (11.6 MHz) |
| cc_four_times_model | the same patch, with the model refitted | rebuilt (the fitted cc no longer equals the committed) |
| layout_cc_swapped | Miller capacitors wired to the other half's x1 in the layout only | lvs of the drawn core |

## Later releases

A gain of 4 and a power-down mode come after the three releases of the specification.
