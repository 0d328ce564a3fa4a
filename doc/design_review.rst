Design review
=============

The design review of the architecture looked for faults in ordinary operation, in limits, errors and mode changes, and in the budgets. It found eleven, and each changed the plan. A second review of the plan (issue 6) added the cases 12 to 14, whose figures stand in doc/second_review_cases.rst. A review of the plan after the dense cell raised the findings S1 to S5, which have a table of their own below. The plan's third review, after the selection landed, raised the findings T1 to T7, listed in the section Third round. The re-sizing of dense6t (issue 16) added the cases 15 to 17, its tile (issue 17) the case 18 and its pattern test (issue 18) the cases 19 and 20. The table gives each finding's failing case, its fix and the test or run of this project that covers it. A finding whose test or run has not run yet is not covered yet.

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
     - Retention decks set ``gmin=1e-18 abstol=1e-18``. The DRV is the lowest supply at which the smaller lobe of the hold butterfly stays open, found by bisecting the supply in whole millivolts from 20 mV to 600 mV, with the N-curve crossing count as its second method.
     - tests/test_retention_second.py ran and passes at ss and -40 C. On the lvt cell of cells/dense6t/sizing.toml, with gmin and abstol at 1e-19 and the idle resistance at 1e19 Ohm, the bench's DRV stays at 0.044 V and that of mismatch sample 1 at 0.088 V (test_tenfold_settings_move_drv_less_than_5_mv, test_tenfold_settings_move_drv_of_a_sample_less_than_5_mv). The hold N-curve, bisected the same way, loses its middle crossing at 44 mV, where the butterfly's smaller lobe closes (test_ncurve_sees_the_butterfly_drv_within_5_mv). For the standby leakage, which rests on the same currents, tests/test_second_methods.py::test_leakage_does_not_rest_on_the_solver_floor passes, with 14.922 pA at tt and 27 C under both settings.
   * - 2
     - The planted fault (pull-down shrunk to the access width) was aimed at the nominal read SNM row, which such a cell still meets, so the faults check could never catch it.
     - high
     - The fault entry names ``spec:read_snm_mismatch``, and the budget prices its 80 runs, rebuild and extraction.
     - The faults check of ``signoff run signoff/dense6t.toml`` has two entries for the patch, ``pulldown_to_access`` on read_snm_mismatch and ``pulldown_to_access_3sigma`` on read_snm_3sigma, the project's own row of read SNM at the mean less three sigma over the same samples (signoff/dense6t.rows.toml). Under the fixed seed both are caught at sf and 125 C, the first with 0.0773 V at sample 40 and the second with 0.0888 V. The least of 80 draws is not caught under every seed, and the three-sigma row was caught at every seed tried (section Fault score under new draws).
   * - 3
     - The fault redraws the cell, and signoff keeps only the nets labelled in the top cell. The benches' probes on ``xdut.q`` and ``xdut.qb`` then reach floating nodes, so the butterfly collapses and the row reads zero or the post script crashes.
     - high
     - The generator labels q and qb in the bitcell. A butterfly with fewer than three crossings where the cell must be bistable is an error.
     - tests/test_layout.py::test_storage_node_labels_in_gds reads both labels on li from the built GDS, and tests/test_butterfly.py (test_one_lobe_is_an_error, test_unconnected_probes_are_an_error) checks the error where the curves do not cross three times. Both ran and pass, and the faulted copy of the faults check gave real figures on every sample.
   * - 4
     - A 40-instance DRV deck with 151 supply steps took 12.6 s to 18.8 s, which put the DRV stage of the default sweep at 1.6 h to 3 h on 8 cores against a plan of 10 minutes.
     - high
     - The sweep runs in stages (nominal, mismatch, retention), each DRV bisected on the supply in whole millivolts from 20 mV to 600 mV, first at the condition with the highest nominal DRV. Its report gives each stage's decks and CPU time.
     - The default sweep at commit 15ac638 bisected the nominal DRV of 68 candidates at 8 conditions in 136 retention decks of up to four, in 285.0 CPU seconds, 0.52 s a candidate and condition. At commit 246d771 its mismatch stage screened 12 candidates in 8069.4 CPU seconds, 97% of them in the DRV over 40 samples (README, Sweep, Cost). Cutting that cost is the work of the issue "Sweep repairs".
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
     - The README gives each check's time from ``.ci/run`` in fresh clones. With the dense cell's drawn checks, its bench runs, the retention bench and the faulted copy, ``.ci/run`` at commit 25d2e68 took 12 min 41 s on 2 cores and 6 min 42 s on 8, of which the 320 drv runs alone take 6 min 25 s on 2 cores (README, Sign-off). The tile and the second design are not built, so the budget is not redone for them yet.
   * - 12
     - A 1 TOhm idle forcing resistor loads the free storage node with 1 pS, like the default gmin. At ss and -40 C it raised the hold-butterfly DRV from 167 mV to 218 mV (source at ground) or 286 mV (at VDD), and with the source following the forced node, as in the bench, the butterfly crossed once or five times up to 0.41 V. Tenfold lower gmin and abstol moved these 5 uV at most, and a cell 17 mV below the DRV still held over half its supply at 10 ms, so neither planned check could fail.
     - high
     - Retention decks put 1e18 Ohm in series with the idle source, in the butterfly and the N-curve alike, and the tenfold test raises that resistance tenfold as well. The transient second method holds for 1 s and adds a cell 10 mV below the DRV that must lose its state.
     - tests/test_forcing_resistor.py keeps the failing figures and holds 1e18 Ohm converged. In tests/test_retention_second.py on the lvt cell at ss and -40 C, 1 TOhm gives the bench five crossings at 0.310 V, an error, and moves sample 1 from 0.088 V to 0.287 V, which the tenfold test moves 49 mV. A 1 s hold keeps the data 10 mV above the DRV of the cell and of a copy with XPD1 at 0.42 um, and 10 mV below its DRV the copy loses it within 1 s at fs and 125 C, 30 s at ss and -40 C.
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
   * - 15
     - dense6t as first sized, 0.42/0.56/1.12 um with svt devices, met the drv row only under some draws. Its 40 samples at fs and 125 C have a mean of about 0.40 V and a sigma of about 0.02 V, so the worst of 40 lands within a few mV of the 0.45 V limit. Under signoff's fixed seed it was 0.445 V and passed, under seed 505 it was 0.452 V and failed (section Score of the re-sized dense6t).
     - high
     - The own row drv_3sigma judges the same 40 samples at the mean plus three sigma, which puts the old sizing at 0.455 V to 0.466 V under every seed tried. dense6t is re-sized from the dense set, and the fault entry old_sizing restores the old sizing and must fail drv_3sigma.
     - ``signoff run signoff/dense6t.toml`` passes drv_3sigma for the new cell at 0.414 V and catches old_sizing at 0.465 V under the fixed seed, and the five review seeds catch it every time (section Score of the re-sized dense6t).
   * - 16
     - On the lvt cell the fault pulldown_to_access leaves CR = 1, and at sf and 125 C four of its 80 read butterflies crossed five times, with two lobes of 2 mV and 5 mV between the stored states. The post refused them as not bistable, the row had no value, and signoff counted neither fault entry as caught, though with the four measured 34 of the 80 samples lie under the limit.
     - high
     - A read butterfly with an odd count of five or more crossings is a cell with a third stable state. The post measures each stored state by the outer lobe beside it, since noise past the nearest metastable point leaves the cell in the third state. The sweep keeps failing such a candidate, since a third state under read marks a cell next to a destructive read.
     - tests/test_butterfly.py holds the outer lobes in both orders, a case just either side of the read limit, and five crossings without the rule and four crossings or one with it as errors. Under the fixed seed both entries are caught, at 0.0753 V (read_snm_mismatch) and 0.0735 V (read_snm_3sigma).
   * - 17
     - For the lvt cell at sf and -40 C and at sf and 27 C the write butterfly gap widens from its crossing to the end of the forced range. The post finds no neck and gives no figure, and signoff then writes no value of the stretch row write_noise_margin at any condition.
     - low
     - Not fixed. The datasheet lists the row as not measured, and the picture of the write butterfly is no longer made. The row is a stretch row with no limit, so nothing that gates is lost.
     - tests/test_datasheet.py::test_a_row_without_values_is_listed_if_stretch_and_fails_if_bound. A measurement of a cell whose forced range bounds the square is not built.
   * - 18
     - A tile with strap columns only at its edges leaves the middle diffusions beyond the reach of Magic's latch-up rules. A 16-column tile of dense6t drawn that way gave 240 LU.2 and 96 LU.3 violations in the drc check of signoff, on a configuration of its own outside the repository.
     - medium
     - The generator counts how many bitcells fit between two strap columns while every diffusion stays within 15 um of a tap contact (11 for dense6t) and adds middle strap columns as needed. The same drc check passed the 16-column tile with its middle strap column.
     - tests/test_tile.py places 11 and 12 columns, and its own reach check, which grows each tap contact as Magic's rules do, passes the built tiles of 8, 11, 12 and 16 columns and fails the 12- and 16-column tiles drawn without a middle strap.
   * - 19
     - A fault in the tile's layout alone, such as a wordline pin left off or a bitcell left out, stops signoff's extraction before the pattern runs, since the port has no label or the layout no longer matches the schematic. The pattern row then fails on an error and not on a wrong read, so the entry would be counted caught without the bench seeing it.
     - medium
     - The fault patch tests/faults/wordline_pin.patch changes the tile generator in both views. The placement list gives row 3 an inner wordline, so the tile schematic leaves the port WL3 joined to nothing, and the router puts the pin WL3 on a met3 pad of its own. The faulted tile extracts, and the bench counts wrong reads.
     - The faults check of ``.ci/run`` at commit ebca80b caught the entry on the pattern row with 16 wrong reads at each of the 10 conditions. At every condition the 16 wrong reads were all reads of row 3, and the other 16 reads of row 3 landed in the written sense, at 7 of the 10 conditions because every read of row 3 gave BL below BLB. Why the bitlines split at all in a read of row 3, whose inner wordline floats, was not explored further.
   * - 20
     - The pattern post first measured each read and write time from the wordline's middle only, so a bitline that moved earlier read as 5 ps where ngspice's own measure gave -9 ps on the tile schematic at ss and -40 C. The deck writer also kept four digits of each PWL time, so from 100 ns on a 50 ps edge collapsed to one time or doubled.
     - low
     - The post searches from where the wordline starts to rise, and times before its middle come out negative. The deck writer keeps six digits.
     - tests/test_pattern_meas.py holds the post's read and write times against ngspice's measure within 2 ps on a tile of one row and two columns at ss and -40 C. test_deck_time_points_increase and test_deck_wordlines_are_half_way_up_where_the_post_measures_from in tests/test_pattern.py hold the deck.

History of the figures
----------------------

In case 1 the fix as first written took the DRV from the smaller lobe of the hold butterfly on a 10 mV grid of the supply. The bisection in whole millivolts replaced that grid. For comparison with the leakage test, a scratch run of the bench without the option line, so with ngspice's default gmin and abstol, gave 23.92 pA at tt and 27 C.

In case 4 the fix as first written put the DRV on a 51-step grid of the supply. The bisection replaced that grid, and the default sweep at commit 15ac638 already bisected. The DRV over 40 samples had no measured cost until the mismatch stage ran at commit 246d771.

In case 11, before the retention bench, ``.ci/run`` in fresh clones took 3 min 39 s on 2 cores and 1 min 43 s on 8, with the dense cell's drawn checks, its 130 bench runs and the faulted copy.

In case 12 the 1 s hold was to make the narrowed copy lose its state 10 mV below its DRV. On the svt cell of 0.42/0.56/1.12 um, at ss and -40 C, the copy's DRV was 0.214 V, and 10 mV below it the copy still read its old data after 1 s and flipped at 10.3 s. On the lvt cell that replaced it the copy's DRV there is 0.076 V, and 10 mV below it the copy keeps q - qb = 38.9 mV after 1 s and flips at 2.34 s. So the 1 s test at ss and -40 C stays a listed miss (test_hold_below_drv_for_1_s_reads_the_other_data) and a 30 s hold covers the case. At fs and 125 C the copy's DRV was 0.511 V and is 0.410 V, and 1 s is enough for both cells. On the svt cell the tests of case 1 gave 0.084 V for the bench's DRV and 0.141 V for sample 1, and those of case 12 gave five crossings at 0.393 V and a move of sample 1 from 0.141 V to 0.313 V, which the tenfold test moved by 19 mV.

Fault score under new draws
---------------------------

signoff draws the mismatch samples from a fixed seed, so CI always sees the same 80 samples of the faulted cell. ``signoff run signoff/dense6t.toml --only spec,faults -j 3 --seed SEED`` was run at commit 15bc57a, on the svt cell of 0.42/0.56/1.12 um, for five seeds, to score how each fault entry fares under draws that CI never sees. The score gates nothing. The figures are those of the faulted cell at sf and 125 C, where both entries find their least.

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

Score of the re-sized dense6t
-----------------------------

``signoff run signoff/dense6t.toml --only spec,faults -j 8 --seed SEED`` ran on the lvt cell of commit b3cbb11 for the seeds 101, 202, 303, 404 and 505, beside the fixed seed of CI, for the score that issue 16 asks of the re-sized cell. The score gates nothing. Every figure lies at the condition where its row finds it in the fixed draw, sf and 125 C for read SNM, fs and 125 C for write margin and DRV, ss and 125 C for read current.

.. list-table:: Worst figure of each row with samples on the new cell
   :header-rows: 1

   * - Seed
     - read_snm_mismatch (V)
     - read_snm_3sigma (V)
     - write_margin_mismatch (V)
     - read_current_mismatch (uA)
     - drv (V)
     - drv_3sigma (V)
   * - fixed (CI)
     - 0.1770
     - 0.1717
     - 0.629
     - 116.3
     - 0.400
     - 0.4138
   * - 101
     - 0.1881
     - 0.1818
     - 0.642
     - 118.5
     - 0.402
     - 0.4148
   * - 202
     - 0.1906
     - 0.1848
     - 0.633
     - 116.3
     - 0.393
     - 0.4109
   * - 303
     - 0.1791
     - 0.1769
     - 0.642
     - 116.8
     - 0.393
     - 0.4048
   * - 404
     - 0.1791
     - 0.1763
     - 0.625
     - 115.5
     - 0.388
     - 0.4014
   * - 505
     - 0.1860
     - 0.1778
     - 0.637
     - 117.4
     - 0.404
     - 0.4180

Every row passed under every draw. The least margins are those of the DRV, 46 mV for the worst of 320 samples (seed 505) and 32 mV for the mean plus three sigma (seed 505).

.. list-table:: The three fault entries, each caught under every draw, and the old sizing's DRV at fs and 125 C
   :header-rows: 1

   * - Seed
     - pulldown_to_access, least of 80 (V)
     - pulldown_to_access_3sigma (V)
     - old_sizing, drv_3sigma (V)
     - Old sizing, worst of 40 against the drv row's 0.45 V
   * - fixed (CI)
     - 0.0753
     - 0.0735
     - 0.4655
     - 0.445, passed
   * - 101
     - 0.0800
     - 0.0780
     - 0.4548
     - 0.440, passed
   * - 202
     - 0.0923
     - 0.0829
     - 0.4642
     - 0.449, passed
   * - 303
     - 0.0795
     - 0.0762
     - 0.4573
     - 0.442, passed
   * - 404
     - 0.0624
     - 0.0688
     - 0.4560
     - 0.439, passed
   * - 505
     - 0.0795
     - 0.0708
     - 0.4608
     - 0.452, failed

The old sizing's worst DRV of 40 passed the drv row in five draws and failed it in one, by 2 mV (seed 505), while its mean plus three sigma failed drv_3sigma in all six, by 5 mV to 16 mV (case 15). The old sizing's figures come from the fault entry old_sizing of the same runs, whose 40 samples at fs and 125 C are those that the drv row would draw there.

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
     - The nominal stage counts the CPU seconds of its decks from the runs and prints them. With the nominal DRV, the default sweep at commit 15ac638 took 205.9 s of wall time on 8 cores and 1300.1 CPU seconds. At commit 246d771 its mismatch stage screened 12 candidates in 1060.7 s and 8069.4 CPU seconds, 97% of them in the DRV over 40 samples. From scratch the sweep takes about 21 minutes on 8 cores, twice the goal (README, Sweep, Cost). Cutting the DRV over samples is the work of the issue "Sweep repairs".
   * - S2
     - A DRV run on a 10 mV grid with 1 mV refinement costs about 16 s, so the 320 drv runs of one design take about 84 CPU minutes and break the CI budget.
     - high
     - The bench bisects the supply with the forced sweep scaled to it, about 0.7 s a run. The 10 mV curve of the lobe is made outside CI for the datasheet.
     - The bench bisects from 20 mV to 600 mV in 12 steps. tests/test_retention.py holds the bisection on lobes that close inside the range, stay open or closed at both ends, or change sign twice near zero. At ss and -40 C a 1 mV scan and the bisection both give 44 mV (test_scan_agrees_with_bisection_within_2_mv in tests/test_retention_second.py), and ``make drv-curve`` at commit a5fcaf0 found the 10 mV scan consistent with the bisection at all ten conditions. At commit 25d2e68 the 320 drv runs took 12.6 CPU minutes, 6 min 25 s on 2 cores (README, Sign-off).
   * - S3
     - The retention stage was ordered by a nominal DRV that no stage computed, its second method compared instances of one deck with signoff's samples as if they were the same draws, and seeds tied to the deck index redrew every later candidate when an axis grew.
     - high
     - The nominal stage writes DRV at the eight conditions of the drv row. The mismatch stage is compared with signoff by the mean and sigma over 40 samples. Each candidate's seed comes from the sweep's seed and its sizing.
     - ``test_added_candidate_keeps_the_seeds`` and ``test_added_candidate_leaves_the_others_unchanged`` in tests/test_sweep_run.py grow the cell ratio and flavour axes of a small sweep and hold every other candidate's seed exactly and its figures within 1e-6 relative or 1e-7 absolute. test_dense6t_drv_meets_signoff_sim_at_every_condition_of_the_row in tests/test_sweep_drv.py holds the nominal DRV of dense6t equal to signoff's schematic run at all eight conditions (README, Sweep, DRV). ``make mismatch-agreement`` at commit a0f15bd, outside CI, found the mean and sigma of the sweep's 40 samples of dense6t within 10 mV and 30% of signoff's, for read SNM at sf and ff, 125 C, and DRV at all eight (tests/cases/mismatch/agreement.csv). tests/test_mismatch.py holds that result.
   * - S4
     - The three-sigma read SNM row and the mismatch rows of write margin and read current were to live in the configuration, which the sweep does not read, so a faulted sizing under a new seed passed the sweep and failed sign-off.
     - medium
     - The project's own rows live in a file of their own that the configuration includes beside the locked file and the sweep reads. Set members that pass a sample row by less than the spread between draws are marked as marginal.
     - signoff/dense6t.rows.toml holds read_snm_3sigma, write_margin_mismatch and read_current_mismatch, and ``signoff run signoff/dense6t.toml`` judges them (README, Sign-off). sweeps/default.toml names both files, and ``test_binding_rows_are_those_of_the_signoff_configuration`` and ``test_every_binding_row_has_a_stage_or_is_signoff_only`` in tests/test_sweep_file.py hold the sweep's rows against the configuration's binding rows. The mismatch stage screens these rows in set order, and sets.md marks as marginal a member that meets a row by less than the spread between draws (README, Sweep, Mismatch stage). tests/test_select.py holds the status of a value just inside and just outside the spread.
   * - S5
     - With many candidates in one DC analysis, one candidate that does not converge stops the analysis and fails the whole deck, so a different cell can be chosen with "failed deck" as the only trace.
     - medium
     - A failing deck is split in halves and rerun until the candidate that fails alone is found, only that one is marked failed with ngspice's message, and the reruns are counted.
     - ``test_candidate_with_a_missing_model_fails_alone`` and ``test_candidate_without_an_operating_point_fails_alone`` in tests/test_sweep_run.py, where one candidate of a deck of four has a made-up model or no operating point, and the other three keep their figures after the split. A shared write sweep turned out to move cells that were not failing at all, which the split cannot see, so each write sweep moves one cell (README, Sweep).

History of the figures
~~~~~~~~~~~~~~~~~~~~~~

In case S1 the nominal stage alone, at commit ba2a573, took 160.6 s of wall time on 8 cores and 1163.7 CPU seconds for 100 candidates at 45 conditions. With the nominal DRV, at commit 15ac638, 285.0 of its CPU seconds went to the DRV decks. The run with every stage at commit 246d771 reused the decks of that run and took 17 min 59 s.

In case S2 the plan's budget priced the 320 drv runs at 4 CPU minutes. Measured at commit 25d2e68 they cost three times that, and took 1 min 54 s on 8 cores. On the svt cell before the lvt one, the 1 mV scan and the bisection at ss and -40 C both gave 84 mV, and ``make drv-curve`` at commit 13f00d2 found the 10 mV scan consistent with the bisection at all ten conditions.

In case S3 ``make mismatch-agreement`` at commit f434720 found the svt cell before the lvt one within the same bounds.

Third round
-----------

The plan's third review worked cases through the plan after the selection landed (findings T1 to T7). Parts that do not exist yet are named by the issue that builds them where one is filed, and nothing of those has run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - In area order the first member to meet drv_3sigma is the smallest, one that only just meets it. With 40 samples and a sigma of 21 mV, the mean less or plus three sigma has a sampling error of about 8 mV, and two draws land about 11 mV apart. signoff takes its own draw on the extracted netlist, whose devices are renumbered, so a member at 0.440 V fails sign-off in about one draw of five, and a later layout edit may change its samples. The pending list cannot hold an own row, so CI goes red.
     - high
     - Each design picks the first member that clears every row with samples by two spreads between draws or more, and that member enters cells/ only after signoff of its extracted cell passes every such row. When no member clears that margin, the design takes the most robust one and states its margins as they are.
     - sets.md of the default sweep at commit de1c280 names the member to take (doc/dense6t_sets.md). The dense set's first member, cell_420_465_650_150_lvt_lvt, met drv over its samples by 32 mV, 1.73 spreads, so the rule took the second, cell_420_465_745_150_lvt_lvt, whose least margin is 2.45 spreads, at drv. ``signoff run signoff/dense6t.toml`` on its extracted cell passed every binding and own row before it became dense6t (commit b3cbb11), and five more draws passed them too (section Score of the re-sized dense6t). tests/test_select.py holds the pick just past twice the spread, in either order, and without a robust member.
   * - T2
     - The dense order starts with the small svt cells. One like 0.42/0.56/1.12 svt meets drv yet misses drv_3sigma at 0.465 V, and it falls only at the end of a full screening, so four of them push the sweep beyond 10 minutes.
     - high
     - A screening tries the check most likely to fail first. The 40 bisections of drv_3sigma at its own condition run ahead of the one-step screen at the remaining conditions. Each bisection opens on a bracket around the nominal DRV and still checks both ends, and the default sweep is timed again once drv_3sigma counts toward membership.
     - Not built. The issue "Sweep repairs" builds it. There the drv_3sigma row runs first, the bisections start from a bracket around the nominal DRV, and the default sweep is measured again.
   * - T3
     - The dense set sorts by area and the fast set by read current, and the mismatch stage ends when both hold five members. An lvt pull-down would lower the DRV by about 80 mV but needs lvtn area, so such cells come late in both orders, and the retention design finds no screened member to take.
     - high
     - A third set for retention, sorted first by the DRV at the mean plus three sigma at its worst condition and then by area, goes through the same screening, and the sweep's budget includes its five screenings.
     - Not built. The retention set comes with the retention cell, for which no issue is filed yet.
   * - T4
     - A failing row passes signoff only through the pending list, and the locked list carries schematic items for the locked rows and no others. If the retention benches arrive before the layout, the design's own rows (three-sigma read SNM, drv_3sigma, and write margin and read current over samples) fail, and nothing can list them.
     - medium
     - signoff/retention6t.toml gains the own rows and their fault entries in the same landing as the retention layout. Before that, ``signoff sim --schematic`` runs them outside CI.
     - Not built. The own rows of retention6t come with its layout, for which no issue is filed yet.
   * - T5
     - In the PDK's density deck that signoff runs, li1 and met1 to met4 may cover at most 60% of the whole tile (40% or more left clear) and met5 at most 76%, and no layer has a minimum. Fill only adds cover, so it can only bring a layer nearer that single maximum. On the foundry bitcell li1 covers 48%, met1 39% and met2 40%.
     - low
     - The density check runs on the finished tile, fill goes only on a layer that misses its rule there, and a unit test compares the density of each layer of the built tile, fill counted, with the deck's maximum.
     - The configuration sets density on dense6t_tile8x8, and its drc check passes. No layer misses its bound, so no fill is drawn, and met1 comes nearest at 57.9%. tests/test_density.py holds each layer's cover of the built tile against the deck's bound and against the deck's own log (doc/dense6t.rst, Density).
   * - T6
     - Halving 0.02 V to 0.60 V with no grid never lands on 0.450 V. A sample whose butterfly opens between 0.4499 V and 0.4500 V then passes the screen at the limit, yet the bench gives it 0.4505 V.
     - low
     - The bisection works in whole millivolts, which makes the limit one of the points it tries, and a test puts a sample whose DRV lies exactly on the limit through both the screen and the bench.
     - The bisection runs on whole millivolts. ``measure`` in coasize/retention.py bisects every cell with the class ``Bisection``, which refuses a range that is not whole millivolts (test_bisection_refuses_a_range_that_is_not_whole_millivolts in tests/test_retention.py). The test of a sample exactly at the limit is not written. The issue "Sweep repairs" writes it.
   * - T7
     - The fault entry of the pattern test extracts the tile a second time and repeats its 10 tile runs of 20 s to 60 s each, 3 to 10 CPU minutes a design. Both designs then need 55 to 82 CPU minutes, close to the 45-minute mark on 2 cores.
     - low
     - The budget counts the fault entry, and the landing that brings the first tile times the pattern runs and the whole of CI on 2 cores.
     - Measured at commit ebca80b pinned to two cores: the 10 pattern runs took 495 CPU seconds, 49.5 s a run, the fault entry 3 s to patch and rebuild and 464 s for its 10 runs one after another, and the whole ``.ci/run`` 23 min 49 s (README, Sign-off).
