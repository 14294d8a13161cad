Design review
=============

The plan was reviewed by hand analysis before any design work, and a second set of cases was read
from the plan and the specification afterwards. The first circuit was then reviewed from its
netlists, benches and short simulations. Each finding below gives the case that fails, how
serious it is, what was changed and what covers it now. Figures in the first table are from the
first circuit's schematic, made by ``signoff run signoff/tahr_fda.toml`` before the corners were
renamed, unless a note is named.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1 CM crossover and pa pole
     - At ff_m20c at 1.32 V a path-A ratio of 4.2 puts the CM crossover near 190 MHz while the pa node
       carries nine gate loads, so its pole falls to 20 to 90 MHz and the CM margin to 15 to 45
       degrees.
     - serious
     - Path A is a 1:1 copy of MPA carrying about half the load current, so pa sees three gate
       loads. Path B stays a feedforward. The CM crossover is now 79 MHz at ff_m20c at 1.32 V.
     - loop bench, pm_cm row at every corner. Worst 85.5 degrees at ff_85c at 1.32 V, 89.0 at
       ff_m20c at 1.32 V (notes/worst-case-runs.md).
   * - R2 CM error budget
     - Under mismatch at every corner, the mirror current errors at x1 that path A must absorb
       add 3.3 to 3.9 mV sigma, which with the EA pair gives 13 to 16 mV at mean plus 3 sigma.
     - serious
     - Tail, EA tail, fixed-share and MPA mirrors are sized for about 0.7 percent each and the
       reference leg runs its bottom device at the tail VDS. The budget names each term.
     - cm_error row (the dc bench until release 7, the balance bench since) with 100 samples at
       every corner. Worst 13.69 mV at ff_m20c at 1.32 V.
       The README budget table gives the hand and simulated sigma of each term (make terms, on the
       schematic and outside CI, open item budget_terms_in_ci in signoff/pending).
   * - R3 Open-loop gain at ff_85c at 1.32 V
     - The detector and device ro were left out of A2, so fast and hot gives 48 to 51 dB against
       50.
     - serious
     - Network doubled (Rf 4 kOhm, Rs + Rg 2 kOhm), 50 kOhm detector, pair at L = 1 um with
       cascoded loads. Stage 1 reached only 27 dB, so the sinks got a cascode as well
       (notes/open-loop-gain.md).
     - ol bench, dc_gain row at every corner. 52.59 dB at ff_85c at 1.32 V, worst 50.73 dB at
       ss_85c at 1.08 V.
   * - R4 THD load
     - At ss_m20c at 1.08 V and 800 mVpp each output drives Rf into a virtual ground, about 110 uA
       peak with the first network, which puts HD3 near -46 dBc.
     - serious
     - The doubled network halves the peak load current to about 55 uA.
     - thd bench, thd row at every corner. -72.83 dBc at ss_m20c at 1.08 V, worst -67.65 dBc at
       ss_85c at 1.08 V.
   * - R5 Latch bench passes a latched circuit
     - A window of 200 ns or less that prints its own length passes, and a CM-only test passes
       outputs stuck at opposite rails or a drift that enters the band at the end.
     - serious
     - 1 us window. The figure is the time after which the CM stays within 15 mV of Vref and Vod
       within 20 mV, and 1000 when that is not so over the last quarter of the window.
     - tests/measure_test.tcl on generated waveforms (settled at a known time, never settled,
       opposite rails, late drift, missing node). The planted fault ea_inputs_swapped fails
       recover_from_gnd.
   * - Minor, CMRR
     - Three over a ratio mismatch of 0.3 percent is 60.0 dB, not 62.
     - minor
     - Rf and Rg are drawn at about 1,250 um2 each for 0.25 percent ratio mismatch.
     - balance bench, cmrr stretch row with 100 samples at every corner. Worst 61.98 dB at
       ss_85c at 1.08 V.
   * - Minor, bandwidth
     - At 65 to 70 degrees the closed-loop bandwidth is 1.05 to 1.1 times the crossover, not 1.2.
     - minor
     - Crossover raised to about 100 MHz at typical. The nulling resistor's LHP zero also widens
       the closed-loop response (notes/phase-margin.md).
     - cl bench, bandwidth row at every corner. Worst 134.3 MHz at ss_85c at 1.08 V.
   * - Case 1, model nonlinearity
     - The Verilog-A model carries gain, poles, offset and CM detector coefficients only. It has
       no differential nonlinearity, so a THD sweep against amplitude on it would show no
       distortion at any level.
     - serious for the model release
     - The model carries the pair as tanh(x + h3 x^3) with the tail current as its limit, and a
       stage-2 drive, gm and gds that vary with the x1 and output excursions, all fitted from
       differential DC sweeps of the blocks (notes/model-fit.md). At 800 mVpp and 10 MHz its THD
       is within 4.1 dB of the transistors at every corner and supply, and the sweep against
       amplitude was run after that (make thd-sweep).
     - The thd bench's post runs the model beside the transistors, row model_thd_diff (at most
       6 dB) at every corner at both supplies.

Review of the first circuit
---------------------------

Corners are named by process and temperature here, and every all-corner row runs at 1.08 V and
1.32 V. "Before" is the first circuit's schematic. "After" is the repaired schematic with its
estimated wire loads (``signoff sim`` at commit 3d389ba) and then the extracted core
(``signoff run signoff/tahr_fda.toml``).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix, with the figure before and after
     - Covered by
   * - F1 Loop bench passes a positive loop
     - The EA swap gave pm_cm_deg 266 to 278 and crossed feedback resistors gave pm_dm_deg about
       250, both passing.
     - serious
     - The loop bench checks the loop gain's phase at 1 kHz (within 30 degrees of 0 for the
       bench's return ratio) and that the gain crosses unity, and prints -180 otherwise. The
       margin is 180 plus the phase wrapped into -360..0, so a lag past 180 degrees reads as a
       negative margin. Both faults now give -180 at all ten points, with the low-frequency
       phase near 175 to 180 degrees.
     - Faults ea_inputs_swapped_loop (spec:pm_cm) and feedback_crossed (spec:pm_dm); figures
       lf_phase_dm_deg and lf_phase_cm_deg of the loop bench.
   * - F2 Stage-1 headroom at ff_85c and 1.08 V
     - 49.84 dB open-loop gain, with the load cascode at 0.13 V of VSD against 0.22 V.
     - serious
     - Pair 80u/2u, loads and cascodes at lower density, pcas re-split, stage-2 PMOS
       280u/0.45u and Rz 2u/16u (notes/stage1-headroom.md). Lowest open-loop gain 49.84 dB
       before, 52.25 dB after on the schematic, 52.24 dB extracted.
     - dc_gain at every corner at both supplies.
   * - F3 Corners did not cover the supply range
     - ff at 1.08 V failed dc_gain and ff_m20c at 1.08 V gave a CM error of 15.13 mV.
     - serious
     - Every all-corner row runs at 1.08 V and 1.32 V.
     - The locked rows themselves.
   * - F4 Systematic output CM error
     - Sample means of 5.4 to 6.7 mV at the cold fast corners, mean plus 3 sigma up to 15.1 mV.
     - serious
     - Every NMOS copy in the CM balance runs at the EA tail's VDS (cascoded stage-1 tail with
       its gate from a vref replica, pb-leg cascode on vref, exact EA tail), and every PMOS load
       under cascodes of one density (notes/cm-ratio-errors.md). On the schematic the sample
       means are now -1.22 to +1.02 mV and the worst mean plus 3 sigma is 8.86 mV, and 7.68 mV on
       the extraction.
     - cm_error at every corner at both supplies, and the per-term budget in the README.
   * - Minor, stage-2 cascode bias
     - The sink cascode gate came from a 30 kOhm rppd on VDD.
     - minor
     - A 20 uA copy from the bias block's pst leg into a 1u/1.5u diode (ncs), so every bias
       follows the bench current.
     - startup bench rows and every bench at every corner.
   * - Minor, THD at a smaller swing
     - A gain error could pass THD at a smaller swing.
     - minor
     - The project's row thd_swing holds the THD run's differential swing within 790 to
       830 mVpp. A copy of the bench driven at 90 mV a side gave 710.6 mVpp and missed it.
     - thd_swing at every corner at both supplies.
   * - Minor, no bench uses tedge
     - The specification's 100 ps source edges belong in a step bench.
     - minor
     - The step bench drives a 400 mV output step with {tedge} edges and gives the 0.1 %
       settling time and the overshoot, and the cmstep bench steps Vref with the same edges.
     - Rows step_settle and step_overshoot (binding since the fourth release) and stretch rows
       cm_step_settle and cm_step_overshoot at every corner at both supplies.
   * - Minor, closed-loop flatness
     - The response droops before its -3 dB point because of the Rz zero.
     - minor
     - Kept in the first three releases. The repaired schematic is 2.2 dB down at 80 MHz at
       ss_85c and 1.08 V (-1 dB at 36 MHz) with its -3 dB point at 132 MHz. Cc of 0.8 pF gave
       1.0 dB at 80 MHz but only 51.8 degrees of DM margin at ff_m20c, so Cc stayed 1 pF. D1
       below removes the droop.
     - The response bench, binding rows response_bw1 and response_peak and stretch rows
       response_bw1_stretch, response_bw01 and response_bw3 at every corner at both supplies.

Review of the drawn core and the flat band
------------------------------------------

The drawn core, the model and the datasheet of the third release were reviewed as built, and the
plan for releases 4 to 6 by hand analysis. The rows below are those that the fourth release (a
flat band and fast settling) answers, and those that stay open for the later releases. "After" is
``signoff run signoff/tahr_fda.toml`` at commit b079562 on the extracted core, the worst point over
the five corners and both supply ends.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix, with the figure before and after
     - Covered by
   * - D1 Closed-loop droop
     - At ss_85c and 1.08 V the extracted core was 0.1 dB down at 9.9 MHz and 1 dB down at
       37.5 MHz, with -3 dB at 132 MHz, and a 400 mV step settled to 0.1 % in 22.2 ns. The Rz
       zero and the summing-node pole formed a doublet that moved over the corners.
     - serious
     - The summing-node pole was moved far up instead of being cancelled: a 40u/0.4u pair with
       NMOS cascodes, Rz 2u/3u just above 1/gm2, Cc 0.6 pF and 74 fF across each Rf
       (notes/summing-node-doublet.md, notes/short-pair-gain.md, notes/ff-cold-margin.md). After,
       at the same point: -0.1 dB at 23.0 MHz, -1 dB at 73.2 MHz, -3 dB at 130.7 MHz, and
       0.1 % settling in at most 7.13 ns over every corner and supply, with no peaking.
     - response_bw1 (at least 65 MHz), response_peak (at most 0.5 dB), step_settle (at most
       15 ns) and step_overshoot (at most 10 %) at every corner and supply. The stretch rows
       response_bw1_stretch and response_bw01 stay missed at ss_85c (signoff/pending,
       notes/flat-band-stretch.md).
   * - D2 Grounded source CM never run as a transient
     - A TIA output sits at ground while the chip powers up, and the latched DC state of
       notes/low-input-cm.md had only been run on a copy.
     - serious
     - The srccm bench holds both sources at ground through the 100 ns supply ramp, ramps them
       to 0.75 V at 1 us, dips them to ground and back, and prints the time to recover after
       each return (CM within 15 mV, Vod within 20 mV, 1000 if never). After: at most
       33.7 ns. With the EA inputs swapped on a copy of commit 8ef2254 (the planted fault's patch)
       it printed 1000 at every corner and supply.
     - Project rows recover_source_up and recover_source_dip (at most 200 ns) at every corner
       and supply.
   * - D3 Typical column off the nominal point
     - The datasheet's typical column gave tt_27c at 1.08 and 1.32 V, never at 1.20 V.
     - minor
     - ``make nominal`` runs every bench of the datasheet at tt_27c and 1.20 V and keeps the
       hashes of its inputs. The datasheet takes its typical column from that run, names it and
       its commit, gives the sign-off run's tt_27c values at both supply ends beside it, and
       stops when a row has no nominal value.
     - ``make datasheet``, which fails on a missing or mismatched nominal run.
   * - D4 Size of the datasheet generator
     - doc/datasheet.tcl is about 2,000 lines with its own TOML reader and git hashing.
     - minor
     - Rewritten in 699 lines. It reads what the runs wrote: report.json with tcllib's json,
       values.csv, table.md for the row texts, the run folders' printed figures and curves, the
       model's cards and the macro's LEF. A run is tied to a commit by the sha256 hashes that it
       recorded, compared with the work tree and git status. The locked rows are taken from the
       name lines of the limits file's spec tables. Each row goes to the first table of the
       template whose name patterns match it, and a row that none names lands in a last table of
       further rows.
     - ``make datasheet`` on the sign-off runs of the .ci/run of commit 205ef6c on a clean clone
       and on ``make nominal``, ``make terms`` and ``make thd-sweep`` of 205ef6c. A row added to a
       copy of that run's report, values and table was placed under further rows with no change
       to the generator, and a changed bench file stopped it.
   * - G3 Cf across Rf as a cure by itself
     - Cf matched to the old summing node puts a pole in the signal gain at 89 MHz at ss_85c.
     - serious
     - Cf is 74 fF, Rf Cf 0.3 ns against the 0.83 ns allowed, so its pole in the signal gain
       sits near 540 MHz. The summing-node pole is moved by the pair, not cancelled by Cf.
     - The response rows at every corner and supply.
   * - G4 Flat-band targets across the corner spread
     - -1 dB at 80 MHz and 10 ns settling at ss_85c would leave 5 degrees for the summing node
       at ff_m20c, where gm1/Cc is 1.77 times higher.
     - serious
     - Binding rows at 65 MHz, 15 ns, 10 % and 0.5 dB with 80 MHz and 10 ns as stretch rows. The
       gain switch's 0.15 pF a side was budgeted by a trial run that keeps every binding row met
       (notes/gain-switch-budget.md).
     - The response and step rows at every corner and supply, and the trial in the note.
   * - G1, G2, G5 Power-down and wake-up
     - Floating pa and pcm in power-down, a slow nb recharge at wake-up, and a planted slip that
       would not show.
     - serious
     - Open, planned for release 5 (signoff/pending).
     - Not yet covered.
   * - Minor, x1 asymmetry in the extraction
     - x1n carried 5.4 fF more wiring than x1p in the first drawn core.
     - minor
     - The redrawn core gives 78.2 and 78.5 fF.
     - Summed from the extraction of ``signoff run signoff/tahr_fda_core.toml``.
   * - Minor, set-up line
     - The README's set-up line called sudo, which a machine that runs as root may lack.
     - minor
     - The line is written for root and says to prefix sudo otherwise. .ci/run already
       chooses by the user id.
     - .ci/run on a clean clone with an empty HOME.

Review of the plan for releases 4 to 6 and of the flat band: gain of 4
---------------------------------------------------------------------

Release 5 lands in two steps, and the first, the switchable gain of 4 in the feedback network,
answers the rows below. "After" is ``signoff run signoff/tahr_fda.toml`` at commit e3e6475, the
core extracted and the network a schematic, the worst point over the five corners and both supply
ends. The power-down findings are answered in the next table.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix, with the figure before and after
     - Covered by
   * - G4 Gain switch on the summing node
     - The plan's 0.15 pF a side, in the trial of the fourth release, left 57.6 degrees of DM
       margin at ff_m20c and missed the 10 ns settling stretch row by 0.18 ns at ff_85c.
     - serious
     - Each Rf is two 8 kOhm legs, one opened in gain 4 by a 70u/0.13u PMOS with its body on the
       summing node, about 0.13 pF a side with its estimated wiring and well. The switched leg is
       drawn 74 Ohm short, the switch's typical on-resistance. Cf (124 fF) sits across the
       switched leg, so it leads the summing node in gain 2 and leaves in gain 4
       (notes/gain-switch-settling.md). After: gain 5.96 to 6.05 dB in gain 2 and 11.97 to
       12.05 dB in gain 4, DM margin 60.1 degrees in gain 2 and 63.5 in gain 4, 0.1 % settling
       10.54 ns in gain 2 (stretch row missed, signoff/pending) and 12.1 ns in gain 4.
     - Project rows gain4_gain, gain4_bandwidth, gain4_pm_dm, gain4_pm_cm, gain4_thd,
       gain4_thd_swing, gain4_recover_from_vdd and gain4_recover_from_gnd at every corner and
       supply, with stretch rows gain4_bandwidth_stretch, gain4_bw1 and gain4_settle; the gain-2
       rows unchanged. Planted fault gain_switch_polarity (spec:gain4_gain).
   * - H2 CMRR stretch row lost with the short pair
     - 59.74 dB at 10 MHz in the worst of 1000 samples, 4 samples under 60 dB, set by the Rf to Rg
       ratio match at three sigma.
     - minor
     - Rg at 1,920 um2 and each Rf leg at 965 um2, so the ratio sigma fell from 0.090 to about
       0.07 percent. The first switch, with its body on vdd, added a term of its own through the
       way its drop moves with the summing node's CM, 55.5 dB in the worst sample; with the body
       on the summing node the switch term is below the resistors' (notes/gain-switch-cmrr.md).
       After: 60.42 dB in the worst of 1000 samples (ff_85c, 1.08 V), none under 60 dB.
     - The locked cmrr stretch row in gain 2, printed with its sample count, and the CMRR terms
       of ``make terms`` (resistors, switches, stage 1, stage 2) in the README.
   * - P5 Open gain4 pin (the gain4 half)
     - An open pin at mid-rail leaves the decode half on and the gain undefined.
     - serious
     - Four 0.15u/50u NMOS in series with their gates on vdd pull the pin down with about
       0.1 uA (71 to 186 nA over the corners at vdd, single-device runs), so an open pin means
       gain 2. A copy without the pull-down gave 12.00 dB with the pin open.
     - Project row gain4_open_pin: the cl bench with the pin open beside 12 nA of leakage from
       vdd, at every corner and supply.

Review of the plan for releases 4 to 6 and of the flat band: power-down
-----------------------------------------------------------------------

The second step of release 5 adds the pd pin to the core and redraws it. "After" is
``signoff run signoff/tahr_fda.toml`` at commit 0a40a0a on the redrawn core's C-only extraction,
the worst point over the five corners and both supply ends unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix, with the figure after
     - Covered by
   * - G1 pa and pcm floating in power-down
     - MPA and MPB are diodes only through their cascodes, so with pcas pulled up pcm sits low
       and path B sources 150 to 190 uA into the outputs.
     - serious
     - pa, pcm, x1p and x1n have pull-ups of their own on en, which rises with the same edge as
       the pull-up of pcas. After: every pulled node within 1 mV of its rail.
     - Project rows pd_current and pd_current_hot, and pulled_pa, pulled_pcm, pulled_x1p and
       pulled_x1n at every corner and supply.
   * - G2 Wake-up from a discharged nb
     - 20 uA recharges nb's 2,900 um2 of gate in 180 to 360 ns.
     - serious
     - The reference stays on the bench current in power-down, and every copy stops at its
       cascode gate or a series switch. A copy at zero VDS hands channel charge back to nb as it
       wakes, which cost 209 ns at ss_85c on the schematic, so a 400u/2u dummy on off takes that
       charge (notes/wake-up.md). After: 31.5 to 51.8 ns in gain 2 and up to 51.4 ns in
       gain 4.
     - Project rows wake and gain4_wake (200 ns) with their 100 ns stretch rows, every corner and
       supply, started from the power-down state that a transient reaches.
   * - G5 The planted power-down slip
     - A slip on a bias net with nb at vss changes no current.
     - minor
     - The planted slip leaves out the pull-up of pcm in the block and the layout table. After:
       35.4 uA at tt_27c and 1.32 V against 1 uA.
     - [[fault]] pcm_pullup_missing, fails spec:pd_current.
   * - H1 CM step doublet
     - 34.7 % of CM overshoot at ff_m20c from the detector's capacitive division, with 47 fF of
       wiring on cms.
     - minor
     - The EA pair sits in its own row right below the detector, both centred on the channel.
       cms falls to 33.9 fF and the overshoot from 35.4 to 31.0 %, still over the 20 % stretch limit
       (notes/cm-step-overshoot.md).
     - Stretch row cm_step_overshoot (signoff/pending), and the extraction's cms capacitance in
       the note.
   * - P1 Keeping nb alive keeps 280 uA on
     - xmref_cas takes its gate from ncas, which comes from an nb copy.
     - serious
     - In power-down an NMOS from ibias to nref makes xmref a plain diode, and series switches on
       en stop xmst_n, xmnt_n, xmpb_n and the EA tail. Always-on switches of the same density
       sit under xmref and the stage-1 tail, so the copies that meet at x1 keep one VDS. After:
       0.27 to 0.35 uA at tt_27c and 2.14 uA at ff_85c and 1.32 V, turn-off in 12.0 ns.
     - Project rows pd_current, pd_current_hot and turn_off.
   * - P2 pb falls and turns the replica leg on
     - With pcas up, pb falls to vss and the replica drives nc1 with VSG = VDD.
     - serious
     - pb and pst are pulled to vdd, and ncas, ncs, ntail, nc1 and the tail to vss. After: the
       worst pulled node is 0.86 mV from its rail (tail, ff_85c, 1.08 V).
     - Twelve project rows pulled_*, node by node, at every corner and supply.
   * - P3 Wake-up paced by the 4 uA replica
     - nc1 climbs 0.6 V from 4 uA and settles through 65 kOhm, about 100 ns.
     - serious
     - The replica carries 18 uA into 11.3 kOhm with four more tail fingers, which keeps the
       mean output CM error within 1.1 mV (notes/wake-up.md). After: 31.5 to 51.8 ns in gain 2
       and up to 51.4 ns in gain 4.
     - Project rows wake and gain4_wake with their stretch rows; cm_error row (the dc bench until
       release 7, the balance bench since).
   * - P4 A start that leakage sets
     - A wake-up bench started from an operating point hides the power-down state.
     - minor
     - No node that the wake-up needs is left to leakage, and the wake bench holds power-down for
       1 us of transient before pd falls.
     - wake bench; the pulled rows check its start.
   * - P5 Open pd pin (the pd half)
     - A minimum inverter at mid-rail draws about 20 uA and turns the pulls half on.
     - serious
     - Two 0.5u/66u PMOS in series with their gates at vss pull pd up (0.09 to 0.16 uA from the
       pin's driver while pd is low), so an open pin means powered down. After: 0.27 to 0.35 uA with
       both pins open.
     - Project row pd_open_pins at tt_27c.

Review of the modes and the macro: the model over the range
-----------------------------------------------------------

The landed gain of 4, power-down and macro were reviewed from their netlists, notes and sign-off
waveforms and from runs outside the project (J1 to J6), and the plan of release 7 by hand
analysis (K1 to K4). Release 7 lands in four steps. The first, the model of both modes over the
whole range with one balance bench for the mismatch rows, answers J5, J6 and the first part of
K4 below. "After" is ``signoff run signoff/tahr_fda.toml`` in the .ci/run of commit 586f33f on a
clean clone, on the extracted core and network. J1 to J4 and K1 to K3 belong to the later steps and are not answered here.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix, with the figure after
     - Covered by
   * - J5 CI time spent setting up netlists
     - A clean-clone run of .ci/run took 1386 s. The dc and balance benches ran the same 1000
       mismatch samples twice (3,970 s of simulator time, most of it loading the kit's models for
       the extracted instances), and the two 1 us THD benches took 2,040 s.
     - serious
     - The balance bench prints the CM error and the offset from its operating point before its
       two AC runs, so each sample runs once and the dc bench is gone. The locked rows cm_error
       and input_offset now read balance. The THD transients are 0.45 us, three periods after the
       skipped 30 %, at a step of up to 0.2 ns, which moved every THD figure by at most 0.01 dB
       and 0.1 mV (notes/thd-window.md). The drawn cells' configurations run beside the
       amplifier's in make check. After: 1090 s (18 minutes) for the whole .ci/run on a clean
       clone.
     - Locked rows cm_error, input_offset, dm_to_cm and cmrr on one bench at every corner and
       supply; the README's CI time.
   * - J6 make corners fails off the five fitted corners
     - ``make corners CORNER=ss VDD=1.08 T=-20`` ended with Error 1, because the thd bench's model
       half found no parameters for ss at -20 C under the ss_85c corner.
     - serious
     - model/card.tcl writes the model card at any process, temperature and supply. Every
       parameter is linear in the supply between the two fitted ends and in temperature between
       the fitted temperatures around the point (every process is fitted at -20, 27 and 85 C),
       and the power-down current is interpolated in its logarithm. The model has a pd pin (a static
       state), and the gain switch stays in the network beside it. After: the example ends with
       exit 0 from a clean clone (its output in the README); the model's bandwidth is within
       2.49 % of the transistors over the 27 points of the cross and 3.31 % in gain 4, and its
       power-down current within 0.02 %.
     - Project rows model_bandwidth_range (tt, ss and ff at -20, 27 and 85 C and 1.08, 1.20 and
       1.32 V), model_bandwidth_gain4 and model_pd_current; the locked model_bandwidth row; the
       tests of model/card.tcl in tests/measure_test.tcl; the model THD over make cross, within
       4.06 dB at 35 points (notes/cross.md, notes/model-temperature.md).
   * - K4 CI time after release 7
     - Dropping dc alone leaves CI near 19 minutes, and release 7 adds supply runs, 1 pF loop
       runs, a bias-off wake-up and extracted Cc switches.
     - serious
     - This step: dc gone and the THD windows cut, as for J5, and the operating-point guess names
       the core's inner nodes, which took the balance bench's Newton steps from 20 to 55 down to
       13 to 22 and the input range bench at ff_85c and 1.08 V from 183 s to 10 s, figures within
       the solver's tolerance (notes/operating-point.md). After: on the machine of 2026-12-26,
       slower than the one of the 1090 s run, the same circuits took 1612 s before this change
       and 1325 s after it, still over 20 minutes there. The later steps keep the supply run
       on the balance samples, draw the Cc switches with few wide fingers and run the bias-off
       wake-up at the slow corners only.
     - The README's CI time of a clean-clone run, measured after each step.

Review of the modes and the macro: the core's balance
-----------------------------------------------------

The third step of release 7 answers J1, J4, the minor finding on 1 pF and its share of K4. "After"
is ``signoff run signoff/tahr_fda.toml`` in the .ci/run of commit 25e9acc on a clean clone, on the
extracted core and network. J2, J3 and K1 to K3 belong to the last step and are not answered here.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix, with the figure after
     - Covered by
   * - J1 the locked CMRR row lost on the redrawn core
     - 58.52 dB in the worst of 1000 samples at ff_85c and 1.08 V; without mismatch the extracted
       core turned CM into DM at -74 to -79 dB, because the second net of each overlapping pair
       of tracks got the upper level.
     - serious
     - Each pair whose nets have pieces on both sides of the axis crosses its two levels over on
       the axis, both tracks over the pair's whole span: inp against inn 14.15 and 14.15 fF (was
       11.72 and 14.06), d1p against d1n 33.29 and 34.91 fF (was 30.46 and 35.41). CMRR without
       mismatch 97.3 dB or more at every corner and supply. That alone left 59.03 dB in the worst
       sample: at ff_85c and 1.08 V the input pair sat under its saturation voltage, and the
       cascode replica resistor went from 11.3 to 12.3 kOhm, so that the pair keeps 0.171 V
       against 0.166 V there. After: 60.74 dB in the worst of 1000 samples, none under 60 dB
       (notes/cmrr-redraw.md, with the attempts).
     - The locked cmrr row in every sample (no longer pending); the project's row cmrr_systematic,
       at least 80 dB without mismatch at every corner and supply; the crossover_undone fault,
       caught by cmrr_systematic (73.8 to 78.7 dB).
   * - J4 no supply rejection in the datasheet
     - No row or figure said what the supply does to the outputs.
     - moderate
     - The balance bench puts 1 V on vdd in every mismatch sample and prints Vod's rejection at 1
       and 10 MHz; a supply bench prints the output CM's at every corner and supply and writes the
       curve from 10 kHz to 1 GHz. The limits come from the application. After: Vod 55.99 dB at
       1 MHz and 54.24 dB at 10 MHz in the worst of 1000 samples (ss_85c, 1.08 V); output CM
       37.73 dB at 1 MHz and 22.44 dB at 10 MHz at the worst point
       (notes/supply-rejection.md).
     - Project rows psrr_dm_1mhz and psrr_dm_10mhz (at least 40 and 34 dB, every sample),
       psrr_cm_1mhz and psrr_cm_10mhz (at least 20 dB, every corner and supply); the datasheet's
       table and curve.
   * - Minor: 1 pF per output
     - At 1 pF the DM margin was 55.4 degrees at ff_m20c, and no load range was stated.
     - minor
     - Margin rows with 1 pF and with no load on each output, both gains. After: 55.27 and 54.48
       degrees (DM and CM, gain 2) and 61.44 and 56.94 degrees (gain 4) at 1 pF, ff_m20c and
       1.32 V; 66.89 and 62.76 degrees at the least with no load. The datasheet gives 0 to 1 pF
       on each output as the load range.
     - Project rows pm_dm_1pf, pm_cm_1pf, gain4_pm_dm_1pf, gain4_pm_cm_1pf and the four no-load
       rows, at least 45 degrees at every corner and supply.
   * - K4 CI time after release 7
     - See the first step.
     - serious
     - The supply run rides on the balance samples (three more AC points a sample), and the new
       rows add ten supply runs, 40 loop runs, ten balance runs without mismatch and one fault.
       After: 1686 s for the whole .ci/run on a clean clone of 25e9acc (amplifier's rows
       1187 s, faults 404 s), on the machine of 2026-12-26, where the same work took
       1379 to 1639 s before this step; still over 20 minutes there.
     - The README's CI times.
   * - Minor: the macro's own wiring
     - Its summing-node wiring couples inp and inn unequally, and these rows run the core and
       network apart.
     - minor
     - Not fixed; the datasheet and README say so.
     - signoff/pending, macro_cmrr_systematic.

Findings met while designing
----------------------------

These came up in simulation rather than in review. Each has a note with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Fix
     - Covered by
   * - The DM phase margin was 49.5 degrees at typical with Rz near 1/gm2.
     - Rz raised to about 1.3 kOhm for a LHP zero near 140 MHz (notes/phase-margin.md).
     - loop bench, pm_dm row. Worst 63.1 degrees at ff_m20c at 1.32 V.
   * - The operating point failed at the cold corners, and ngspice's silent transient fallback
       gave a wrong open-loop figure.
     - Bias and linear-state presets in every bench and the fallback turned off
       (notes/operating-point.md).
     - Every bench at every corner, since a failed operating point now stops the run.
   * - The cascode-gate leg of the bias had a zero-current state.
     - The leg is fed from an uncascoded nb copy (notes/bias-start-up.md).
     - startup bench, project rows start_up_cm and start_up_vod at every corner. The dead state
       never showed in simulation, so the fix rests on the reading.
   * - A short uncascoded pair left 48.6 dB of open-loop gain at ff_85c and 1.08 V.
     - NMOS cascodes on the pair, their gate one replica VGS and one I R above the tail
       (notes/short-pair-gain.md).
     - ol bench, dc_gain row. Worst 57.4 dB at ss_85c at 1.08 V.
   * - The cascode replica current shifted the mean output CM error to -1.77 mV.
     - Replica leg cut to 4 uA and one more tail finger (notes/cascode-bias-cm-mean.md).
     - cm_error row (the dc bench until release 7, the balance bench since) with 100 samples at
       every corner.
   * - Cc at 0.7 pF met 80 MHz at ss_85c but left 56.6 degrees and 0.5 dB of peaking at
       ff_m20c.
     - Cc 0.6 pF, Cf across Rf and a wider, shorter stage 2 (notes/ff-cold-margin.md).
     - loop bench, pm_dm row, and response_peak. Worst pm_dm 64.3 degrees at ff_m20c at 1.32 V.
   * - Stage 2 at 800 uA took the core's idle current to 2.14 mA against 2.0.
     - Stage 2 at 570 uA with 670 uA sinks and Cf 74 fF (notes/core-idle-current.md).
     - core_idle_current row of the core configuration. 1.75 to 1.95 mA over its three corners.
   * - The short pair at 0.15 V of VDS turned input CM into DM, 52.0 dB of CMRR at 10 MHz.
     - Pair VDS raised to about 0.19 V and 0.5 pF from the cascode gate to the tail
       (notes/pair-vds-cmrr.md).
     - balance bench, cmrr stretch row, 59.74 dB in the worst of 1000 samples, still 0.26 dB
       short in 4 samples (signoff/pending).
   * - A failed dynamic gmin stepping stopped make terms although the fallback completed.
     - The term script lets that warning pass only when the next stepping completed
       (notes/terms-gmin-fallback.md).
     - make terms, outside CI.
   * - The first gain switch (body on vdd) cost the CMRR 55.5 dB in the worst of 1000 samples and
       spread the gain to 6.155 dB at ss_m20c and 1.32 V.
     - Switch body on the summing node, 70 um wide (notes/gain-switch-cmrr.md).
     - balance bench, cmrr stretch row; gain and gain4_gain rows at every corner and supply.
   * - With Cf split over both legs the gain-4 response was overdamped, 65.5 MHz at -3 dB and
       17.5 ns of settling at ss_85c.
     - Cf on the switched leg only (notes/gain-switch-settling.md).
     - gain4_bandwidth and the gain-4 stretch rows at every corner and supply.
   * - The woken copies handed channel charge back to nb, 209 ns of wake-up at ss_85c.
     - A 400u/2u charge dummy on off (notes/wake-up.md).
     - wake and gain4_wake rows with their stretch rows.
   * - A four-device pull-up on pd lost the icmr operating point at ff_85c and 1.32 V, and narrow
       fingers broke M1.b.
     - Two 0.5u/66u devices (notes/pd-pull-up.md).
     - icmr bench at every corner, drc of the core configuration.
   * - The decode and pull devices in rows of their own coupled 27 fF from off into outp and 29 fF
       from ibias into x1p.
     - Each pull beside its node, the decode's nets in the outermost columns (notes/layout.md).
     - pex of the core configuration; the extraction's capacitances in the README.
   * - The redrawn core's wiring turns CM into DM at -79 dB, so the CMRR stretch row fell to
       56.51 dB in the worst of 1000 samples.
     - Not fixed; the CM-moving nets moved to the outermost columns (notes/cmrr-redraw.md).
     - Stretch row cmrr (signoff/pending).
   * - The first drawing of the feedback network put 48.8 fF between inp and sp and 17.6 fF
       between inp and outn, a capacitor across Rf in gain 4, and the gain-4 bandwidth fell to
       70.0 MHz at ss_85c and 1.08 V (extracted, ``signoff sim`` of the cl bench).
     - Short drain and source stubs at the switch, the legs' ends at the top of the array so
       that the summing-node columns stay short (notes/network-layout.md).
     - gain4_bandwidth and its stretch row; fb_summing_node_cap in the network's configuration.
   * - The inner-node presets of the operating-point guess stopped every schematic run of a
       closed-loop or core bench with a nodeset syntax error, so ``make terms`` gave no value.
       ngspice drops a preset on a missing node only when its value is a plain number.
     - The seven inner presets that follow the supply take plain numbers chosen by ``.if`` on
       vdd, and the two stage-2 zero nodes take 0.6 V (notes/operating-point.md).
     - ``make terms`` on the schematic, and every row of the .ci/run on the extraction.
   * - The crossover left the worst CMRR sample at 59.03 dB: at ff_85c and 1.08 V the input pair
       ran 8 mV under its saturation voltage with the cascode in triode, and its mismatch turned
       the input CM into DM.
     - The cascode replica resistor from 21.6 to 23.6 um, which lifts nc1 and the pair's drains by
       about 18 mV; narrower gain switches, wider cascodes or path A, a lower nc1 and a switch at
       the output end were tried and not kept (notes/cmrr-redraw.md).
     - The locked cmrr row in every sample.
   * - The first crossover chose its pairs by their spans and stopped the layout script under
       the layout_cc_swapped fault, whose build then failed instead of its LVS.
     - A pair crosses only when both nets have pieces on both sides of the axis
       (notes/cmrr-redraw.md).
     - The core configuration's layout_cc_swapped fault.
   * - ``ac lin 2 1e6 10e6`` gave one frequency point, so the balance bench's supply run stopped
       on its second point.
     - ``ac dec 1 1e6 10e6`` (notes/supply-rejection.md).
     - Every sample of the balance bench; psrr_dm_1mhz and psrr_dm_10mhz.
