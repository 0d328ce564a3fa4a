Design review
=============

The design review of the architecture looked for faults in ordinary operation, in limits, errors and mode changes, and in the budgets. It found eleven, and each changed the plan. A second review of the plan (issue 6) added the cases 12 to 14, whose figures stand in doc/second_review_cases.rst. A review of the plan after the dense cell raised the findings S1 to S5, which have a table of their own below. The table gives each finding's failing case, its fix and the test or run of this project that covers it. A finding whose test or run has not run yet is not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 3 24 6 27 40

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The hold N-curve of a CR = 2 cell at ss and -40 C gave a different count of zero crossings for each setting of gmin and abstol, since near the DRV the channel currents lie below the current through gmin. The DRV moved by 0.2 V to 0.3 V across its limit.
     - high
     - Retention decks set ``gmin=1e-18 abstol=1e-18``. DRV comes from the smaller lobe of the hold butterfly on a 10 mV grid, with the N-curve crossing count as its second method.
     - For the standby leakage, which rests on the same currents, tests/test_second_methods.py::test_leakage_does_not_rest_on_the_solver_floor ran and passes: at tt and 27 C the leakage stays at 14.922 pA when gmin and abstol drop tenfold, against 23.92 pA (a scratch run of the bench without the option line) with the default options. For DRV, tests/test_retention_second.py ran and passes at ss and -40 C. With gmin and abstol at 1e-19 and the idle resistance at 1e19 Ohm the bench's DRV stays at 0.084 V, and that of mismatch sample 1 at 0.141 V (test_tenfold_settings_move_drv_less_than_5_mv and test_tenfold_settings_move_drv_of_a_sample_less_than_5_mv). The hold N-curve, bisected the same way, loses its middle crossing at 84 mV, the supply at which the butterfly's smaller lobe closes (test_ncurve_sees_the_butterfly_drv_within_5_mv). The DRV comes from a bisection on the supply, not from the 10 mV grid.
   * - 2
     - The planted fault (pull-down shrunk to the access width) was aimed at the nominal read SNM row, which such a cell still meets, so the faults check could never catch it.
     - high
     - The fault entry names ``spec:read_snm_mismatch``, and the budget prices its 80 runs, rebuild and extraction.
     - The faults check of ``signoff run signoff/dense6t.toml`` has two entries for the patch. ``pulldown_to_access`` fails on read_snm_mismatch and ``pulldown_to_access_3sigma`` on read_snm_3sigma, the project's own row of read SNM at the mean less three sigma over the same samples, kept in signoff/dense6t.rows.toml. Under the fixed seed both are caught, with 0.0773 V at sf, 125 C, sample 40 for the first and 0.0888 V at sf and 125 C for the second. The least of 80 draws is not caught under every seed, while the three-sigma row was caught at every seed tried, as the section Fault score under new draws shows.
   * - 3
     - The fault redraws the cell, and signoff keeps only the nets labelled in the top cell. The benches' probes on ``xdut.q`` and ``xdut.qb`` then reach floating nodes, so the butterfly collapses and the row reads zero or the post script crashes.
     - high
     - The generator labels q and qb in the bitcell. A butterfly with fewer than three crossings where the cell must be bistable is an error.
     - tests/test_layout.py::test_storage_node_labels_in_gds reads both labels on li from the built GDS, and tests/test_butterfly.py (test_one_lobe_is_an_error, test_unconnected_probes_are_an_error) checks the error where the curves do not cross three times. Both ran and pass, and the faulted copy of the faults check gave real figures on every sample.
   * - 4
     - A 40-instance DRV deck with 151 supply steps took 12.6 s to 18.8 s, which put the DRV stage of the default sweep at 1.6 h to 3 h on 8 cores against a plan of 10 minutes.
     - high
     - The sweep runs in stages (nominal, mismatch, retention), on a 51-step DRV grid, first at the condition with the highest nominal DRV. Its report gives each stage's decks and CPU time.
     - The default sweep at commit 15ac638 bisected the nominal DRV of 68 candidates at 8 conditions in 136 retention decks of up to four, in 285.0 CPU seconds, 0.52 s a candidate and condition (README, Sweep, Cost). Bisection replaced the 51-step grid. The DRV over 40 samples belongs to the mismatch stage (issue 11), which is not built, so its cost has not been measured.
   * - 5
     - The smallest cell ratio leads the dense set and passes every nominal row, while its read SNM over 40 samples can fall under the limit. The sweep measured it nowhere.
     - medium
     - The sweep's mismatch stage measures read SNM over the samples at the conditions of read_snm_mismatch, read from the specification file.
     - test_rows_are_the_binding_rows_with_samples_of_the_configuration in tests/test_mismatch.py holds the mismatch stage's rows, corners, temperatures and sample counts against the binding rows of signoff/dense6t.toml. In the default sweep at commit 246d771 the dense set's first member, cell_420_465_650_150_lvt_lvt (CR = 1.4), met read_snm_mismatch with 0.1627 V and read_snm_3sigma with 0.1497 V at sf and 125 C, and two svt cells of the order left the set on the drv row over its 40 samples (README, Sweep, Cost).
   * - 6
     - signoff starts post scripts with the python3 on PATH. The system interpreter has no scipy, so a post script that imports it gave no value and failed sign-off, while a run from an active venv passed.
     - medium
     - ``make signoff`` and ``.ci/run`` (through ``make test``) put ``.venv/bin`` first on PATH.
     - tests/test_post_command.py and tests/test_post_figures.py run ``python3 -m coasize.post KIND`` from the project's root with the venv first on PATH, as signoff starts it, on committed bench output. Both ran and pass.
   * - 7
     - While a cell has no layout, signoff judges each row on the schematic as ROW/schematic. A locked pending list with whole rows only could not hold such a miss, and CI would fail with no way to list it.
     - medium
     - The locked list holds ROW/schematic beside each binding bench row of the retention design.
     - ``signoff run signoff/retention6t.toml``. The retention design has no configuration yet, so this has not run yet.
   * - 8
     - With the wells across the row, the 8x8 tile puts n-diffusion about 16.8 um from an edge strap, beyond the 15 um of LU.2 and LU.3, and most inner p-well stripes get no tap.
     - medium
     - The wells run along the rows, each strip shared by two rows mirrored in y, and a tile wider than about 29 um gets a middle strap column.
     - The drc check of signoff on the tile, which runs Magic's full rules. The tile is not built, so this has not run yet.
   * - 9
     - The read-current second method with a 100 fF load timed a 33 ps window, and wordline coupling put its figure 8% low, so the test would fail or its tolerance would be loosened.
     - medium
     - A 1 pF load timed from VDD - 20 mV to VDD - 70 mV, with a 2% tolerance.
     - tests/test_second_methods.py::test_read_current_by_bitline_discharge ran and passes. At ss and 125 C the discharge of 1 pF gave 139.137 uA against 139.765 uA from the DC bench, 0.45% apart.
   * - 10
     - A forward-biased p-well at +0.4 V and 125 C turns on every n+ junction of the tile at 0 V, so the tile draws about as much from VNB as one cell's read current, which the plan did not report.
     - medium
     - Generated schematics carry as, ad, ps and pd from the drawn diffusion. Each bias figure is reported with the tile's VNB and VPB currents, and forward bias is capped where the p-well current reaches a tenth of one cell's read current at 125 C.
     - tests/test_netlist.py checks that the generated schematic gives every device its w, l, ad, as, pd and ps, and it passes. The body-bias study in doc/body_bias.rst, with the tile's well currents, is not built and has not run.
   * - 11
     - The CI budget counted neither the drawn checks on six layouts nor the rebuild of two faulted copies, which left almost no margin under the 60 minutes on 2 cores.
     - medium
     - The budget counts both, and the measured time of each check goes into the README. The budget is redone from those figures before the second design is added.
     - The Sign-off section of the README gives each check's time from ``.ci/run`` in fresh clones, on 2 cores (3 min 39 s in all) and on 8 cores (1 min 43 s), with the dense cell's drawn checks, its 130 bench runs and the faulted copy. With the retention bench, ``.ci/run`` at commit 25d2e68 took 12 min 41 s on 2 cores and 6 min 42 s on 8, of which the 320 drv runs alone take 6 min 25 s on 2 cores (README, Sign-off). The tile and the second design are not built, so the budget is not redone for them yet.
   * - 12
     - The idle forcing resistor of 1 TOhm loads the free storage node with 1 pS, as much as the default gmin. At ss and -40 C it raised the hold-butterfly DRV of the dense cell from 167 mV to 218 mV with its source at ground, to 286 mV with it at VDD, and with the source following the forced node, as the butterfly bench has it, the butterfly had one crossing up to 0.32 V and five up to 0.41 V. Dropping gmin and abstol tenfold moved none of these by more than 5 uV, so the planned tenfold test could not see the fault. A 10 ms hold kept more than half the supply across a cell 17 mV below the DRV, so the transient check could not fail.
     - high
     - Retention decks put 1e18 Ohm in series with the idle source, in the butterfly and the N-curve alike, and the tenfold test raises that resistance tenfold as well. The transient second method holds for 1 s and adds a cell 10 mV below the DRV that must lose its state.
     - tests/test_forcing_resistor.py with tests/cases/hold_butterfly_idle.sp and tests/cases/hold_transient.sp, which keep the failing figures and check that 1e18 Ohm is converged. On the retention bench itself, tests/test_retention_second.py ran at ss and -40 C. With 1 TOhm in the bench the nominal butterfly crosses five times at 0.393 V, so the bench stops with an error, and sample 1 gives 0.313 V against 0.141 V. The tenfold test moves that faulty figure by 19 mV, so it sees the fault that the old test could not. The 1 s transient hold keeps the data 10 mV above the DRV of the dense cell and of a copy with XPD1 narrowed to 0.42 um. At ss and -40 C that copy, held 10 mV below its DRV of 0.214 V, still reads its old data after 1 s, a listed miss (test_hold_below_drv_for_1_s_reads_the_other_data). It flipped at 10.3 s, and a 30 s hold passes. At fs and 125 C the same 1 s hold passes in both directions, with the copy's DRV at 0.511 V.
   * - 13
     - The budget priced a run at 4.5 s, while a one-cell run with the kit's library took 6.5 s to 7.7 s here, and it left out the post script that starts after about 530 runs of each design. Recounted, sign-off of both designs needs about 79 minutes on 2 cores before installation, tests and builds. The bisection fallback only shortens the 51-step sweep, which is 0.4 s to 0.6 s of each DRV run, so it saves about 2.4 CPU minutes per design.
     - medium
     - The budget counts the measured load and post start-up of every run. The fallback cuts load time instead, since a library file holding only the corner in use loaded in 0.5 s and gave the same operating point to seven digits.
     - The timed runs in doc/second_review_cases.rst, section CI budget. The DRV bench and the second design are not built, so the full budget has not been timed.
   * - 14
     - The plan lets VNB reach -1.0 V at a 0.5 V retention supply and return to 0 V for reads at 1.8 V, with no order between the two. Raising VDD before VNB returns, lowering VNB before VDD on entry, or leaving the bitlines precharged to 1.8 V in retention puts 2.8 V between a storage node or bitline and the p-well.
     - medium
     - The 1.95 V limit binds VDD, BL, BLB and WL against VNB at all times. VNB moves only while those pins are low, and the bitlines follow the cell supply down.
     - The body-bias study, whose pending row coasize:study:body_bias now carries the rule. It is not built, so nothing has run yet.

Fault score under new draws
---------------------------

signoff draws the mismatch samples from a fixed seed, so CI always sees the same 80 samples of the faulted cell. ``signoff run signoff/dense6t.toml --only spec,faults -j 3 --seed SEED`` was run at commit 15bc57a for five seeds, to score how each fault entry fares under draws that CI never sees. The score gates nothing. The figures are those of the faulted cell at sf and 125 C, where both entries find their least.

.. list-table::
   :header-rows: 1

   * - Seed
     - Least of 80, read_snm_mismatch
     - pulldown_to_access
     - Mean less three sigma, read_snm_3sigma
     - pulldown_to_access_3sigma
   * - fixed (CI)
     - 0.0773 V
     - caught
     - 0.0888 V
     - caught
   * - 20261225
     - 0.1298 V, sample 612250038
     - missed
     - 0.1040 V
     - caught
   * - 101
     - 0.1027 V
     - caught
     - 0.0942 V
     - caught
   * - 202
     - 0.1194 V
     - caught
     - 0.1117 V
     - caught
   * - 303
     - 0.0956 V
     - caught
     - 0.0894 V
     - caught
   * - 404
     - 0.1167 V
     - caught
     - 0.0927 V
     - caught

Over the five new seeds pulldown_to_access was caught four times and missed once, by the survivor that the review of dense6t found (seed 20261225, 0.1298 V at sf, 125 C, sample 612250038). pulldown_to_access_3sigma was caught five times and missed none. Its closest draw, seed 202, left the faulted cell 8 mV under the limit, so the entry is not certain under every draw either. Over the six runs the faulted cell's mean less three sigma at sf and 125 C averaged 0.097 V with a standard deviation of 9 mV, so the limit lies about 2.5 such deviations above it. The healthy cell read 0.270 V to 0.286 V at sf and 0.300 V to 0.318 V at ff on the same row, in the same runs.

Second round
------------

The plan was reviewed again after the dense cell landed (findings S1 to S5). Parts that do not exist yet are named by the issue that builds them, and nothing of those has run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The default sweep, priced from the measured cost of a butterfly, needs at least 71 minutes on 8 cores, mostly in a retention stage that the plan had priced at a tenth of its cost, against a goal of 10 minutes.
     - high
     - Stages are counted in CPU seconds from the runs. DRV is found by bisection on the supply, the nominal stage computes it for every survivor, and the mismatch stage runs in set order and lists the survivors it did not reach as not screened.
     - The nominal stage counts the CPU seconds of its decks from the runs and prints them. Its run of the default sweep at commit ba2a573 took 160.6 s of wall time on 8 cores and 1163.7 CPU seconds for 100 candidates at 45 conditions (README, Sweep, Cost). With the nominal DRV, the run at commit 15ac638 took 205.9 s of wall time on 8 cores and 1300.1 CPU seconds, 285.0 of them in the DRV decks. With every stage, the run at commit 246d771 reused those decks and took 17 min 59 s, 1060.7 s of it in the mismatch stage, which screened 12 candidates in 8069.4 CPU seconds, 97% of them in the DRV over 40 samples. From scratch the sweep takes about 21 minutes on 8 cores, twice the goal, and the DRV over samples is the cost to cut (README, Sweep, Cost).
   * - S2
     - A DRV run on a 10 mV grid with 1 mV refinement costs about 16 s, so the 320 drv runs of one design take about 84 CPU minutes and break the CI budget.
     - high
     - The bench bisects the supply with the forced sweep scaled to it, about 0.7 s a run. The 10 mV curve of the lobe is made outside CI for the datasheet.
     - The bench bisects from 20 mV to 600 mV in 12 steps. tests/test_retention.py holds the bisection on lobes that close inside the range, stay open or closed at both ends and change sign twice near zero. test_scan_agrees_with_bisection_within_2_mv in tests/test_retention_second.py ran and passes at ss and -40 C, where a 1 mV scan and the bisection both give 84 mV, and ``make drv-curve`` at commit 13f00d2 found the 10 mV scan consistent with the bisection at all ten conditions. The 320 drv runs took 6 min 25 s on 2 cores and 1 min 54 s on 8 at commit 25d2e68, 12.6 CPU minutes, three times the plan's 4 minutes, and the whole ``.ci/run`` 12 min 41 s on 2 cores (README, Sign-off).
   * - S3
     - The retention stage was ordered by a nominal DRV that no stage computed, its second method compared instances of one deck with signoff's samples as if they were the same draws, and seeds tied to the deck index redrew every later candidate when an axis grew.
     - high
     - The nominal stage writes DRV at the eight conditions of the drv row. The mismatch stage is compared with signoff by the mean and sigma over 40 samples. Each candidate's seed comes from the sweep's seed and its sizing.
     - Seeds: ``test_added_candidate_keeps_the_seeds`` and ``test_added_candidate_leaves_the_others_unchanged`` in tests/test_sweep_run.py, which add candidates to the cell ratio and flavour axes of a small sweep and compare every other candidate's seed exactly and its figures within 1e-6 relative or 1e-7 absolute, whichever is larger. The nominal DRV: the sweep writes a drv column at the eight conditions of the drv row, and test_dense6t_drv_meets_signoff_sim_at_every_condition_of_the_row in tests/test_sweep_drv.py holds the dense6t sizing's figures equal to ``signoff sim signoff/dense6t.toml retention --schematic --samples 0`` at all eight (README, Sweep, DRV). The mean and sigma comparison: ``make mismatch-agreement`` at commit f434720 held the sweep's 40 samples of dense6t against signoff's 40 of ``signoff sim --schematic``, read SNM at sf and ff, 125 C, and DRV at all eight conditions, each within 10 mV on the mean and 30% on sigma (tests/cases/mismatch/agreement.csv, README, Sweep, Mismatch stage). It runs outside CI, and tests/test_mismatch.py holds the committed result and one sample of each row against signoff's sample of the same seed.
   * - S4
     - The three-sigma read SNM row and the mismatch rows of write margin and read current were to live in the configuration, which the sweep does not read, so a faulted sizing under a new seed passed the sweep and failed sign-off.
     - medium
     - The project's own rows live in a file of their own that the configuration includes beside the locked file and the sweep reads. Set members that pass a sample row by less than the spread between draws are marked as marginal.
     - signoff/dense6t.rows.toml holds read_snm_3sigma, write_margin_mismatch and read_current_mismatch, and ``signoff run signoff/dense6t.toml`` judges them (see README, Sign-off). sweeps/default.toml names both files, and ``test_binding_rows_are_those_of_the_signoff_configuration`` and ``test_every_binding_row_has_a_stage_or_is_signoff_only`` in tests/test_sweep_file.py hold the sweep's rows against the configuration's binding rows. The mismatch stage screens the sample rows of these files in set order, and sets.md marks a member that meets a row by less than the spread between draws as marginal, the spread being the sample sigma for a row of every sample and the standard error of mean less three sigma for a 3sigma row (README, Sweep, Mismatch stage). tests/test_select.py holds the status of a value just inside and just outside the spread.
   * - S5
     - With many candidates in one DC analysis, one candidate that does not converge stops the analysis and fails the whole deck, so a different cell can be chosen with "failed deck" as the only trace.
     - medium
     - A failing deck is split in halves and rerun until the candidate that fails alone is found, only that one is marked failed with ngspice's message, and the reruns are counted.
     - ``test_candidate_with_a_missing_model_fails_alone`` and ``test_candidate_without_an_operating_point_fails_alone`` in tests/test_sweep_run.py, where one candidate of a deck of four has a made-up model or no operating point, and the other three keep their figures after the split. A shared write sweep turned out to move cells that were not failing at all, which the split cannot see, so each write sweep moves one cell (README, Sweep).
