Design review
=============

Each finding of the design reviews of the architecture stands below with
its fix and the test or run that covers it. The device stage, the mismatch
study, the nominal Qcrit of the cells, the cell Monte Carlo and the Qcrit
surrogate are built for every corner of a study. Results, reports, decks
and misses are named by kit and corner, ``make check`` runs a signoff
configuration for every corner, and the strike deck runs on its breakpoint
grid.
The default study and its signoff configuration hold the one corner tt at
1.8 V and 24.85 C. The SG13G2 study has the corner tt at 1.2 V and
24.85 C, with its device stage, mismatch study, draw maps, the nominal Qcrit
of its cells and the cell Monte Carlo and surrogate of its two latch cases
built. The corners at -40 C and 125 C and the Liberty latch are not built
yet. A finding whose part is not built names the part
that will cover it, and that part stands in signoff/pending until it is
built.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - r_c(VG) solved from each sample's own Idsat rebuilds that sample's
       current, so the full sigma_ID prediction stayed within 1.6% of Monte
       Carlo even with the nominal Vth0 in every sample.
     - serious
     - The prediction takes the CoV of one fitted r_c per sample over
       VG_ref ±0.2 V. The per-step r_c feeds only the sensitivities and the
       split of the variance.
     - The fault nominal_vth0 of signoff/axmis.toml, which the faults check
       of ``make check`` must see fail the predict row
       sigma_id_error_nfet_w2_l0p5 (0.331 with the patch against 0.114
       without it, in ``axmis predict`` on the stage's 200 kept samples).
       tests/test_mismatch.py holds the predict figures equal to the
       stage's own.
   * - R2
     - Moving only the strike of asym_q1 to qb reinforced the stored state.
       The search ended at its bound with no flip, which is a failed run
       and not a caught fault.
     - serious
     - The patch exchanges q and qb where asym_q1 instantiates the cell, so
       the strike, the state and the probe move together.
     - The fault node_exchange of signoff/axmis.toml, which must fail the
       row qcrit_asym_q1 on a value (8.06 fC against 13.23 to 14.62 fC in
       ``signoff sim`` of the strike bench with the patch applied).
   * - R3
     - A replay margin of error minus bound is negative for every passing
       sample, and signoff failed it.
     - serious
     - The post script prints abs(Q_regression - Q_ngspice) /
       max(0.05 Q_ngspice, 0.2 fC), held at most 1.
     - The rows replay_CASE of the strike bench, which pass on every one of
       signoff's 300 samples (worst 0.286, latch_n1), and
       tests/test_surrogate.py, which holds the post script's ratio equal
       to the stage's own.
   * - R4
     - The budget left out two strike cases, the longer latch search and
       the post script, and CI needed about 74 minutes on 2 cores.
     - serious
     - Monte Carlo searches run 11 halvings over 0.5 to 2 times the nominal
       Qcrit (9 since R19), the post script evaluates the written JSON on the
       standard library alone, and the budget counts all eight cases (about
       37 minutes on 2 cores).
     - The CI time on 2 cores in the closing note of each step.
       tests/test_replay_load.py fails where the post script loads numpy,
       and ``axmis replay-time`` measures it (medians of 20 runs on one
       core of 0.054 to 0.072 s a sample on sky130 and 0.055 to 0.090 s on
       SG13G2 in four measurements at load averages of 2.5 to 5).
   * - R5
     - ngspice's step control undersampled the 5 ps rise of the strike, and
       Qcrit came out 8% high at a 20 ps step.
     - serious
     - The maximum step is tau_r/2, held since R19 by the breakpoint grid
       through the strike's rise. Each run integrates the strike current
       through a 0 V source, fails when the delivered charge is off by more
       than 0.5%, and reports Qcrit from the delivered charge.
     - tests/test_cells.py, in which a 20 ps step delivers 184 fC of a
       nominal 200 fC and fails the charge check. The step study of the
       cells report at commit c5b2ec1 moved keeper_q1 by 0.13% from tau_r/2
       to tau_r. The step study of reports/cells_sky130_tt_1p80v_24p85c.md
       holds every case against a plain reference step.
   * - R6
     - The area-law sizes reached only part of the kit's W and L bins, and
       the 10 mV gate grid inflated sigma_DIBL at long L.
     - serious
     - W of 0.42 and 10 um against L of 0.15, 1.5 and 15 um, with Vth0 and
       the DIBL crossings refined on a 1 mV sub-sweep.
     - The sizes and the 1 mV sub-sweep are in the device stage. The
       mismatch stage measures the method's floor of every spread over four
       phases of the gate grid, and
       reports/mismatch_sky130_tt_1p80v_24p85c.md marks each spread below it
       and gives the area-law table.
   * - R7
     - Two independent 200-sample estimates of a sigma differ by more than
       20% often enough that a correct build failed about one time in four
       over all goals.
     - serious
     - signoff's Monte Carlo takes 1,000 samples for device_mc and 300 for
       each qcrit bench, and the lowest step above threshold is one of the
       three checked.
     - The device_mc bench of 1,000 samples, whose lowest checked step is
       the lowest above threshold. A signoff run with ``--seed 7`` is kept
       as a score in the closing note of the mismatch step. The strike
       bench takes 300 of signoff's samples.
   * - R8
     - A surrogate that gave the main share of the variance of keeper_q1 to
       the wrong pull-up passed the replay and sigma checks.
     - serious
     - Each transistor's delvto is shifted by +2 sigma in a nominal deck,
       and the surrogate's change of Qcrit must lie within 20% or
       0.1 sigma_Qcrit of the simulated change.
     - The predict rows attribution_CASE (worst 0.56, keeper_q1), and
       tests/test_surrogate.py, in which the simulated changes of
       keeper_q1's two pull-downs are exchanged and the case fails
       attribution at both degrees and leaves the written model.
   * - R9
     - signoff does not accept a goal as the check that a fault must fail,
       so a fault aimed at a goal fails the faults check.
     - serious
     - Every figure that a fault must fail is a binding spec row. Goals hold
       only predictions against signoff's Monte Carlo.
     - ``signoff validate`` and the faults check of ``make check``. The
       planted fault "maximum gm taken at VD = VDD" fails the device_check
       Vth0 row on a value.
   * - R10
     - PSP devices (sg13_lv_nmos) give no terminal charges, and their
       capacitances carry the opposite sign to BSIM4's.
     - moderate
     - C_eff comes from the gate capacitances, differenced over two lengths,
       with the sign set per model family (-(csg + cdg) on BSIM4,
       +(csg + cdg) on PSP), and is compared once with the charge method on
       sky130.
     - The test that holds C_eff between 0.8 and 1.0 of the oxide
       capacitance from toxe, and the test that holds C_eff within 3% of the
       charge method (tests/test_extract.py and tests/test_devices.py). The
       charge-method figure is reported in
       reports/devices_sky130_tt_1p80v_24p85c.md. test_ceff_against_ac of
       tests/test_sg13g2_devices.py holds C_eff of both kits and both types
       within 1e-6 of an AC measurement at 1 MHz, and
       reports/devices_sg13g2_tt_1p20v_24p85c.md gives C_eff / C_ox (0.798
       and 0.670) with no charge method.
   * - R11
     - The nominal Qcrit of keeper_q0 moves by 12% between 298 K and 233 K,
       so one window cannot hold at every corner.
     - moderate
     - Each corner gets its own nominal rows, and in CI the extra corners
       run the cell Monte Carlo for the latch cases only.
     - Partly built. Each corner gets its own generated strike deck with
       its nominal Qcrit table, and each further corner its own signoff
       configuration and limits file. The temperature corners are not
       built yet, and the rows qcrit_CASE hold the tt corner only.

Cases of the second review
--------------------------

The second review of the architecture raised five cases. A case that
adds a rule to a part not yet built stands in signoff/pending under the key
given below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - ID
     - Case
     - Outcome
     - Covered by
   * - C1
     - The area laws are fitted on the six area-law sizes and never gated
       at a size outside them. The case holds by reading the kit: the
       nfet_01v8 subcircuit multiplies its mismatch by three geometric
       factors whose product is 0.99 at 10/15, 1.29 at 2/0.5, 2.57 at
       0.84/0.15 and 4.15 at 0.42/0.15, so no single A fits every size.
     - Rule added. The mismatch stage will gate the area-law sigmas at
       0.84/0.15 and 2/0.5 (added to the study for this) within 20% of
       Monte Carlo, and write only the laws that pass.
     - Built. A law is written only within 20% at every fitted and unseen
       size, and the predict rows law_error_* hold each written law.
       reports/mismatch_sky130_tt_1p80v_24p85c.md gives every law's errors.
   * - C2
     - The feedback inverter of latch_node is always on, so a D latch built
       on it may fail to write a 1. The case holds. In the probe deck
       tests/cases/latch_write_probe.sp at tt, the node stalled at 0.18 V,
       below VDD/2, with a minimum inverter driving D through the open gate
       (tests/test_review_cases.py).
     - Rule added. The feedback inverter of latch_node is a clocked
       (tri-state) inverter from the start, enabled in the strike cases,
       and a bench writes 0 and 1 through the input gate.
     - decks/latch_write.sp and the rows latch_written0, latch_held0,
       latch_written1 and latch_held1 of the bench latch_write (written and
       held to within 0.1 mV of each rail in the run of ``axmis cells``).
   * - C3
     - The constant-current DIBL at I_crit reports DIBL at long L where
       there is none (0.040 V/V for the 0.42/15 nfet in tests/test_review_cases.py).
     - Held as a comparison. The model takes the constant-current DIBL at
       I_crit, as the users' brief asks. The report gives beside it a
       weak-inversion DIBL at I_crit/100 with the 10 mV curve divided by
       its drain factor (0.00025 V/V for the same device).
     - The binding signoff row device_check.dibl_long, which holds that
       comparison of every L = 15 um device at or below 0.005 V/V, and a
       test on a synthetic weak-inversion curve with no DIBL.
   * - C4
     - The later stages cannot fit within the 60 minutes of CI on 2 cores.
     - Partly built. One strike deck holds all eight cases and ends at
       1.5 ns. The budgets of the temperature, SG13G2 and Liberty stages
       are not fixed yet.
     - reports/cells_sky130_tt_1p80v_24p85c.md (every case equal to four
       places at 1.5 and 3 ns and alone) and brief:budget_later_stages
   * - C5
     - The planted mismatch fault never runs in its bench, because the
       predict bench simulates nothing and only reads the results that the
       mismatch stage has already written.
     - Rule added. Each mismatch sample keeps its raw sweeps, and the
       predict bench redoes extraction and propagation from them. The fault
       copy carries the sweeps, and the same copy without the patch must
       pass.
     - Built. ``axmis predict`` reads the kept sweeps under
       build/mismatch/results/, and the fault nominal_vth0 fails its row
       on a value. tests/test_mismatch.py stops predict on a missing or
       garbled kept sweep.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The report's I_crit column was the 10 mV current at Vth0 divided by
       0.3225, 3.10 times the thesis's critical current, with no word of
       it. An independent extraction read it as 67.7% off on every device.
     - moderate
     - I_crit is the thesis's plain 10 mV current at Vth0. The report gives
       the reference current I_ref = I_crit / (1 - exp(-q VD/kT)) / 100 of
       the weak-inversion comparison beside it.
     - tests/test_extract.py (both currents on a synthetic curve),
       tests/test_devices.py (I_crit against the deck's own) and
       tests/test_review_cases.py (the constant-current DIBL by hand on the
       0.42/15 nfet). reports/devices_sky130_tt_1p80v_24p85c.md gives the
       columns.
   * - R13
     - A result was keyed by the deck's text, which names the netlist and
       the kit's files by path, so an edit to either was reused. A failed
       stage left its old result for the report, and a stored result
       changed in its third digit was taken as it stood.
     - serious
     - Results are keyed by the deck and the contents of every file that it
       includes, carry a checksum, and are run again when damaged. A stage
       removes its result before it starts.
     - tests/test_commands.py drives the command line on a copy of the
       project: an edited netlist, nested includes, a changed digit, a
       truncated, empty or garbled result, and a failed stage.
       tests/test_corners.py holds a stored run's key when the checkout
       moves to another folder, because include lines enter the key by
       file name and contents.
   * - R14
     - The first release alone measured 48 minutes of CI on 2 cores.
     - serious
     - One strike deck holds all cases of a corner, runs end at 1.5 ns, and
       delvto tables replace twins on sky130.
     - The strike deck, the 1.5 ns run and the delvto tables are built
       (reports/cells_sky130_tt_1p80v_24p85c.md gives the deck times). The CI
       time on 2 cores stands in the closing note of each step.
   * - R15
     - The leakage guard at VG = 0 stops about 90% of 200-sample studies on
       the pfet 0.84/0.15, and the pfet 0.42/0.15 at 398 K.
     - serious
     - The sweeps start at -0.3 V, and the guard holds I_crit, and I_ref of
       the weak-inversion comparison, 10 times above the VDD curve's floor.
     - tests/test_review_cases.py extracts the pfet 0.84/0.15 at +3 and +6
       kit sigmas of delvto (I_ref 8.2 and 4.1 times the VG = 0 current, 547
       and 480 times the floor) and the pfet 0.42/0.15 at 398 K (124 times
       the floor), stops a curve whose floor lies within 10 times I_crit
       with the device named, and leaves the comparison not read where the
       floor lies within 10 times I_ref. tests/test_extract.py holds both
       guards just either side of the margin.
   * - R16
     - The project's DIBL departs from the thesis's constant-current
       method, which roughly halves DIBL on short devices and moves r_c
       (0.4705 to 0.4342 on the 0.42/0.15 nfet).
     - serious
     - Fixed. The model takes the thesis's constant-current DIBL at I_crit
       (DIBL1 below), and the report gives the weak-inversion DIBL and the
       r_c that it would give beside it.
     - The device_check rows dibl_difference_SIZE and
       reports/devices_sky130_tt_1p80v_24p85c.md.
   * - R17
     - A law in WL alone met the unseen sizes but missed its own fitted
       sizes 0.42/1.5 and 0.42/15 by 20%.
     - moderate
     - A law is written only where it lies within 20% at every fitted and
       unseen size, and the nfet law gets a width term.
     - The geometry law A/sqrt(WL) (1 + B/W)(1 + C/L)(1 + D/(WL)) of the
       nfet's Vth0 met every size within 6.7% in the stage's run, and the
       plain law missed 0.42/0.15 by -61%. tests/test_arealaw.py refuses a
       law just over 20% at one size.
   * - R18
     - The degree rule kept a degree-1 surrogate that fails attribution.
     - serious
     - Degree 2 where degree 1 misses the replay or the attribution bound.
     - The stage's rule and tests/test_regression.py. In the run that made
       reports/surrogate_sky130_tt_1p80v_24p85c.md, degree 1 met both
       bounds in every case (keeper_q1 attribution 0.56), because the
       features are each transistor's Vth0, DIBL and r_c from the tables,
       which curve in delvto, and not delvto itself.

Findings of the review of the later stages
------------------------------------------

R19 and R20 are graded serious here because each would have failed CI or
lost a listed miss without a word. R23 is graded moderate because a chance
miss when a part is built leaves a size or case out of its model and on
the list, which costs coverage and not a failed CI. R24 is graded moderate
because it arises only at time constants away from the study's defaults.
R25 to R27 come from the check of the corrected sigma_ID prediction and are
graded serious, because each would have dropped a listed miss, passed a
planted fault or put a clamped curve into a model without a word.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - From the plan's own unit costs a new temperature corner took about
       9.8 minutes of CI on 2 cores instead of 6, and the two latch cases
       cost 3.5 to 4.4 s a sample on SG13G2 against 1.7 to 1.9 s on
       sky130. The plan reached about 61 minutes before the Liberty step.
     - serious
     - A Monte Carlo search runs 9 halvings and runs a bracket end only
       where the halvings leave it in doubt, so a sample takes 9
       transients instead of 13 with the same guarantee. The transient step
       is held by a grid of breakpoints through the strike and may grow to
       25 ps elsewhere. The new corners and kit keep 150 project samples of
       the latch cases, and a step whose measured time passes 55 minutes
       brings its own cut.
     - The CI time pinned to two cores in the closing note of issue 15.
       test_monte_carlo_end_in_doubt_that_misses_fails of
       tests/test_cells.py, whose two cases (a case that flips at every
       trial and then at its lower end, and one that flips at no trial and
       then not at its upper end) must fail the run after 10 transients,
       and test_monte_carlo_ends_in_doubt_that_hold. The step study of
       reports/cells_sky130_tt_1p80v_24p85c.md, where the grid lay within
       0.020% of a plain 1.25 ps step in every case, and that of
       reports/cells_sg13g2_tt_1p20v_24p85c.md, where it lay within 0.029%
       in every case of SG13G2 (latch_n0 and asym_qb1). With the grid a case
       no longer reads exactly the same beside other cases. keeper_q1
       reads 7.06748 fC beside latch_n0 and 7.06901 fC alone on the same
       time points, because the other case's nodes change where Newton
       stops iterating. test_shared_deck_equals_decks_of_one_case holds
       the two to 1e-6 and fails, so it stands in signoff/pending as
       miss:test/shared_strike_deck.
   * - R20
     - The keys miss:sigma_id/SIZE, miss:area_law/TYPE/PARAMETER and
       miss:surrogate/CASE carried no corner or kit, and a stage replaced
       every row that matched the prefix. The tt row of nfet_w0.42_l0.15
       (-22.1%) would have been erased by the same size's row at 398 K,
       with no difference in the committed list.
     - serious
     - A miss key carries the result name of its corner
       (miss:sigma_id/RESULT/SIZE, miss:area_law/RESULT/TYPE/PARAMETER and
       miss:surrogate/RESULT/CASE), and a stage replaces only its own
       corner's rows.
     - tests/test_corners.py: test_misses_of_two_corners_both_stay,
       test_surrogate_misses_carry_their_corner and
       test_two_corners_keep_their_results_reports_and_decks.
   * - R21
     - The Surrogate section gave SG13G2 twins swept inside each sample and
       the SG13G2 section gave draw maps read from the printed draws, and
       only the maps were in the budget. Twins inside each of signoff's 300
       samples would have swept about 20 devices a sample, and the post
       script's input differed between the two.
     - serious
     - Draw maps only. The latch deck prints the four draws of every
       transistor, and the post script ``python -m axmis.replay
       ihp-sg13g2`` evaluates the written maps from their JSON on the
       standard library alone (axmis.evaluation).
     - The rows replay_latch_n1 and replay_latch_n0 of the bench
       strike_latch in signoff/axmis_sg13g2.toml, and the post script
       against the stage at one sample in
       tests/test_sg13g2_surrogate.py.
   * - R22
     - The latch cases hold about 20 transistors with four draws each, so
       signoff's 300 samples hold about 24,000 draws, and a design that
       stopped at 4 sigmas would meet a draw beyond it in about 78% of runs.
     - serious
     - The design of each draw map spans -6 to +6 kit sigmas on each draw,
       and a draw beyond it fails with the instance, draw and value in the
       message and is never extrapolated.
     - tests/test_drawmap.py, whose draws at 6.0001 sigmas on each draw and
       sign must fail and at 5.9999 must pass, and the map test of
       ``axmis maps`` against 20 direct kit draws of each size that the
       design never held. The widths of 0.15 um miss that test
       (reports/maps_sg13g2_tt_1p20v_24p85c.md), so their maps are not
       written yet.
   * - R23
     - signoff/axmis.limits.toml holds 47 goals, each with a chance of
       about 0.054% of failing a correct build. Three more configurations
       add about 41 goals each, and the chance that one of about 170 goals
       misses on a correct build rises to about 9%.
     - moderate
     - Goals stay at every size and case. The mismatch and surrogate
       reports give each prediction's 95% sampling interval beside that of
       its Monte Carlo, so that a sampling miss can be told from a model
       miss. brief:mismatch_sample_count is no longer pending, because
       more mismatch samples would take the study past 200, where the
       users' range of 50 to 200 samples ends. The surrogate report names
       the case nearest its bound with its interval instead (sram6t_q1,
       which held its goal at 0.19968 against 0.2 in the CI sign-off run at
       c15acaa).
     - The tables Sampling intervals of reports/mismatch_RESULT.md (full
       prediction and Monte Carlo sigma_ID/ID at the three checked steps
       of every size, 1,000 resamples) and reports/surrogate_RESULT.md
       (predicted and Monte Carlo sigma_Qcrit of every case, 200 and 1,000
       resamples). tests/test_resample.py holds the resampled interval of
       the SD of 200 normal samples against the chi-square interval,
       an interval of the stage that must hold its full-sample value, and
       the refusal of too few samples, NaN and a missing seed.
       tests/test_mismatch.py and tests/test_surrogate.py hold the stages'
       intervals and kept samples, and tests/test_report.py and
       tests/test_report_surrogate.py the tables.
   * - R24
     - At tau_r = 2 ps and tau_f = 200 ps a grid spaced by tau_r after the
       rise held 507 breakpoints, and a nominal search took 45,040 time
       points and 17.8 s against 12,160 points and 5.2 s with a plain
       2.5 ps step. At tau_f = 300 ps a 1.5 ns run left 0.96% of the charge
       undelivered, and every trial failed the 0.5% check.
     - moderate
     - After the rise the grid's spacing follows tau_f. The run ends at the
       later of the study's stop and the strike's start plus 10 tau_f plus
       the 0.5 ns settling window, which is the last 0.5 ns of the run. The
       study check refuses time constants below 1 ps and a tau_r that is
       not below tau_f. The step study runs at the study's own time
       constants against a plain step of min(1.25 ps, tau_r/4).
     - The study-check tests of tests/test_study.py just inside and just
       past each bound, and the step study of
       reports/cells_sky130_tt_1p80v_24p85c.md at the study's own time
       constants.
   * - R25
     - The users ask for the sensitivity formula's full prediction beside
       the reduced one, held within 20%. Making the corrected form the
       judged sigma_ID model would have left the thesis's misses on the
       three short nfets (-23.4% at 0.42/0.15, -23.9% at 10/0.15 and
       -26.3% at 0.84/0.15 in the review run) as findings and off the
       printed list.
     - serious
     - The sigma_ID model stays the thesis's full form with its misses
       listed. The corrected form is a second model beside it
       (sigma_id_corrected in build/mismatch/model_RESULT.json) with
       binding rows corrected_error_SIZE, stretch rows cpred_SIZE_sN, goals
       gap_corrected_SIZE_sN and misses of its own under
       miss:sigma_id_corrected/RESULT/SIZE.
     - The rows miss:sigma_id/sky130_tt_1p80v_24p85c of signoff/pending
       (15 sizes, -34.8% to +72.2%), which the run of the report
       "Mismatch at sky130_tt_1p80v_24p85c" wrote beside a corrected model
       of all 16 sizes, and that report's section
       Forms, which gives the reduced, full, area-law and corrected forms
       at every size. test_corrected_misses_just_past_the_bound of
       tests/test_mismatch.py and test_misses_of_two_corners_both_stay of
       tests/test_corners.py hold the keys of both models.
   * - R26
     - On SG13G2 the factuo and w draws scale the current and not the
       threshold. Carried as an offset on r_c, that part blew up where
       1 - r_nom is small (+189.5% at nmos 0.15/10 and +207.2% at pmos
       0.15/10 in the review run, 7 of 16 sizes within 20%). On sky130 the
       same form let the planted nominal-Vth0 fault pass at 6 of 16 sizes,
       because the fitted r_c absorbed the lost threshold spread.
     - serious
     - The part of the draw's r_c that the move of the nominal curve does
       not explain scales the current through G(r) = (1 - r)/(1 + r).
     - test_model_damage_moves_every_size_past_the_bound of
       tests/test_corrected.py, on four made-up sizes whose samples are the
       nominal curve moved by a drawn threshold. The intact model holds
       every size within 0.3%, and with the Vth0 spread removed, the r_c
       spread doubled or dropped, or the Vth0-r_c correlation set to zero
       every size misses by 41% to 97%. The nominal_vth0 fault, applied to
       a copy and run through ``axmis predict`` on the 200 kept samples,
       moved corrected_error of all 16 sizes to 0.68 to 0.87. On SG13G2,
       where mismatch is not a gate shift, the run of
       reports/mismatch_sg13g2_tt_1p20v_24p85c.md holds all 16 sizes with
       the corrected form (worst -11.8%, pmos 0.15/0.13), and the rows
       corrected_error_* of signoff/axmis_sg13g2.limits.toml hold them.
   * - R27
     - The reference current and r_shift were read with interpolation that
       holds the last value past the sweep. With the nominal sweep cut at
       1.8 V, the current-factor form read clamped values and missed by -30
       to -50% at 1.8 V on every size.
     - serious
     - After the draws the stage runs one nominal deck whose coarse sweeps
       end at the furthest point that a draw reads plus 0.05 V (vgstop of
       decks/idvg.sp, VDD by default). A draw that reads the curve outside
       the sweep fails its size with a message, and no curve is clamped or
       extrapolated.
     - test_draw_past_the_sweep_fails and
       test_sweep_end_at_the_reach_and_one_step_short of
       tests/test_corrected.py, and
       test_nominal_sweep_reaches_every_draw and
       test_nominal_sweep_cut_at_vdd_fails_the_sizes_in_predict of
       tests/test_mismatch.py. In the default study the draws read the
       nominal curves up to 2.010 V and the sweep ran on to 2.06 V.

Findings of the review of the cuts
----------------------------------

The review of the cuts and the paired temperatures found six faults. R33 and
R37 belong to the cuts of the strike search, and R34 to the judgement of a
case's two models. R32, R35 and R36 belong to the temperature step, which is
not built yet, and brief:temperature stands in signoff/pending for them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R33
     - The unit costs of the plan took the present work to about 41 minutes
       of CI after the cuts, not 38, and the later stages to about 64.
     - serious
     - The cuts are measured before the temperatures are built on them:
       the breakpoint grid ends 10 tau_f after the strike's start, a Monte
       Carlo search halves 0.7 to 1/0.7 times nominal 8 times, the replay
       post script evaluates the written JSON with the standard library,
       and the device sample deck is held to 0.5 s.
     - The CI time by part, pinned to two cores, in the closing note of the
       cuts step and in brief:budget_later_stages.
   * - R34
     - A miss of a predicted sigma_Qcrit left the whole case out of the
       written model, and its replay and attribution rows left the
       specification with it. sram6t_q1 at 24.85 C lay +20.0% from
       signoff's 300 samples (0.2440 against 0.2033 fC) with a worst replay
       ratio of 0.056, so its check on unseen draws no longer failed CI. At
       200 samples each latch goal at -40 C and 125 C misses about one
       build in twenty on a correct model.
     - serious
     - A case's regression and its predicted sigma_Qcrit are judged apart.
       A regression that passes replay and attribution is written, with
       ``sigma_written = false`` where the prediction misses the project's
       own Monte Carlo (``miss:sigma_qcrit/RESULT/CASE``) or
       signoff/pending lists a miss of signoff's goal. The predict bench
       then prints the case's attribution ratio and no sigma_qcrit_CASE, so
       the case's predicted-sigma row and goal leave the specification and
       its replay and attribution rows stay. A case whose regression misses
       stays out whole (``miss:surrogate/RESULT/CASE``).
     - The rows replay_sram6t_q1 and attribution_sram6t_q1 of
       signoff/axmis.limits.toml. sram6t_q1 itself met its goal again with
       the narrow bracket (+19.5% against signoff's 300 samples in the CI
       run at 244dd1e), so its predicted sigma and goal returned as well. In tests/test_surrogate.py,
       test_case_that_missed_signoffs_goal_keeps_its_regression and
       test_sigma_that_misses_own_monte_carlo_keeps_the_regression (as the
       first and as the last case), whose regression the post script
       replays and whose attribution alone predict prints,
       test_case_that_misses_replay_is_left_out_whole,
       test_sigma_bound_just_inside_and_just_past and
       test_pending_rows_of_two_cases_in_both_orders.
       test_case_whose_sigma_missed_own_monte_carlo_keeps_its_regression of
       tests/test_report_surrogate.py, and
       test_signoff_miss_takes_the_predicted_sigma_alone of
       tests/test_pending.py, which holds every miss:signoff row against
       the limits of its corner.
   * - R37
     - 30% below nominal is 4.3 sigma of keeper_q0 at 298 K but 3.6 sigma at
       398 K, so a few samples a run lie outside 0.7 to 1/0.7 times
       nominal, and the old test that a flip at the lower end fails the run
       forbade the widening.
     - minor
     - A case whose narrow end fails its check has that end moved out to
       0.5 or 2 times nominal and is halved on to the same width. Only a
       case past a wide end fails the run.
     - tests/test_cells.py: nodes at 0.69 and 1.44 times nominal found
       within the narrow width, nodes at 0.45 and 2.1 times and keeper_q1
       bracketed from 20 and 3 fC failing with the end named, and three
       samples of every case within the wider width of a 9-halving search of
       0.5 to 2 times nominal on the same seeds.

Findings of the cuts step
-------------------------

These findings come from the runs of the cuts step on both kits.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CS1
     - The step study at 2/200 ps, which the architecture names as held
       within 0.023%, put asym_q1 0.15% and keeper_q1 0.12% below a plain
       0.5 ps step on sky130, and keeper_q1 and asym_q1 0.13% below it on
       SG13G2, with the grid through the whole run as well as through the
       strike alone. The stage fails past 0.1%.
     - moderate
     - The fall is spaced by max(tau_r, tau_f/20) (see the changes to the
       cells stage), which leaves the default grid as it was.
     - The step study of the cells reports of both kits at 2/200 ps
   * - CS2
     - The corrected prediction draws through the eigenvectors of the
       correlation, and an identity correlation (the planted damage that
       zeroes the Vth0-r_c correlation of a size with no DIBL spread) came
       back from LAPACK with two columns exchanged on this host and not on
       another. test_model_damage_moves_every_size_past_the_bound failed
       on this host at 24fd2f6 (narrow_long +0.4815 against +0.4861).
     - moderate
     - The eigenvectors of a repeated eigenvalue are replaced by one basis
       taken from the projector onto them. Distinct eigenvalues keep their
       vectors, so no figure of a stage changed.
     - tests/test_corrected.py: a repeated eigenvalue with its basis turned
       three ways gives the same draws, eigenvalues 0.9e-9 and 1.1e-9 apart,
       and distinct eigenvalues left as they are

Changes to the architecture in the device stage
-----------------------------------------------

The device stage departs from the architecture in the points below. Each
was checked with a run at tt on this machine, named beside it.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Change
     - Reason
     - Test or run
   * - DIBL1. DIBL is the constant-current DIBL at I_crit, refined on a
       1 mV sub-sweep
     - The users' brief asks for it. The weak-inversion substitute passed
       12 sky130 sizes that miss the sigma_ID gate with it.
     - rows dibl_difference_SIZE
   * - I_crit, and I_ref of the weak-inversion comparison, must lie at
       least 10 times above the floor of the VDD curve
     - Three decades below I_crit, the leakage at VG = 0 of the 15 um devices
       moved DIBL of the 0.42/15 nfet to 0.0069 V/V (tests/test_review_cases.py).
     - The limit tests of tests/test_extract.py
   * - The 1 mV sub-sweeps are centred on Vth0, the VDD curve's crossing of
       I_crit and the two weak-inversion crossings, and one offset source a
       device lets one sweep serve every device
     - Vth0 itself is first-order insensitive to where the gm peak lies,
       so the fine grid serves I_crit and the crossings.
     - device_check rows vth0_difference and dibl_difference_SIZE
   * - 2/0.5 joins 0.84/0.15 as an unseen size of both types (16 devices)
     - Case C1 asks for a second unfitted size for the area-law gates.
     - reports/devices_sky130_tt_1p80v_24p85c.md lists it, and the area-law
       gates of the mismatch study use it (C1).
   * - The devices are instantiated through the handles nfet_01v8 and
       pfet_01v8 of cells/devices.sp
     - signoff's command benches need a cell netlist, and the stage must
       simulate exactly the netlist that signoff includes.
     - device_check runs on $SIGNOFF_NETLIST, and the stage on the same file
   * - C_eff and the charge method are averaged over VG_ref ± 0.2 V, the
       window of the r_c fit
     - The architecture names strong inversion but no voltage. The pfet
       capacitance still rises at 1.3 V, so the window is stated.
     - tests/test_devices.py holds both methods within 3% and C_eff within
       0.8 to 1.0 of C_ox
   * - scikit-learn is not yet a dependency
     - No module imports it before the surrogate stage, and the registry
       is asked only for imported packages.
     - brief:surrogate stood in signoff/pending until the surrogate stage
       added scikit-learn to the dependencies.

Changes to the architecture in the mismatch study
-------------------------------------------------

The mismatch study departs from the architecture in the points below. Each
was read off the stage's run of 200 samples at tt, or a test named beside it.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Change
     - Reason
     - Test or run
   * - r_c is fitted in closed form, and lmfit is no longer a dependency
     - Idsat is linear in (1 - r_c)/(1 + r_c), so the least-squares value
       has a closed form, which is the minimum that lmfit's iteration
       reaches. The iteration took 17 of the 20 s of extracting 200 samples,
       and predict and the faults check extract them again.
     - tests/test_extract.py recovers a known r_c, and the devices report
       at the stage's commit gives the same r_c to four places as before.
   * - The Vth0 and DIBL laws are also fitted on the SD as well as on the CoV
     - The thesis's laws are on the CoV. The kit draws delvto with an
       absolute sigma, and the mean Vth0 of a type runs from 0.55 to 1.06 V
       over the sizes, so the pfet's Vth0 law on the CoV missed 0.42/0.15 by
       -27.6% while the same law on the SD met every size within 14.4%.
     - The predict row law_error_pfet_vth0_area_sd
   * - The floor of each spread is the SD of the nominal devices over four
       phases of the 10 mV gate grid
     - The architecture asks for the method's floor without a definition.
       The gate grid is the one input of the extraction that a sample does
       not set.
     - reports/mismatch_sky130_tt_1p80v_24p85c.md marks every spread below its
       floor (the r_c of four long devices)
   * - The mismatch model is build/mismatch/model_RESULT.json
     - Result files are named by the corner's result name, so a second
       corner does not overwrite the first.
     - tests/test_mismatch.py, and tests/test_corners.py for the device
       results, reports and decks of two corners
   * - The stage writes its misses into signoff/pending and its checked
       steps into decks/generated/device_mc_RESULT.sp, and ``make check``
       fails when a fresh build changes signoff/pending or changes or adds
       a file under decks/generated
     - A miss must stand on the list by name, and signoff's Monte Carlo must
       run at the steps that the stage checked.
     - tests/test_mismatch.py (misses against the list, and the deck against
       the device stage's own sweep at three steps)

Changes to the architecture in the cells stage
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Change
     - Reason
     - Test or run
   * - Each case's strike is a voltage-controlled current source whose gain
       is I0, driven by one unit EXP waveform, instead of an EXP current
       source of its own
     - The control section sets each case's trial with ``alter`` between
       transients, which changes a controlled source's gain. The waveform is
       the same EXP with equal delays.
     - The capacitor node of tests/test_cells.py (9.0006 fC against
       C VDD/2 = 9 fC), and the delivered-charge check of every trial
   * - The data input of latch_node stands at the level opposite to the
       node in its strike cases
     - The architecture does not say. The opposite level makes the leakage
       of the closed gate work against the stored state.
     - decks/strike.sp, cases latch_n1 and latch_n0
   * - The latch bench moves the data input 200 ps after each close
     - A held level then also shows that the closed gate isolates the node.
     - The rows latch_held0 and latch_held1
   * - The run-length study ends at 3 ns with its settling window at 2.5 to
       3 ns
     - The window keeps its 0.5 ns length at the end of the longer run.
     - reports/cells_sky130_tt_1p80v_24p85c.md
   * - The cell Monte Carlo fails the stage where a case's quantisation SD,
       its last bracket width over sqrt(12), exceeds 10% of its Monte Carlo
       sigma_Qcrit
     - The architecture weighs the quantisation of 9 halvings against the
       smallest sigma_Qcrit of one run. The check holds it for every case
       at every corner, whose spreads are not known before the run.
     - tests/test_cellmc.py (the SD by hand, a share just inside and just
       past 10%, and the case that fails named)
   * - The breakpoint grid spaces the strike's fall by max(tau_r,
       tau_f/20), not max(tau_r, tau_f/10)
     - At 2/200 ps the spacing of tau_f/10 put asym_q1 0.15% and keeper_q1
       0.12% below the reference step of 0.5 ps on sky130 (keeper_q1 and
       asym_q1 0.13% on SG13G2), with the grid through the whole run or
       through the strike alone, against the step study's 0.1%. tau_f/20
       took them to 0.045% and 0.036%. At the default 5/50 ps the spacing
       stays tau_r = 5 ps, so the default grid is unchanged.
     - The step study of the cells reports of both kits at 2/200 ps and
       tests/test_grid.py
   * - The cells stage's step study also runs at the further time
       constants of strike.step_study_taus_ps (2/200 and 20/100 ps), each
       grid search against its own reference
     - The architecture names a review run at those constants, and the
       stage fails where the grid misses there too.
     - The step study of the cells reports of both kits


Changes to the architecture in the surrogate stage
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Change
     - Reason
     - Test or run
   * - The corner's deck decks/generated/strike_RESULT.sp carries each
       case's nominal Qcrit, which ``axmis cells`` writes, and
       ``montecarlo = 1`` brackets each case from it. The template
       decks/strike.sp carries none.
     - signoff runs the deck file as it stands, so the Monte Carlo bracket
       must be in it. ``make check`` fails where a fresh build changes or
       adds a generated deck.
     - The rows mcq_CASE and replay_CASE, which run at montecarlo = 1, and
       tests/test_corners.py (each corner's deck with its own nominal
       table)
   * - A case's predicted sigma_Qcrit is written only where it also lies
       within 20% of the project's own Monte Carlo, while the case's
       regression is written on replay and attribution alone (R34)
     - The architecture holds the prediction only against signoff's Monte
       Carlo. The same rule as the sigma_ID model keeps a prediction that
       misses the project's own samples out of the written model before
       signoff runs.
     - tests/test_surrogate.py
   * - The replay post script is ``python -m axmis.replay sky130``. It
       finds its corner's results from signoff's process, VDD and
       temperature, reads build/surrogate/model_RESULT.json and
       build/tables/RESULT.json, and evaluates with
       ``axmis.regression.evaluate``. No second copy of the coefficients
       is stored.
     - The lookup and the evaluation are then the stage's own code and
       data, not a copy, and scikit-learn is imported only inside the fit.
     - tests/test_surrogate.py (the post script against the stage) and
       tests/test_regression.py (evaluate with scikit-learn blocked)

Findings of the SG13G2 step
---------------------------

These findings come from the runs of the SG13G2 step at tt, 1.2 V and
24.85 C, each named beside it. SG1 is graded serious because it kept the
cell Monte Carlo of the latch cases from being built on this kit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SG1
     - The draw maps of W = 0.15 um missed the map test. The kit's PSP
       model takes another branch below a drawn W of about 0.135 um (nmos)
       and 0.140 um (pmos), so Vth0 and r_c of the design's copies have a
       kink along w at -3.86 and -2.39 kit sigmas, which the cubic of each
       draw could not follow. At the 20 direct kit draws the nmos map was
       off by 6.8% (Vth0) and 15.8% (r_c) of the Monte Carlo sigma, and the
       pmos map by 18.8% and 34.0%, against 5%. A refit of the same sweeps
       with a fifth or sixth power a draw brought the nmos within 5% but
       left the pmos at 12.6% and 11.1%.
     - serious
     - Fixed. The map is split along w at each kink that the design's own
       w axis shows, with cubic knots on that axis, z_w^2 times each other
       draw, and the hinge of each split times each other draw. The design
       holds the w axis at 49 values and each other draw beside w at 8
       values, 165 copies in 6 decks. Every size now lies within 1.5% of
       its sigma (pmos 0.15/0.13 r_c), and no size is left out.
     - The map test of ``axmis maps`` in
       reports/maps_sg13g2_tt_1p20v_24p85c.md, and the split and hinge
       tests of tests/test_drawmap.py
       (test_split_found_at_a_known_kink_and_the_map_holds_both_sides,
       test_no_split_along_a_smooth_axis,
       test_the_larger_kink_is_split_first,
       test_split_gain_just_inside_and_past and
       test_split_search_refuses_a_bad_axis).
   * - SG2
     - The thesis's full sigma_ID prediction misses 11 of the 16 sizes by
       +20.6 to +178.7%, almost all of it from the r_c sensitivity
       -2 r_c/(1 - r_c^2) at low overdrive, where r_c of the long devices
       and of the pmos approaches 1.
     - moderate
     - None to the form, which stays the judged model as R25 decides. The
       sizes stand in signoff/pending as miss:sigma_id/RESULT/SIZE. The
       corrected form holds all 16 sizes within 8.5%, and its goals are in
       signoff/axmis_sg13g2.limits.toml.
     - reports/mismatch_sg13g2_tt_1p20v_24p85c.md and the device_mc goals
       of signoff/axmis_sg13g2.toml.
   * - SG3
     - signoff's device_mc bench loads the kit's whole header (MOS lv and
       hv, resistors, capacitors, HBT, diodes) in each of its 1,000
       samples, and it took most of the 372 s of the first run of
       signoff/axmis_sg13g2.toml on two loaded cores.
     - moderate
     - The project cannot change how signoff loads the kit. The CI time is
       measured with the configuration in place and given in the closing
       note of the step.
     - The CI run of the step, pinned to two cores.
   * - SG4
     - At three decades below I_crit the weak-inversion current of the
       10/10 pmos lies within 10 times the floor of its VDD curve, so its
       DIBL cannot be read there.
     - minor
     - The leakage guard stays. The devices report names that depth with
       the guard's message in place of a figure.
     - reports/devices_sg13g2_tt_1p20v_24p85c.md, section Long devices.

Changes to the architecture at SG13G2
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Change
     - Reason
     - Test or run
   * - A draw map that misses the map test leaves its size out of the
       written maps and puts it on the pending list, instead of failing the
       stage
     - A size whose model misses is left out of the written model and
       listed with its error, as the sigma_ID and area-law misses are. The
       cell Monte Carlo cannot read a map that is not written.
     - tests/test_drawmap.py and reports/maps_sg13g2_tt_1p20v_24p85c.md
   * - The study files of both kits call the two types nfet and pfet, and
       the kit table maps them to sg13_lv_nmos and sg13_lv_pmos through the
       handles sg13_nmos and sg13_pmos of cells/sg13g2/devices.sp, which
       take W and L in um
     - The stages, miss keys and reports then read the same on both kits,
       and the handles give the decks of both kits the same size lines.
     - The device and mismatch reports of sg13g2_tt_1p20v_24p85c
   * - A draw map is split along w where the kit's model takes another
       branch, found from the design's own w axis, and the design holds
       165 copies in 6 decks of at most 28 in place of 81 in one deck
     - A cubic in z_w over -6 to +6 sigmas could not follow the kink of
       the 0.15 um devices (finding SG1), and a deck's control loops cost
       about the square of its copies, so 6 decks of 28 cost little more
       than one of 81.
     - reports/maps_sg13g2_tt_1p20v_24p85c.md at commit 8038c29: every
       size within 1.5% of its sigma at the 20 direct draws, the map decks
       7.7 to 9.4 s a size against 5.4 to 6.4 s, and the command 39.8 s of
       user CPU against 27.8 s, on 2 cores. The maps of that run also lay
       within 2.3% at 60 further direct draws of each size from seeds
       530001 on, a probe outside the stage. tests/test_drawmap.py
   * - The maps extract r_c with the closed form of the least-squares fit
       rather than lmfit
     - It is the same minimum, and the 165 copies of each design would run
       lmfit four times each.
     - tests/test_extract.py holds the closed form against lmfit
   * - Where no latch case has a written map of every transistor, the
       cells stage runs no Monte Carlo sample and no attribution search,
       and both cases stand in signoff/pending as
       miss:surrogate/RESULT/CASE
     - No surrogate could use the samples, and the 150 samples and 20
       searches cost about 3.5 minutes of CI on two cores. signoff does not
       run the strike_latch bench while it has no row.
     - test_unmapped_cases_stand_as_misses_and_run_nothing of
       tests/test_sg13g2_surrogate.py
   * - The written surrogate model of a kit of draw maps holds the
       checksum of the maps it was fitted through, and the post script and
       the predict bench refuse other maps
     - A refit of the maps would otherwise change the features under a
       surrogate that never saw them.
     - test_replay_post_script_against_the_stage_at_one_sample
   * - The planted fault that drops factuo from the maps is caught by the
       map test of the features, a command of its own, and not by an
       attribution row
     - No attribution row of the latch cases stands while both cases miss,
       and the map test holds the 0.3 um maps, which are written.
     - The fault drop_factuo of signoff/axmis_sg13g2.toml
