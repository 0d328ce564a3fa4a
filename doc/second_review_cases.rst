Second review cases
===================

The second review of the plan (issue 6) raised three cases from the plan and the specification alone. Each was then run in the shortest form that could show it, on the dense6t_cell schematic as first written, without drain and source areas (WPU 0.42 um, WPG 0.56 um, WPD 1.12 um, all svt, CR = 2). That schematic is kept as tests/cases/dense6t_cell_without_diffusion.spice, and the decks of case 12 include it, so the figures below stay reproducible. The cases were not run again on the generated schematic, whose junction areas change the leakage near the DRV. All three held for the plan, two of them with a corrected detail.

Rows 12 to 14 of the table in doc/design_review.rst give each case, its fix and what covers it. This page keeps the resolution and the figures.

Resolution
----------

.. list-table::
   :header-rows: 1
   :widths: 4 16 80

   * - No.
     - Status
     - Notes
   * - 12
     - not built yet
     - The case holds. Its rule goes into the DRV description, and the reason of the drv pending rows can name it. The built butterfly bench uses 1 TOhm with its idle source following the forced node. A copy of tests/cases/hold_butterfly_idle.sp at 1.8 V moved the free node by at most 0.6 uV against an open node under hold bias at ss and -40 C, for each of the three idle sources, so the hold SNM there is not affected. Read bias was not run. The review's claim that an idle source at VDD lets a bad cell pass did not show at this corner, since that source raised the DRV as well.
   * - 13
     - wrong for the runs that signoff makes
     - The recount holds for decks that load the kit through ``.lib``, which took 6.5 s to 7.7 s a run here. signoff does not: its decks include the files of the corner's section directly, which is the fallback this case proposes. One of its butterfly runs (ff, -40 C, from the run below) took 0.55 s of wall time when started again alone, and its post script about 0.2 s. The whole 2-core ``.ci/run`` of dense6t, with 80 mismatch runs and the faulted copy, took 4 min 4 s, of which the spec check took 81 s and the faults check 49 s. The DRV bench and the second design are not built, so their share is not timed. tests/spicerun.py now loads the corner's section the same way, which cut the unit tests from 88 s to 32 s on 8 cores.
   * - 14
     - not built yet
     - The case holds as stated. The rule goes into the body-bias description and stands under the body_bias pending row.

Idle forcing resistor
---------------------

One run of tests/cases/hold_butterfly_idle.sp sweeps the forced node as a fraction of VDD from -0.05 to 1.05 in steps of 0.01, and VDD from 0.15 V to 0.45 V in steps of 10 mV, at ss, -40 C, ``gmin=1e-18 abstol=1e-18``. Each setting of the idle resistor has its own pair of half cells and its own N-curve instance, so every setting sees the same sweep. The DRV is the lowest step from which both lobes stay open, interpolated to a zero square from the two lowest open steps. The idle source sits at ground, at VDD, or on the forced node (tracking).

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 18 16

   * - Idle resistor and source
     - DRV
     - Hold square at 0.40 V
     - N-curve three crossings from
     - Tenfold gmin and abstol
   * - none
     - 167.4 mV
     - 150.5 mV
     - 0.17 V
     - 4 uV
   * - 1e12 Ohm, ground
     - 218.2 mV
     - 120.5 mV
     - 0.26 V
     - 0.06 uV
   * - 1e12 Ohm, VDD
     - 286.0 mV
     - 83.6 mV
     - 0.31 V
     - 1 uV
   * - 1e12 Ohm, tracking
     - none, 5 crossings from 0.33 V to 0.41 V
     - 5 crossings
     - 0.25 V, 5 crossings from 0.31 V to 0.37 V
     - undecided
   * - 1e13 Ohm, ground
     - 179.2 mV
     - 144.5 mV
     - not run
     - 0.1 uV
   * - 1e13 Ohm, tracking
     - 205.2 mV
     - 134.3 mV
     - not run
     - 1 uV
   * - 1e18 Ohm, each source
     - 167.4 mV
     - 150.5 mV
     - 0.17 V
     - 4 uV

With 1e13 Ohm to VDD the butterfly showed five crossings at 0.24 V and 0.25 V. Raising the idle resistor from 1e18 Ohm to 1e19 Ohm moved the free node's curve by at most 11 uV at 0.18 V and 0.40 V for every source, while the step from 1e12 Ohm to 1e13 Ohm moved it by 95 mV to 279 mV. The table's last column is the shift of the DRV when both options drop to 1e-19.

One run of tests/cases/hold_transient.sp starts three cells at Q = VDD, QB = 0 and holds them for 10 s at ss and -40 C with the same options.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - VDD
     - Against DRV
     - Q - QB at 10 ms
     - at 100 ms
     - at 1 s
     - at 10 s
   * - 0.15 V
     - 17 mV below
     - 96.0 mV
     - 4.0 mV
     - 1.7 uV
     - 1.6 uV
   * - 0.16 V
     - 7 mV below
     - 109.3 mV
     - 28.3 mV
     - 1.5 uV
     - 1.6 uV
   * - 0.18 V
     - 13 mV above
     - 138.5 mV
     - 128.0 mV
     - 128.0 mV
     - 128.0 mV

Both cells below the DRV still hold more than half their supply at 10 ms and have lost it by 1 s, so a hold of 10 ms cannot tell them from a good cell. The cell above the DRV settles at 128 mV and keeps it. tests/test_forcing_resistor.py asserts these findings together with its own square finder, and takes about 30 s, nearly all of it the two ngspice runs.

CI budget
---------

The run counts are the plan's. The times were taken on this machine with one ngspice thread while other simulations shared it.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Measured item
     - Time
   * - ngspice, one cell, operating point, ``.lib`` of the kit's combined library at ss_mm
     - 6.5 s to 7.7 s, median 7.5 s (5 runs)
   * - the same deck with a library file holding only the ss and tt sections of the kit's own includes
     - 0.47 s to 0.52 s (5 runs), same operating point to seven digits
   * - 51 supply steps of a one-cell hold butterfly, both halves, 111 points each, ``gmin=1e-18``
     - 0.40 s to 0.57 s of analysis (ngspice ``rusage``)
   * - the same on 6 supply steps
     - 0.05 s to 0.06 s of analysis
   * - ``/work/devvenv/bin/python -c 'import numpy, scipy'``
     - 0.24 s to 0.30 s wall, 0.88 s CPU with OpenBLAS threads, 0.19 s with one
   * - ``python -m coasize.post butterfly`` of the built butterfly bench, without data
     - 0.19 s wall, 0.96 s CPU

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Item, per design
     - Runs
     - Each
     - CPU minutes
   * - benches other than DRV and pattern
     - 217
     - 7.5 s
     - 27.1
   * - DRV, 51-step grid
     - 320
     - 8.0 s
     - 42.7
   * - pattern, the plan's 20 s with the longer load
     - 10
     - 23 s
     - 3.8
   * - DRC, LVS, extraction and LEF, the plan's figure
     -
     -
     - 3.0
   * - post scripts
     - 530
     - 0.3 s
     - 2.7
   * - total
     -
     -
     - 79.3

Both designs come to about 159 CPU minutes, 79 minutes on 2 cores, before installation, unit tests and builds. At the plan's own 4.5 s per run the same count gives 46.6 CPU minutes per design and, with the posts and 10 minutes of set-up, about 59 to 61 minutes on 2 cores, as the review found. Bisection replaces the 51-step sweep by about six steps and saves about 0.45 s of each DRV run, 2.4 CPU minutes per design. Loading one corner's section in place of the whole library would save about 7 s on each of the 537 simulation runs, about 63 CPU minutes per design. Whether a sign-off bench can load such a section was not tried, since signoff supplies the models of its decks. The workplace ends a CI run at 120 minutes, above the plan's own 60.

Supply order under p-well bias
------------------------------

The text below is for the description of the body-bias study.

    No pair of device terminals may see more than 1.95 V at any time, in the static states and while moving between them. VDD, BL, BLB and WL are each held within 1.95 V of VNB throughout, and so are the storage nodes, which follow VDD. On entry to retention, VDD, BL, BLB and WL are lowered to the retention supply first, and VNB is driven below ground only after they have settled. On exit, VNB returns to its read and write value first, and VDD, BL, BLB and WL rise only after it has settled. In retention the bitlines follow the cell supply down and are never left precharged to the read supply. With the plan's figures, VNB = -1.0 V at a 0.5 V retention supply, a single pin at 1.8 V puts 2.8 V across a junction or gate oxide. The study's transient decks check the limit on every pin pair at each time point, and the table of bias setups gives the order of each transition.
