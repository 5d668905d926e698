.. =============================================================================
.. design_review.rst    Review findings of the plan and their runs
.. =============================================================================

==================================
DDCC core: design review findings
==================================

1 Findings of the plan
======================

The first plan of the conveyor was reviewed before any design work, the changed bias plan later (section 4), the port repair after it (section 5), the sizing tool after them (section 6), the search from the specification alone (section 7), and the wells on the gate nodes last (section 8). The table below holds each finding with its failing case, its severity, the fix that the design carries, and the test or run that shows the fix. The last column gives the result where a run of the core has been made, with the run named in section 3.

.. list-table::
   :header-rows: 1
   :widths: 5 18 22 8 20 14 13

   * - id
     - finding
     - failing case
     - severity
     - fix in the design
     - test or run
     - result
   * - R1
     - A PMOS x stage with a Miller capacitor limits PSRR.
     - The gain node follows VDD, so C_C carries the ripple current, which gives about 26 dB at 100 Hz.
     - blocking
     - NMOS driver M15 referenced to VSS, PMOS sources M17 and M18 gated from VGP, which its own replica loop holds at a fixed VSG.
     - psrr bench on the schematic at tt and ff_hot, then after extraction at three corners, and a hand calculation at tt
     - see section 3.3
   * - R2
     - The MIBD DC path cannot hold the bulk at ff_hot.
     - Cut-off pseudo-resistors let the forward-biased source-bulk junction lift the bulk by tens of mV, which multiplies the offset and fails the Y2 sweep.
     - blocking
     - Poly resistors R1 to R4 (xhigh_po, 2000 um, about 15 MOhm), and the VDD strips of every bulk-driven device drawn inside, which halves the source junction.
     - op bench prints V_B - V_Y of both bulk nodes at three corners
     - see section 3.1
   * - R3
     - A diode-connected bias replica leaves its copies unsaturated.
     - At ff_hot a diode replica sits near 20 mV of VSD, so its copies carry about twice IB.
     - blocking
     - Replica loops: M5 and M6 sink IB at the IB node, their excess over IB runs in the diode MA1, and the mirror MA1C, MAE, MAF pulls VG up against the fixed sink MA3. The IB node then sits one NMOS VGS above VSS at every corner. VGP has the same loop around MBP.
     - op bench prints the smallest saturation margin at three corners
     - see sections 3.1 and 3.5
   * - R4
     - A PMOS M15 overruns the gain-node headroom.
     - At sf and 0 C the follower loses its loop gain.
     - serious
     - Covered by the NMOS x stage of R1.
     - follower bench at three corners; the crossings are not run yet
     - see section 3.2
   * - R5
     - x_stage_undersized may never fail the gain row.
     - In weak inversion gm15 hardly depends on W15.
     - blocking
     - The sizing tool computes the cut of M15; the fault waits for it.
     - tool test and the fault run
     - not built (pending)
   * - R6
     - The gain-error measure ignores the sign.
     - abs(1 - abs(slope)) scores Y2 and Y3 exchanged as 0 %.
     - serious
     - The follower bench scores abs(1 - s_i slope) with s = +1, -1, +1, and the fault y_inputs_swapped exchanges Y2 and Y3 on its instance line.
     - the fault must fail spec:voltage_gain_error
     - see section 3.2
   * - R7
     - Offset, the internal pole and area do not close together.
     - Large loads match well but load the mirror pole.
     - serious
     - Inputs of 2000 um2 a side and loads of 800 um2 each, C_C of 5 pF, and the follower_peaking row.
     - offset with 40 samples at each corner, peaking_db at three corners
     - see section 3.2
   * - R8
     - The supply current passes 100 nA at high codes.
     - The branches scale with IB.
     - serious
     - Only the pair scales with the code; the x stage is biased from IREF. The op bench runs code 16 and code 31.
     - op at codes 16 and 31
     - see sections 3.1 and 3.5
   * - R9
     - The PSRR bench alone fills the sign-off time.
     - 25 ms with a 100 kHz aggressor takes about 10 minutes a corner.
     - serious
     - 15 ms, the 100 Hz part over one period after 5 ms, and Gear integration.
     - timed psrr runs
     - see section 3.3
   * - R10
     - The comparison has no schematic figures.
     - signoff run simulates only extracted netlists.
     - serious
     - The prediction comparison runs signoff sim --schematic.
     - compare tests
     - see section 3.4
   * - R11
     - The noise goal is out of reach at 8 nA a side.
     - The input pair alone gives about 140 uVrms.
     - minor
     - None; the goal stays.
     - noise bench
     - not built (pending)

2 Cases of the second review
============================

Two cases were raised by reading the plan. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - case
     - what the plan missed
     - what is done
     - status
   * - S1
     - The DC path R4, R2 joins X to Y2, so Iz differs from Ix and the y inputs draw current whenever X and Y2 differ. The mirror bench holds X at Y2 and cannot see it.
     - The follower bench prints the largest Iz (Ix = 0) and the largest y input current over its three sweeps, and two stretch rows of the project hold them.
     - open: about 4 nA of Iz at tt on the schematic (section 3.2), listed in signoff/pending
   * - S2
     - The crossing study ran only the op bench, which cannot see bandwidth, gain or peaking misses that the crossings cause.
     - The study, when run, takes op, follower, mirror and ac at every crossing and compares each figure with its binding limit.
     - not built yet, listed in signoff/pending under crossings

3 Runs
======

The figures of sections 3.1 to 3.3 are from commit f0fada8, printed by ``signoff sim signoff/ddcc.toml BENCH --schematic --corner C`` on the schematic and by ``signoff run signoff/ddcc.toml`` on the extracted layout. The datasheet, sections 5 and 6, holds the full table.

3.1 Operating point
-------------------

The op bench after extraction gives a bulk shift of 0.018 mV (tt and ss_cold) and 0.27 mV (ff_hot) on both bulk nodes, against the 5 mV of the plan (R2). The smallest saturation margin is 74.8 mV (tt), 5.3 mV (ss_cold) and 69.8 mV (ff_hot), so every copy and signal device holds 4 UT (R3). The supply current is 92.8 to 95.2 nA at code 16 and 112.7 to 117.5 nA at code 31 (R8).

3.2 Follower, mirror, ac and offset
-----------------------------------

After extraction the voltage gain error is 0.93 to 1.29 %, the current gain error 0.58 to 0.73 %, the bandwidth 1594 to 1880 Hz and the peaking 0.07 to 0.18 dB over the three corners (R4, R7). The offset with 40 samples at each corner lies within -10.3 mV and 9.6 mV at 3 sigma (R7). A copy of the follower bench with Y2 and Y3 exchanged gives 199.5 % at tt on the schematic, and the y_inputs_swapped fault fails spec:voltage_gain_error in the sign-off run (R6). Iz at Ix = 0 reaches 3.7 to 4.6 nA and the y input current 3.0 to 4.0 nA over the follower sweeps (S1).

3.3 Supply rejection
--------------------

The psrr bench gives 59.3 dB at tt and 41.6 dB at ff_hot on the schematic (the AC analysis agrees within 0.05 dB), and 58.7 dB (tt), 51.7 dB (ss_cold) and 41.4 dB (ff_hot) after extraction (R1). The hand calculation at tt gives 53 dB, 6 dB below the bench, from the residual of the VG loop (datasheet, section 6). The extracted psrr runs took 250 s, 670 s and 400 s on this machine (R9). CI prints the run time of every bench and its own total.

3.4 Predictions
---------------

``python3 -m mikbody compare`` at commit 7f5a9ca ran the six benches on the schematic with ``signoff sim signoff/ddcc.toml BENCH --schematic`` and read the extracted figures of the ``signoff run`` made just before it (R10). reports/predictions.md holds 12 figures at three corners with predicted, schematic and extracted values; 35 of the 36 points fall within their tolerance on both netlists. The miss is the upper offset bound on the schematic, where the 40 samples give a sigma of 2.2 mV against the predicted 2.98 mV; 300 samples of the same bench at that commit gave 2.91 to 2.99 mV. tests/test_compare.py fails a comparison whose schematic run log or values file is missing, and one whose extracted report is missing or unfinished.

The offset budget over every matched pair (R7) is built into ``mikbody predict``; the frontier of offset, pole and area that R7 asks the tool to print comes with the sizing command, which is not built yet; the locked pending list has no key for it, so it is named here and not in signoff/pending.

3.5 Bias over the codes
-----------------------

``signoff run signoff/ddcc.toml`` at commit be9b1b6 ended SIGNOFF OPEN with drc, lvs and pex passing, the 12 spec items passing and only the fault x_stage_undersized open. After extraction every binding row holds at code 16: supply 81.8 to 84.4 nA, voltage gain error 1.06 to 1.51 %, current gain error 0.60 to 0.80 %, bandwidth 1784 to 1911 Hz, peaking 0 dB, PSRR 51.0 to 51.5 dB and offset -13.2 to 13.2 mV at 3 sigma over 40 samples. The own rows hold: peaking at codes 1 to 31 at most 0.13 dB, bias tracking 94.0 % or more, supply with IREF 92.4 nA at most and saturation margin 12.3 mV or more at codes 1, 16 and 31 (B2, B12). The stretch row of the supply at code 31 is met at 99.5 nA. ``python3 -m mikbody compare`` on the same run lists four prediction misses (datasheet, section 7.3).

4 Review of the bias over the codes
===================================

The bias was redesigned so that the pair current follows the code from 1 to 31 at every corner (datasheet, sections 4.1 and 8). One reviewer read only the specification's limits, the project's own rows and the changed plan with its schematic results, and ran nothing. The table holds each finding with what was done and the run that answers it. The runs are from the working tree that became the commit of this section, named in section 3 and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 37 25

   * - id
     - finding
     - severity
     - what was done
     - run and status
   * - B1
     - The saturation rule leaves out MAF, MA3 and MBF, and the loop table that guards them is not a row.
     - blocking
     - A row cannot break a loop inside the extracted cell, so CI runs benches/loops.py at codes 0, 1, 16 and 31 on the schematic and fails below 20 dB or 45 degrees. The VG loop is also held on the extracted netlist by bias_tracking.
     - CI step; least figures 21.9 dB (VG, code 0, ff_hot) and 47 degrees (VG, code 31, ss_cold). The extracted loops are not measured.
   * - B2
     - PSRR and the own rows had no extracted result.
     - blocking
     - The full sign-off run after the change.
     - see section 3.5
   * - B3
     - 0.85 mV of saturation margin at ss_cold leaves nothing for a low supply or swing.
     - serious
     - The excess mirror was widened to 2/6 and 4/6, which raises EA: the extracted margin at ss_cold is 12.3 mV. At ss_cold after extraction the margin is -13.0 mV with VDD at 0.475 V and -38.3 mV at 0.45 V (signoff sim signoff/ddcc.toml op --corner ss_cold --at vdd=0.45,0.475).
     - open under crossings:study, missed at 0.475 V
   * - B4
     - bias_tracking passes a loop gain of 9 (19.1 dB), reads above 100 %, and will read 75 % once the DAC is in the netlist.
     - serious
     - The row's text now says a gain below 9. The bench runs at reltol 1e-6, which gives the same figures, so the 100.4 % is the input halves' current ratio of 1.52 against the nominal 1.5. The DAC's bench will have to take the DAC's steered current out.
     - signoff sim bias; open for the DAC
   * - B5
     - With IREF and the DAC the supply passes 100 nA from code 22 up.
     - serious
     - Stated in the datasheet, section 8.6. The rows hold code 16 as the specification defines them.
     - no run; stated
   * - B6
     - Peaking at code 31 is lower than the X loop's phase margin implies for two poles.
     - serious
     - The ac bench was run at code 31 (0.10 to 0.13 dB after extraction). Vx/Vy1 also holds the input network's weight transition, so the two-pole relation does not apply.
     - signoff sim ac --at code=1,2,4,8,16,31
   * - B7
     - Without MA4 and MB4 a zero-current state may exist.
     - serious
     - Supply ramps of 10 us and 10 ms and a start with VG and VGP at VDD, codes 0, 1 and 31, three corners.
     - benches/study/startup.py; every run settles to the operating point
   * - B8
     - The loops were measured one at a time and no code step was run.
     - serious
     - Each injection breaks one net and leaves the other two loops closed. Code steps and a supply step in the time domain were not run.
     - open
   * - B9
     - Junction currents of the forward-biased sources may move the bulks and the inputs.
     - serious
     - The schematic carries drawn junction areas, and the op bench prints the bulk shift (0.17 mV at ff_hot after extraction). The input range bench is not built.
     - open under stretch:input_range
   * - B10
     - Code 0 and the crossings were not run.
     - minor
     - The loop script runs code 0 in CI (VG 21.9 dB at ff_hot). The crossings are not run.
     - open under crossings:study
   * - B11
     - Resistor mismatch of R2 and R4 moves the gain error, which is 1.48 % at ff_hot.
     - minor
     - Not run.
     - open
   * - B12
     - Several rows had no results, and the plan's results were all on the schematic.
     - minor
     - The sign-off run gives every own row after extraction.
     - see section 3.5

5 Review of the port repair
===========================

The Z copy was repaired with a 0.75 % wider Z side and a 24/8 x stage, the x stage stays class A with a stated Ix range, and the MIBD DC path stays the 2000 um poly resistor after three recorded attempts (datasheet, section 9). One reviewer read only the specification's limits, the project's own rows and sections 1, 2, 3 and 9 of the datasheet, and ran nothing. The runs below are on the schematic of commit 465ac6e with the benches of the commit of this section, unless marked.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 37 25

   * - id
     - finding
     - severity
     - what was done
     - run and status
   * - C1
     - The rows hold Z at 0.15 V and 0.35 V, while a filter node swings from 0.13 V to 0.37 V.
     - blocking
     - The ports bench also prints the error with Z at 0.13 V and 0.37 V. The row keeps its points.
     - 2.66 to 2.79 % at 0.13 V and 1.89 to 2.52 % at 0.37 V; met on the schematic, not run after extraction
   * - C2
     - The error depends on Vz - Vx, and every bench holds X at 0.25 V.
     - blocking
     - The ports bench prints the error with X at 0.13 V and Z at 0.37 V and the reverse, X set through Y1.
     - 4.7 to 5.6 %, missed. The datasheet states that the copy holds 3 % only while Z stays within about 0.12 V of X. Open.
   * - C3
     - The gain figures of section 9.2 looked inconsistent with a 0.75 % wider copy.
     - serious
     - The text now gives the untrimmed gain of about 0.994 at equal drains, which the trim moves to about 1.001.
     - The source of the 0.6 % at equal drains was not traced. Open.
   * - C4
     - Mismatch is larger than the trim and the margin, and the rows run at nominal.
     - serious
     - Forty fixed-seed samples of the mirror and ports benches were run and the figures written in the datasheet, section 9.1.
     - Current gain sigma 1.55 to 1.85 %, z_compliance up to 6.8 %. No row covers it. Missed and open.
   * - C5
     - No row bounds Iz at Ix = 0 under mismatch.
     - serious
     - The mirror bench's iz_at_zero_na under the same 40 samples.
     - Sigma 0.46 to 0.56 nA. No row. Open.
   * - C6
     - No figure gives the output resistance of Z.
     - serious
     - The ports bench prints Rz from Vz of 0.15 V to 0.35 V at Ix = 0.
     - 115, 108 and 128 MOhm. The remainder of Iz in section 9.4 was not tested with ideal sources. Open.
   * - C7
     - The resistance into Y1 and the X to Y2 path have no limit that a filter can rely on.
     - blocking
     - The filter is not drawn, so no limit was derived. The figures are printed (Ry 25 to 34 MOhm).
     - Open until the filter's capacitors and resistors are chosen.
   * - C8
     - The balance of GN against DB, which sets PSRR, is shown at code 16 only.
     - serious
     - The op bench prints mirror_balance_mv at codes 1, 16 and 31, and the psrr bench takes the code.
     - Balance 21.2 to 21.7 mV at code 1 and -6.7 to -11.8 mV at code 31 (schematic). PSRR 41.2 dB (code 1) and 46.0 dB (code 31) at ss_cold, 49.5 and 50.1 dB at tt; the psrr row holds code 16 only. Open, the low end of the codes has 1.2 dB of margin.
   * - C9
     - The stated Ix range has no margin for mismatch or for X and Z at the swing ends.
     - serious
     - The range under the 40 samples was printed. The filter's peak Ix is not known.
     - Under mismatch the 3 % step rule fails near Ix = 0 on some samples, because the copy's gain error itself passes 3 %. Open.
   * - C10
     - Rx has no limit.
     - minor
     - Rx is printed at code 16 and under mismatch (140 to 184 kOhm).
     - Open until the filter's resistors are chosen.
   * - C11
     - z_compliance and x_drive run at code 16 only.
     - minor
     - The ports bench takes the code.
     - z_compliance 2.05 to 2.19 % and x_drive 0.23 to 0.64 % at codes 1 and 31, met on the schematic; the rows themselves stay at code 16

6 Review of the sizing tool
===========================

``mikbody size`` now chooses the sizes from the limits, the tables and ``design/ddcc.toml``, ``mikbody emit`` writes the schematic, the layout's device table and the bench decks, and ``mikbody cut`` plants the x_stage_undersized fault (datasheet, section 10). One reviewer read only the specification's limits, the project's own rows and a one-page statement of the plan change, and ran nothing. The runs below are ``signoff run signoff/ddcc.toml`` at commit a3965c4 on the tool-sized core, the loop script and ``mikbody size`` runs of the same commit, unless marked.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 37 25

   * - id
     - finding
     - severity
     - what was done
     - run and status
   * - S1
     - The fault is planted just past 2 % on the axis where weak inversion makes the tables least sure, so it may measure below 2 % or fail another row first.
     - serious
     - The sign-off's fault run rebuilds the schematic and the layout from the patched sizes file and runs the row after extraction.
     - 2.66 %, 5.94 % and 2.16 % (tt, ss_cold, ff_hot) against 2.74 % predicted at tt; caught at every corner. The margin at ff_hot is 0.16 %. The other rows were not run on the fault.
   * - S2
     - A consistency check could catch the fault instead of the electrical row.
     - serious
     - The fault entry names spec:voltage_gain_error, and the sign-off runs that row alone on the patched copy.
     - The patched copy built its views and layout (``make views``) and failed only the named row. Closed.
   * - S3
     - Peaking at codes 2, 4 and 8 is not in the model.
     - serious
     - The own row runs the ac bench at codes 1, 2, 4, 8 and 31 after extraction.
     - 0 dB at codes 1 to 8 and at most 0.36 dB at code 31; met. The model still holds codes 0, 1, 16 and 31 only.
   * - S4
     - The PSRR model has no substrate term from the aggressor.
     - serious
     - The psrr row runs with the aggressor after extraction.
     - 58.7, 50.8 and 57.1 dB against 62.9, 51.1 and 68.3 dB predicted; the ff_hot miss stays in ``signoff/pending``. A run without the aggressor was not made.
   * - S5
     - Forty samples leave sigma uncertain by about 11 %, so a 13 mV target is thin.
     - serious
     - None beyond the row's own 40 samples.
     - 10.64 mV after extraction at ss_cold. A 200-sample run was not made. Open.
   * - S6
     - x_drive has no model, only the 15 nA rule on M17.
     - serious
     - The own row runs after extraction.
     - 0.64 % at ff_hot, met. The rule was not derived from a sweep of the M17 current. Open.
   * - S7
     - The Z trim uses the gm of M16 alone, at one corner.
     - minor
     - The mirror and z_compliance rows run after extraction at every corner.
     - Current gain error at most 0.138 % and z_compliance at most 2.18 %, against 2.20 % predicted; met.
   * - S8
     - The loop rules are thin and the model is held at one point.
     - serious
     - The loop script runs at codes 0, 1, 16 and 31 on the schematic in CI, and the bias row runs after extraction.
     - Every loop holds 20 dB and 45 degrees on the schematic; tracking 94.0 % at ff_hot. The model's phase lies within 8 degrees either way at tt and ss_cold, so the 45 degree rule holds no margin. The loops were not run after extraction. Open.
   * - S9
     - The passive corners are not stated.
     - minor
     - Read ``mikbody/tables.py``: the passives are swept at each corner with its res and cap models.
     - C_B of 14 um is 0.40, 0.45 and 0.35 pF (tt, ss_cold, ff_hot). Closed.
   * - S10
     - The result may depend on the order of the coordinates and on units.
     - minor
     - ``mikbody size`` with the ladders in reverse order (a copy of the design file in /tmp). The shortfall is already divided by each target.
     - The same sizes from the hand-chosen start. From the middle the reverse order reached every target at 13,537 um2 where the committed order stopped short. Closed for this design.
   * - S11
     - The targets are guessed before any prediction error is known.
     - serious
     - ``mikbody compare`` on the tool-sized core gives each figure's error (``reports/predictions.md``).
     - Every binding figure within its tolerance after extraction except PSRR at ff_hot (10.8 dB high, more than the 6 dB guard). Open for PSRR.
   * - S12
     - A binding row out of reach still gave a sizes file.
     - serious
     - ``mikbody size`` now writes nothing and exits 3; ``tests/test_size.py`` holds it with a limit just past the tables.
     - Closed.

7 Review of the search from the specification alone
===================================================

``mikbody size`` now searches from the specification alone: no start of sizes, ranges over the kit's widths and lengths, the bench conditions read from the design file, a batch model over points, corners and codes, and a seeded search of a Sobol sample, differential evolution and local steps (datasheet, section 10.1). One reviewer read only the specification's limits and the new plan (datasheet section 10.1 and ``design/ddcc.toml``), and ran nothing. Ids are of this section. The runs named are of this issue's commits, given in the datasheet's section 10 with their commands.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 37 25

   * - id
     - finding
     - severity
     - what was done
     - run and status
   * - S1
     - The tool writes a point on the model's word alone, and the least-area point is where the model errs in its own favour.
     - blocking
     - Nothing inside the tool: no ngspice run judges a candidate before it is written. The written sizes go through ``signoff run`` after extraction, and the altered-specification study runs the schematic benches on every case's sizes (datasheet 10.8).
     - Open. The tool's prediction against the extracted figure of every row is in datasheet 10.4 and ``reports/predictions.md``.
   * - S2
     - The offset guard (13.05 of 15 mV) is smaller than the scatter of the 40-sample statistic.
     - blocking
     - Not changed; the offset row runs with signoff's fixed seed, so the committed figure is one draw of the statistic.
     - Open. No run with other mismatch seeds was made in this issue.
   * - S3
     - PSRR is modelled without the substrate path, supply_current_top and area are stretch rows, and the unmodelled rows (noise, thd, input_range) drift with the least area.
     - major
     - The report lists every row the model does not give ("not modelled by the sizing"). supply_current_top stays a stretch row, as in the limits.
     - Open for the PSRR substrate term; the unmodelled rows are judged by signoff only.
   * - S4
     - A row without a figure counts 100 % short while figures can be far more, and shortfalls in different units are summed.
     - major
     - Each shortfall is divided by its target; a missing figure counts as 100 % so that fewer missing rows rank ahead (``tests/test_search.py``, missing rows rank behind).
     - Partly: the ranking by count of missing figures first and the normalisation by guard band were not built.
   * - S5
     - The loop phase rule holds no margin at tt and ss_cold, where the model errs by up to 8 degrees either way.
     - major
     - Not changed. CI runs benches/loops.py at codes 0, 1, 16 and 31 on the schematic, which fails below 45 degrees.
     - Open for the per-corner margins; the loop script's result on the new sizes is in datasheet 10.4.
   * - S6
     - 6,144 evaluations over 3.3e13 points leave the result hanging on the seed.
     - major
     - A round that finds no point meeting every target is followed by one with the next seed, up to three rounds (``tests/test_search.py``, second round). ``benches/bench_size.py --seeds 1,3,4`` met every target with each of those seeds, which had found nothing in one round, at least areas 10,573 to 11,711 um2 against the committed seed's 12,351 um2 (datasheet 10.7).
     - Open: the committed seed meets every target in its first round; six of the eight altered specifications found no point in three rounds, one of them easier than the committed one (datasheet 10.8).
   * - S7
     - The fixed choices (R_L, the bias-loop devices) and the rule values were set under one condition and are used under any.
     - major
     - The altered specifications change the load and IREF with the choices held (datasheet 10.8).
     - Open: the choices are not searched and are not checked against changed conditions.
   * - S8
     - The conditions are copied from the prose of the limits, and the codes are listed twice.
     - major
     - Not changed; the conditions live in one place for the tool and the benches (``[conditions]``), and code 0 is judged by the search's codes.
     - Open: no check ties ``[conditions]`` to the limits' text.
   * - S9
     - The Z ratio is set at tt only, from the ends of the Z swing.
     - major
     - Not changed (as finding S7 of section 6).
     - z_compliance and current_gain_error after extraction in datasheet 10.4.
   * - S10
     - The verdict names conflicts from points a summed objective happened to visit, and does not tell a range bound from a physical limit.
     - major
     - The report says "no evaluated point meets these rows together", and the binding list says where a size stands at the end of its range.
     - Partly; no short search on a conflict's own shortfall is run before it is named.
   * - S11
     - The res and cap corners may not be applied, and a corner outside the tables would be judged against the nearest.
     - major
     - Read ``mikbody/tables.py``: the passives and devices are swept at every corner of the limits before a search, so no corner lacks its tables.
     - Closed by reading.
   * - S12
     - A fixed seed alone does not give the same file byte for byte.
     - minor
     - scipy is pinned to 1.17.1 in CI and pyproject.toml; a batch is split into parts by its size, not by the count of workers; equal areas go to the least index tuple (``tests/test_search.py``).
     - CI runs ``mikbody size --check``; its result is in the closing note of this issue.

8 Review of the wells on the gate nodes
=======================================

The bias generator's PMOS outside the input array now sit in wells tied to their gate nets, and the four on VGP draw their sources on inner strips (datasheet section 11.1). One reviewer read only the specification's limits and a one-page plan of the change, and ran single-device decks of the kit's models in a scratch folder. Ids are of this section. The runs named are of this issue's commits, given in the datasheet's section 11 with their commands.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 37 25

   * - id
     - finding
     - severity
     - what was done
     - run and status
   * - W1
     - The forward-biased source-well junctions put current into VGP, whose only pull-down is MB3; at sf 75 C a single-finger device leaks about 3 % of its channel current into its well.
     - fault at sf_hot
     - Confirmed before the change landed: with edge sources MB3 sank 0.53 nA at sf_hot, of which MBF supplied 0.08 nA, and the VGP loop fell to 10.7 dB (double injection on the schematic of a scratch sizing). M17, M18, MBP and MFP now draw VDD on their inner strips (netlist and layout), and on the same sizes the VGP loop came back to 27.5 dB. The well currents into EA and EB, and every well current in the sizing model, are not modelled.
     - Partly: VGP loop at sf_hot in the loop table of datasheet 11.4; EA and EB open.
   * - W2
     - The plan's figures depend on junction geometry that it does not state, and without AS and PS the model gives a size-independent junction.
     - fault until shown
     - The schematic carries the AS, PS, AD and PD of the drawn strips for every device on VGP (inner sources) and the input array; the extracted source areas and perimeters of M17, M18, MBP and MFP equal the schematic's, summed by a scratch script over the extracted netlist of a scratch sizing.
     - Closed for the VGP devices; the loop devices on EA and EB carry the default geometry of one finger.
   * - W3
     - With the well on the gate the current responds about 1.3 times more to VSG, so ripple or substrate pickup on VGP moves M17 and M18 more.
     - risk
     - The psrr bench runs at the three corners in ``signoff run`` and at the two crossings of least margin in the crossing study. The noise bench is not built.
     - PSRR in datasheet 11.3; noise open (stretch row, not built).
   * - W4
     - The well-to-substrate capacitance now sits on VGP, EA and EB and couples the substrate aggressor into them.
     - risk
     - Judged by the psrr bench after extraction, whose aggressor shares the substrate. The ratio of VGP ripple to VDD ripple was not printed.
     - PSRR in datasheet 11.3; the ripple ratio open.
   * - W5
     - New well capacitance on EA and EB and the steeper gain change the loops' phase.
     - risk
     - CI now runs the loop script on the extracted netlist as well, at 20 dB and 45 degrees, and the crossing study gives the loops at every crossing on the schematic. No gain margin, code-step transient or overshoot check was added.
     - Loop tables in datasheet 8.3 and 11.4.
   * - W6
     - The drain-well junctions of M17 and M18 forward bias when X or Z sits above VGP.
     - note
     - The ports bench holds Z at 0.15 and 0.35 V (z_compliance) at every corner and crossing.
     - Datasheet 11.3.
   * - W7
     - The vertical PNP of a forward-biased source is not in the MOSFET model.
     - note
     - Not modelled.
     - Open.
   * - W8
     - A loop whose well is its gate node may start up in, or latch into, a second state; at fs 75 C the state with VGP at VDD stays possible.
     - risk
     - Not run as asked (nodesets at both rails, supply ramps). One mismatch sample of the follower bench at tt converged to a false state at its first point (GN at 855 V, IB at 3.3 V) and to the normal state when swept from the other end; the bench now sweeps outwards from the nominal inputs. At fs_hot the VG and VGP loops fail (datasheet 11.5).
     - Open for start-up.
   * - W9
     - Wells at other potentials bring spacing and latch-up rules, and area.
     - risk
     - Wells of different nets keep 1.4 um; DRC passes in ``signoff run``. No latch-up rule deck is run.
     - Partly.
   * - W10
     - The crossings leave out the supply at sf_cold and fs_hot, the code and mismatch, and the plan's figures are of the old sizes.
     - fault of the verification
     - The study runs every bench at codes 1, 16 and 31 where its rows ask, on the extracted netlist of the final sizes. The supply crossings stay those of the plan; mismatch runs only at the three corners (datasheet 12).
     - Partly. At sf_cold the bias loop fails below 0.5 V: 0.1 % tracking at 0.475 V, extracted. The rows are claimed at 0.5 V (datasheet ports table and 11.5).
   * - W11
     - The spread shrinks by about 0.76, so the node still uses about two thirds of the supply, and nothing changes at zero VSG.
     - note
     - Agreed; the VG loop at fs_hot stays out of reach (datasheet 11.5).
     - Listed in ``signoff/pending``.
   * - W12
     - The kit's mismatch varies only vth0, and its sf label is the slow PMOS.
     - note
     - Datasheet 11.1 names sf as the slow PMOS.
     - Closed by writing it down.
