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
 ibias (bench, 20 uA) -> fda_bias -> nb, ncas, pb, pcas (to every block)
```

## Results

All figures are from the schematic (transistors with estimated wire loads, no layout yet), made by
`signoff run signoff/tahr_fda.toml`. The worst corner is given for each row. Mismatch rows use 100
fixed-seed samples at every corner.

| figure | specification | worst | corner | status |
|---|---|---|---|---|
| closed-loop gain at 1 MHz, typical | 5.8 to 6.2 dB | 5.948 dB | tt_1v20_27c | met |
| closed-loop gain at 1 MHz | 5.8 to 6.2 dB | 5.913 dB | ff_1v32_85c | met |
| closed-loop -3 dB bandwidth | at least 80 MHz | 134.3 MHz | ss_1v08_85c | met (schematic) |
| open-loop DC gain | at least 50 dB | 50.73 dB | ss_1v08_85c | met (schematic) |
| DM phase margin | at least 55 deg | 63.1 deg | ff_1v32_m20c | met (schematic) |
| CM phase margin | at least 50 deg | 85.5 deg | ff_1v32_85c | met (schematic) |
| recovery from VDD | at most 200 ns | 22.0 ns | ss_1v08_85c | met |
| recovery from ground | at most 200 ns | 24.3 ns | ff_1v32_85c | met |
| output CM error, mean + 3 sigma | within 15 mV | 13.69 mV | ff_1v32_m20c | met |
| input offset, 3 sigma | within 9 mV | 2.63 mV | ff_1v32_85c | met |
| THD at 800 mVpp, 10 MHz | at most -50 dBc | -67.7 dBc | ss_1v08_85c | met (schematic) |
| supply power | at most 3.6 mW | 1.92 mW | tt_1v20_27c | met |
| model bandwidth against transistors | within 15 % | | | not built |
| DM-to-CM at 10 MHz, every sample | at most -40 dB | -49.9 dB | ff_1v32_m20c | met (stretch) |
| CMRR at 10 MHz, every sample | at least 60 dB | 62.0 dB | ss_1v08_85c | met (stretch) |

Rows that the specification holds to the extracted layout are met on the schematic only, because
the core is not drawn yet. Every open item is listed in signoff/pending, which CI prints.

### Output CM error budget

Every CM current error at x1 must be absorbed by path A, so it moves the output CM by the error
over G_A, about 1.4 mV for each percent. The terms below are hand estimates from device area. Only
the total has been simulated (dc bench, 100 samples a corner), and the per-term sigmas are still an
open item.

| term | device | hand sigma | simulated |
|---|---|---|---|
| EA pair offset | 40u/0.4u, 16 um2 | 1.4 mV | not run alone |
| stage-1 tail mirror | 208u/2u against the 16u/2u reference | 1.0 mV | not run alone |
| EA tail mirror | 116u/2u | 1.0 mV | not run alone |
| fixed-share loads | 30u/0.5u on pb | 1.0 mV | not run alone |
| MPA to path-A ratio | 18u/0.3u pairs | 1.0 mV | not run alone |
| total | | 2.4 mV | 2.75 to 2.88 mV sigma, mean 1.3 to 5.4 mV |

## Getting started

The project needs the sign-off command `signoff`, ngspice, tclsh, GNU make, gawk and patch, and the
IHP SG13G2 kit under PDK_ROOT. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off.
While rows are pending the run ends SIGNOFF OPEN.

On a fresh machine with the kit and `signoff` installed:

```
sudo apt-get install -y make tcl gawk patch
make typ check
```

`make check` is the test command. It runs the tests of the measurement scripts and then
`signoff run` on every configuration in signoff/. CI calls it through .ci/run.

| target | what it runs |
|---|---|
| make typ | closed loop at typical: gain, bandwidth and output CM |
| make corners CORNER=ss VDD=1.08 T=-20 | cl, ol, loop, latch, thd and power at one process, supply and temperature |
| make mc | dc and balance benches with 100 fixed-seed mismatch samples at typical |
| make check | everything CI runs |

`make corners` accepts the processes tt, ss and ff, a supply from 1.08 to 1.32 V and a temperature
from -20 to 85 C, and stops with an error outside them.

## Ports

| port | direction | description |
|---|---|---|
| gp, gn | input | signal inputs, through Rg into the amplifier |
| outp, outn | output | differential outputs, 500 fF sampler load each |
| vref | input | output CM reference, 0.6 V |
| ibias | input | 20 uA bias current drawn from VDD into this pin |
| vdd, vss | supply | 1.08 to 1.32 V |

## Files

| path | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| benches/ | ngspice decks cl, ol, loop, latch, dc, thd, power, balance and startup, and the Tcl post scripts for latch and THD |
| signoff/ | the locked limits copy, the sign-off configuration and the pending list |
| tests/ | tests of the post scripts, their generated cases and the planted faults |
| notes/ | design failures met on the way, with cause and fix, and the worst-case corner runs |
| doc/design_review.rst | the review findings and what covers each |

## Benches

Each bench is a plain deck that `signoff` runs at every corner with the corner's parameters. The
sources drive through 50 Ohm a side at a 0.75 V common mode, and each output carries 500 fF.

| bench | figures | method |
|---|---|---|
| cl | gain_db, bw_mhz | AC from the source, gain at 1 MHz and the -3 dB point |
| ol | gain_db | loop opened at the amplifier inputs by 1 kH with the drive through 1 F, network in place |
| loop | pm_dm_deg, pm_cm_deg | voltage and current injection at both outputs, antisymmetric for DM and symmetric for CM |
| latch | from_vdd_ns, from_gnd_ns | outputs started at a rail, 1 us window, CM within 15 mV and Vod within 20 mV to the end |
| dc | vocm_err_mv, vos_mv | operating point, offset over the noise gain of 3 |
| thd | thd_dbc | 10 MHz at 800 mVpp, DFT of whole settled periods |
| power | power_mw | supply current averaged over 200 ns of a transient |
| balance | dmcm_db, cmrr_db | AC at 10 MHz with DM and then CM drive, rppd mismatch included |
| startup | cm_err_mv, vod_mv | 100 ns ramp of supply, bench current, Vref and sources, state over the last 500 ns of 2 us |

Every bench presets the bias and the linear state, and the sign-off setup turns ngspice's
transient fallback for the operating point off, so a failed operating point stops the run. See
notes/operating-point.md.

## Later releases

The second release closes corners and mismatch and draws the core. The third brings the Verilog-A
model and the datasheet. The model must carry the differential nonlinearity as well as gain, poles,
offset and the CM detector coefficients: a stage-1 current limit and a stage-2 gm and gds that
vary with the output, fitted from block DC sweeps. Its THD is compared with the thd bench on the
transistors at 800 mVpp before any THD-versus-amplitude sweep is run on it.
