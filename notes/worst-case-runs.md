# Worst-case corner runs

Each bench was run once at the corner that the design review named as its worst case, with
`signoff sim signoff/tahr_fda.toml BENCH --corner CORNER` on the schematic of the first circuit
(Rz 10 um, cascoded sinks), before the repairs of notes/stage1-headroom.md and
notes/cm-ratio-errors.md. notes/cross.md has the runs of the repaired circuit.

| bench | corner | printed | row |
|---|---|---|---|
| latch | ss_m20c at 1.08 V | from_vdd_ns = 18.9, from_gnd_ns = 16.5 | at most 200 ns, met |
| loop | ff_m20c at 1.32 V | pm_dm_deg = 63.13, pm_cm_deg = 88.95, DM crossover 123.6 MHz, CM crossover 78.8 MHz | at least 55 and 50 degrees, met |
| ol | ff_85c at 1.32 V | gain_db = 52.59, stage1_db = 26.19 | at least 50 dB, met |
| thd | ss_m20c at 1.08 V | thd_dbc = -72.83 at vod_pp_mv = 807.8 | at most -50 dBc, met |

Before the sink cascode, the ol bench gave 49.16 dB at ff_85c at 1.32 V (see open-loop-gain.md). The
latch run at ss_m20c at 1.08 V on that earlier circuit gave 17.8 ns from VDD and 16.5 ns from ground.
