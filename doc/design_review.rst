Design review
=============

The design review of the architecture looked for faults in ordinary operation, in limits, errors and mode changes, and in the budgets. It found eleven, and each changed the plan. A second review of the plan (issue 6) added the cases 12 to 14, whose figures stand in doc/second_review_cases.rst. The table gives each finding's failing case, its fix and the test or run of this project that covers it. A finding whose test or run has not run yet is not covered yet.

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
     - For the standby leakage, which rests on the same currents, tests/test_second_methods.py::test_leakage_does_not_rest_on_the_solver_floor ran and passes: at tt and 27 C the leakage stays at 14.922 pA when gmin and abstol drop tenfold, against 23.92 pA (a scratch run of the bench without the option line) with the default options. The DRV test (DRV moving by less than 5 mV when both options drop tenfold) and the transient hold are not written, since DRV is not built.
   * - 2
     - The planted fault (pull-down shrunk to the access width) was aimed at the nominal read SNM row, which such a cell still meets, so the faults check could never catch it.
     - high
     - The fault entry names ``spec:read_snm_mismatch``, and the budget prices its 80 runs, rebuild and extraction.
     - The faults check of ``signoff run signoff/dense6t.toml`` ran with the entry ``pulldown_to_access``. The faulted copy read 0.0773 V at sf, 125 C, sample 40 against the 0.12 V limit, with 3 of 80 samples under it, so the fault is caught.
   * - 3
     - The fault redraws the cell, and signoff keeps only the nets labelled in the top cell. The benches' probes on ``xdut.q`` and ``xdut.qb`` then reach floating nodes, so the butterfly collapses and the row reads zero or the post script crashes.
     - high
     - The generator labels q and qb in the bitcell. A butterfly with fewer than three crossings where the cell must be bistable is an error.
     - tests/test_layout.py::test_storage_node_labels_in_gds reads both labels on li from the built GDS, and tests/test_butterfly.py (test_one_lobe_is_an_error, test_unconnected_probes_are_an_error) checks the error where the curves do not cross three times. Both ran and pass, and the faulted copy of the faults check gave real figures on every sample.
   * - 4
     - A 40-instance DRV deck with 151 supply steps took 12.6 s to 18.8 s, which put the DRV stage of the default sweep at 1.6 h to 3 h on 8 cores against a plan of 10 minutes.
     - high
     - The sweep runs in stages (nominal, mismatch, retention), on a 51-step DRV grid, first at the condition with the highest nominal DRV. Its report gives each stage's decks and CPU time.
     - The first run of the default sweep, whose stage times go into the README. The sweep is not built, so this has not run yet.
   * - 5
     - The smallest cell ratio leads the dense set and passes every nominal row, while its read SNM over 40 samples can fall under the limit. The sweep measured it nowhere.
     - medium
     - The sweep's mismatch stage measures read SNM over the samples at the conditions of read_snm_mismatch, read from the specification file.
     - A sweep test that the mismatch stage takes its corners, temperatures and sample count from the specification file. The sweep is not built, so it has not run yet.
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
     - The Sign-off section of the README gives each check's time from ``.ci/run`` in fresh clones, on 2 cores (3 min 39 s in all) and on 8 cores (1 min 43 s), with the dense cell's drawn checks, its 130 bench runs and the faulted copy. The retention bench, the tile and the second design are not built, so the budget is not redone for them yet.
   * - 12
     - The idle forcing resistor of 1 TOhm loads the free storage node with 1 pS, as much as the default gmin. At ss and -40 C it raised the hold-butterfly DRV of the dense cell from 167 mV to 218 mV with its source at ground, to 286 mV with it at VDD, and with the source following the forced node, as the butterfly bench has it, the butterfly had one crossing up to 0.32 V and five up to 0.41 V. Dropping gmin and abstol tenfold moved none of these by more than 5 uV, so the planned tenfold test could not see the fault. A 10 ms hold kept more than half the supply across a cell 17 mV below the DRV, so the transient check could not fail.
     - high
     - Retention decks put 1e18 Ohm in series with the idle source, in the butterfly and the N-curve alike, and the tenfold test raises that resistance tenfold as well. The transient second method holds for 1 s and adds a cell 10 mV below the DRV that must lose its state.
     - tests/test_forcing_resistor.py with tests/cases/hold_butterfly_idle.sp and tests/cases/hold_transient.sp, which keep the failing figures and check that 1e18 Ohm is converged. The DRV bench is not built, so its own tenfold test and transient have not run yet.
   * - 13
     - The budget priced a run at 4.5 s, while a one-cell run with the kit's library took 6.5 s to 7.7 s here, and it left out the post script that starts after about 530 runs of each design. Recounted, sign-off of both designs needs about 79 minutes on 2 cores before installation, tests and builds. The bisection fallback only shortens the 51-step sweep, which is 0.4 s to 0.6 s of each DRV run, so it saves about 2.4 CPU minutes per design.
     - medium
     - The budget counts the measured load and post start-up of every run. The fallback cuts load time instead: a library file holding only the corner in use loaded in 0.5 s and gave the same operating point to seven digits.
     - The timed runs in doc/second_review_cases.rst, section CI budget. The DRV bench and the second design are not built, so the full budget has not been timed.
   * - 14
     - The plan lets VNB reach -1.0 V at a 0.5 V retention supply and return to 0 V for reads at 1.8 V, with no order between the two. Raising VDD before VNB returns, lowering VNB before VDD on entry, or leaving the bitlines precharged to 1.8 V in retention puts 2.8 V between a storage node or bitline and the p-well.
     - medium
     - The 1.95 V limit binds VDD, BL, BLB and WL against VNB at all times. VNB moves only while those pins are low, and the bitlines follow the cell supply down.
     - The body-bias study, whose pending row coasize:study:body_bias now carries the rule. It is not built, so nothing has run yet.
