dense6t bitcell
===============

Design
------

dense6t is the dense six-transistor SRAM bitcell of coasize for SKY130. It holds one bit in two cross-coupled inverters, pull-ups PU0 and PU1 and pull-downs PD0 and PD1, around the storage nodes q and qb. The access device PG0 joins BL to q and PG1 joins BLB to qb, both gated by WL. The cell is tapless and is drawn to abut its neighbours when mirrored in x and in y. Its wells run along the rows, the n-well at the top and the p-well at the bottom, so that two rows mirrored in y share one well strip and a strap cell at the end of a row reaches every well. The strap cell dense6t_strap holds the taps and the vertical supply straps.

Sizing
~~~~~~

dense6t is cell_420_465_745_150_lvt_lvt, rank 2 of the dense set of ``coasize sweep sweeps/default.toml -j 7`` at commit de1c280, whose dense and fast sets stand in doc/dense6t_sets.md. The project takes the first member of the dense set that passes every row over samples by at least twice the spread between the sweep's draw and signoff's. Rank 1, cell_420_465_650_150_lvt_lvt at 6.05 um2, met drv over its samples by 32 mV, 1.73 spreads. Rank 2 has its least margin at drv too, 49 mV or 2.45 spreads. Its drawn cell is 6.29 um2, 13% less than the 7.21 um2 of the 0.42/0.56/1.12 um svt cell that dense6t was before the sweep chose it.

The sizing comes from cells/dense6t/sizing.toml. Every device has the same length.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Symbol
     - Value
   * - pull-up width, PU0 and PU1
     - WPU
     - 0.42 um
   * - access width, PG0 and PG1
     - WPG
     - 0.465 um
   * - pull-down width, PD0 and PD1
     - WPD
     - 0.745 um
   * - length of every device
     - L
     - 0.15 um
   * - pull-up ratio WPU / WPG
     - PR
     - 0.9
   * - cell ratio WPD / WPG
     - CR
     - 1.6
   * - pull-down flavour
     -
     - lvt, sky130_fd_pr__nfet_01v8_lvt
   * - access flavour
     -
     - lvt, sky130_fd_pr__nfet_01v8_lvt
   * - pull-up device
     -
     - sky130_fd_pr__pfet_01v8

``coasize netlist`` writes the schematic cells/dense6t/dense6t_cell.spice from this file, with the drain and source areas and perimeters of each device taken from the drawn diffusion. Since commit 031c421 each perimeter includes the gate edge, as the kit's models take it with permod = 1 and Magic's extraction writes it, and tests/test_junctions.py holds every device's ad, as, pd and ps against the extracted netlist of the same cell.

Layout
~~~~~~

The cell is 2.46 um wide and 2.555 um high, as laid out by the plan in coasize/layout/bitcell.py. Its bounding box is 6.2853 um2, the figure dense6t_cell.area_um2 that sign-off reads from the layout.

.. image:: dense6t_cell.png
   :alt: layout of dense6t_cell

The bitlines BL and BLB run on met2 along the left and right edges. On met1 the VSS rail runs along the bottom, the VDD rail along the top and the wordline WL across the middle. The NMOS devices sit in one n-diffusion at the bottom, with a notch where the narrower access device meets the wider pull-down on each side. The two PMOS devices sit above them in the n-well. The cross-coupling of q and qb runs on li. The picture was made by ``coasize picture build/gds/dense6t_cell.gds doc/dense6t_cell.png``.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Description
   * - BL
     - inout
     - met2
     - bitline, joined to q through PG0
   * - BLB
     - inout
     - met2
     - complement bitline, joined to qb through PG1
   * - WL
     - input
     - met1
     - wordline, gate of PG0 and PG1
   * - VDD
     - supply
     - met1
     - cell supply, sources of PU0 and PU1
   * - VSS
     - supply
     - met1
     - ground, sources of PD0 and PD1
   * - VPB
     - supply
     - n-well
     - body of the PMOS devices, tied to VDD by the strap cell's n-tap
   * - VNB
     - supply
     - p-well
     - body of the NMOS devices, tied to VSS by the strap cell's p-tap

Tile
~~~~

dense6t_tile8x8 is eight rows and eight columns of the bitcell with a strap column at each edge. It holds 64 instances of dense6t_cell and 16 of dense6t_strap, made once in the same klayout.db layout, and no copy of their shapes. Odd rows are mirrored in y, so rows 0 and 1 share an n-well and a VDD rail, rows 1 and 2 a p-well and a VSS rail, and so on up the tile. The strap of each row ties the n-well to VDD and the p-well to VSS, and carries VSS and VDD on two vertical met2 straps.

.. image:: dense6t_tile8x8.png
   :alt: layout of dense6t_tile8x8

One placement list in coasize/layout/tile.py, of instance, row, column and mirror, feeds the layout and the tile schematic cells/dense6t/dense6t_tile8x8.spice, which ``coasize netlist`` writes with the 64 bitcell instances and no instance of the strap. The strap router of coasize/layout/router.py works on named tracks of the two cells. It draws a met3 line over the rails at each of the seven inner row boundaries and drops a via2 stack to the strap of the same net in every strap column, so that the strap columns' VDD and VSS are joined above the met1 rails. It then puts each pin on its track at the edge.

Magic's full rules want every diffusion within 15 um of a tap contact of its well (LU.2, LU.3). With straps 0.84 um wide, up to 11 columns of this cell fit between two strap columns, so the generator adds a middle strap column from 12 columns on, and a tile of 16 columns gets one.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Edge
     - Description
   * - WL0 to WL7
     - input
     - met1
     - left and right
     - wordline of a row
   * - BL0 to BL7
     - inout
     - met2
     - top and bottom
     - bitline of a column
   * - BLB0 to BLB7
     - inout
     - met2
     - top and bottom
     - complement bitline of a column
   * - VDD
     - supply
     - met2, met3
     - met2 at top and bottom of each strap column, met3 at left and right
     - cell supply and n-well
   * - VSS
     - supply
     - met2, met3
     - as VDD
     - ground and p-well

``signoff run signoff/dense6t.toml --only drc,lvs,pex,lef`` at commit cb3133a passed the four checks for the tile, drc on the PDK's KLayout deck and Magic's full rules, and lvs with pins and device sizes on 384 devices and 26 ports. Its lef item gives 21.36 by 20.44 um and its lvs figure dense6t_tile8x8.area_um2 is 436.6 um2, so the area per bit is 6.822 um2 against the 6.2853 um2 of the bitcell, 8.5% more for the straps. The tile's density is in the section Density below.

Operation conditions and results
--------------------------------

Sign-off simulates each testbench on the netlist extracted from the layout, at the corners, temperatures and mismatch samples that the specification names. The specification is signoff/dense6t.toml with the files it includes, the locked limits of signoff/dense6t.limits.toml and the project's own rows of signoff/dense6t.rows.toml. A row must hold at each of its conditions, apart from a 3sigma row, which is judged at the mean less three sigma of its samples under a lower limit and at the mean plus three sigma under an upper one, and a stretch row, which gates nothing. The limit rows that no testbench measures yet stand in signoff/pending.

``make datasheet`` runs the spec check of sign-off, copies its spec/values.csv to doc/dense6t_values.csv and writes the tables below from that copy and the specification with ``coasize datasheet``. tests/test_datasheet.py checks that the committed tables are what the command writes from the committed copy.

``make datasheet`` stops where sign-off fails. The run that made the tables below, whose command and commit open them, passed the target through, with every row that has a figure met. The table Margins gives the worst figure of every row with a limit and how far it lies inside. The stretch row write_noise_margin has no figure in this run. At sf and -40 C and at sf and 27 C the write butterfly gap of the lvt cell widens from its crossing to the end of the forced range, the post finds no neck there, and signoff then writes no value of the row (doc/design_review.rst, case 17).

.. include:: dense6t_values.rst

Curves
~~~~~~

The curves come from the same run as the tables. ``make datasheet`` draws each with ``coasize plot`` from the run folder, under build/signoff/dense6t/spec, of the condition where a row's figure is least, which ``coasize least`` finds in doc/dense6t_values.csv.

.. figure:: dense6t_read_butterfly.png
   :alt: read and hold butterflies of dense6t where read_snm is least

   Read and hold butterflies at |read_snm least|, where read_snm is least. Each panel holds the curve with q forced, the curve with qb forced and the largest square in the smaller lobe.

.. figure:: dense6t_read_butterfly_mismatch.png
   :alt: read and hold butterflies of dense6t for the mismatch sample where read_snm_mismatch is least

   The same butterflies for |read_snm_mismatch least|, where read_snm_mismatch is least.

.. figure:: dense6t_write.png
   :alt: write sweep of dense6t where write_margin is least

   The falling BL sweep at |write_margin least|, where write_margin is least, with q and qb against BL and the write margin marked.

.. figure:: dense6t_ncurve.png
   :alt: read N-curve of dense6t where write_trip_current is least

   The read N-curve at |write_trip_current least|, where write_trip_current is least. It is the current into q against q, with the crossings A, B and C and the figures SVNM, SINM, WTV and WTI marked.

Data retention
~~~~~~~~~~~~~~

The data retention voltage (DRV) is the lowest supply at which the cell in hold keeps its state. The testbench retention.sp draws the hold butterfly, and ``python3 -m coasize.retention`` bisects the supply in whole millivolts from 20 mV to 600 mV. A supply where the two curves cross three times holds, one where they cross once has lost the state, and the DRV is the lowest supply seen to hold. Each run folder keeps the steps of its bisection in retention.csv. The drv table above gives the greatest of the 40 samples at each condition, and the greatest of all is |drv greatest|.

Sign-off gives sample N the seed N at every condition. No sample holds the greatest DRV everywhere: sample 39 does at three of the eight conditions, samples 14 and 36 at two each and sample 1 at one. The row drv_3sigma judges the 40 samples at fs and 125 C, where their mean plus three sigma is greatest.

.. figure:: dense6t_drv_histogram.png
   :alt: DRV of the 40 mismatch samples of dense6t at the condition that holds the greatest

   The DRV of the 40 samples at the condition that holds the greatest, |drv greatest|, with the greatest and the limit marked. ``make datasheet`` draws it from doc/dense6t_values.csv with ``python -m coasize.plot histogram``, from the same run as the tables.

.. figure:: dense6t_drv_curve.png
   :alt: smaller hold lobe of the extracted dense6t against the supply at each corner at -40 C and 125 C

   The smaller hold lobe of the extracted cell without mismatch against the supply on 10 mV steps from 20 mV to 600 mV, at each corner at -40 C (dashed) and 125 C, with the DRV of each condition's bisection as a dot and the limit dotted.

``make drv-curve`` made the curves and doc/dense6t_drv_curve.csv with scripts/drv_curve.py, at the commit that the first line of the CSV file names. It runs ``signoff sim signoff/dense6t.toml retention --samples 0 --at temp=-40,125 -j 8`` and then ``coasize.retention.scan`` on the grid in each of its run folders, with the same header, netlist and deck as the bisection there. The target is not part of ``make test`` or CI. At every condition the lowest supply of the grid that holds is the first at or above the DRV of the bisection, and every supply above it holds, and the script fails where this is not so. Above the DRV the lobe grows almost linearly, by about 0.56 mV for each mV of supply between 0.40 V and 0.45 V at fs and 125 C, whose nominal DRV of 0.348 V is the highest of the ten conditions. There the lobe is 56.5 mV at 0.45 V.

Pattern test
~~~~~~~~~~~~

The testbench pattern.sp writes and reads the extracted dense6t_tile8x8 as a memory. ``python3 -m coasize.pattern dense6t benches/dense6t/pattern.sp`` writes it from the sequence in coasize/pattern.py. The wordline drivers, the precharge to VDD and the write drivers to ground are ideal elements of the testbench, none of them in the tile, so each bitline carries only the tile's own load. Each slot of the sequence writes or reads one whole row. A write pulls one bitline of each column to ground and holds the other at VDD, so each write half-selects the 56 cells of the other rows.

.. list-table::
   :header-rows: 1

   * - Phase
     - Operations
     - Rows
   * - checkerboard
     - write every row with bit (row + column) mod 2, then read every row
     - 0 to 7
   * - inverse
     - the same with the inverse pattern
     - 0 to 7
   * - march up
     - write 0 and read 0, row by row
     - 0 up to 7
   * - march down
     - write 1 and read 1, row by row
     - 7 down to 0

That is 64 slots and 256 reads, in which every cell is written and read in both states, four reads of each cell.

.. list-table::
   :header-rows: 1

   * - Event
     - Time in the 2 ns slot
   * - precharge released, write driver on the bitline that goes low
     - 0.3 ns
   * - wordline up, with 50 ps edges
     - 0.4 ns to 1.4 ns
   * - read decided
     - 0.725 ns, 0.3 ns after the wordline is half way up
   * - precharge back on, write drivers off
     - 1.5 ns

The post ``python3 -m coasize.post pattern`` decides each read by the sign of BL - BLB at the sense time and counts a split under 50 mV, an assumed sense amplifier offset, as a wrong read, so that a cell that drives nothing fails rather than reading noise. It prints errors, the least split in the sense of the written bit, the slowest read, from the wordline half way up until the split reaches 50 mV, and the slowest write, from the wordline half way up until the cell crosses over. The last three are the stretch rows pattern_least_split, pattern_read_time and pattern_write_time. The tables above give each figure at every condition.

.. figure:: dense6t_pattern.png
   :alt: bitlines and wordline of the read with the least split and of the slowest write

   The read with the least split and the slowest write at |pattern_least_split least|, where the least split is least. ``make datasheet`` draws it with ``coasize plot pattern`` from the same run as the tables.

A read lets the low bitline fall to ground within the sense time, since eight cells load it lightly. The high bitline sags with it, pulled down by its coupling to the neighbouring falling bitline, until the access device turns on at about VDD less its threshold. The least split at sense time is therefore about 1.2 V at every condition.

The post checks each wordline against the sequence before it counts, and a run whose wordlines are out of step fails. tests/test_pattern.py runs the testbench on the tile schematic at tt and 27 C and compares q - qb of all 64 cells at the end of each phase with the written pattern. With a tile whose cell in row 3 and column 5 has its wordline tied to ground, the same counter finds exactly the four reads of that cell wrong. tests/test_pattern_meas.py holds the post's read and write times against ngspice's own measure on a tile of one row and two columns at ss and -40 C, within 2 ps.

Density
~~~~~~~

The PDK's density deck bounds the cover of li1 and met1 to met4 at 60% of the tile and met5 at 76%, with no minimum. Fill could only raise a layer towards its bound, so none is drawn. The drc check of ``signoff run signoff/dense6t.toml --only drc`` at commit ee9c1ad, with density on the tile, passed and logged the cover below, and tests/test_density.py holds the tile's own cover against the same bounds and against that log.

.. list-table::
   :header-rows: 1

   * - Layer
     - Cover
     - Bound
   * - li1
     - 18.3%
     - 60%
   * - met1
     - 57.9%
     - 60%
   * - met2
     - 24.4%
     - 60%
   * - met3
     - 11.3%
     - 60%
   * - met4, met5
     - 0%
     - 60%, 76%

The met1 rails, wordlines and pads leave 2.1 points to the bound.

Corner sections
~~~~~~~~~~~~~~~

The PDK's corner sections are named against the behaviour of the devices in the extracted dense6t. In the section sf the cell behaves as fast NMOS with slow PMOS, and in fs as slow NMOS with fast PMOS. The pull-up currents below show the PMOS side of it. The NMOS side shows in the read current of ``signoff sim signoff/dense6t.toml currents --corner tt,ss,ff,sf,fs --at temp=-40,27,125 --samples 0`` on the extracted cell, 174.23 uA at sf against 136.29 uA at fs at 125 C (doc/dense6t_currents.txt, which names the commit).

Lone devices of the cell's sizes skew the same way. scripts/device_currents.py simulates a pull-down, an access device and a pull-up with the sizes and diffusion of PD0, PG0 and PU0 in the schematic, in each section of the kit without mismatch, with gate and drain at one bias, and compares each section with tt at the same temperature and bias. At 1.8 V and at 0.3 V, and at -40, 27 and 125 C alike, sf gives fast NMOS with slow PMOS and fs slow NMOS with fast PMOS, the reverse of what the comments in the kit's sky130.lib.spice say of these sections. The table holds its currents at 125 C from its run at commit e04cae9, on the lvt pull-down and access devices of the new sizing, which wrote all of them to scripts/device_currents.txt.

.. list-table:: Drain current of lone devices at 125 C, gate and drain at the bias
   :header-rows: 1
   :stub-columns: 1

   * - Section
     - Pull-down at 1.8 V (uA)
     - Pull-up at 1.8 V (uA)
     - Pull-down at 0.3 V (nA)
     - Pull-up at 0.3 V (nA)
     - Behaves as
   * - tt
     - 348.7
     - 84.89
     - 13.81
     - 43.08
     - typical NMOS with typical PMOS
   * - ss
     - 291.5
     - 66.59
     - 4.065
     - 15.07
     - slow NMOS with slow PMOS
   * - ff
     - 413.7
     - 106.7
     - 47.75
     - 121.9
     - fast NMOS with fast PMOS
   * - sf
     - 379.5
     - 67.65
     - 59.35
     - 6.903
     - fast NMOS with slow PMOS
   * - fs
     - 317.8
     - 101.9
     - 3.048
     - 238.6
     - slow NMOS with fast PMOS

Testbenches
-----------

The testbenches are ngspice decks in benches/dense6t. Each instantiates the cell as xdut with VPB on the supply and VNB at ground, and reaches the storage nodes as xdut.q and xdut.qb. Where a figure needs the butterfly square or the N-curve crossings, the deck writes its curves with wrdata and ``python3 -m coasize.post KIND`` prints the figures. Sign-off runs retention.sp through a command, ``python3 -m coasize.retention benches/dense6t/retention.sp``, which drives ngspice step by step and prints drv.

.. list-table::
   :header-rows: 1

   * - Bench
     - Prints
     - Bias
   * - butterfly.sp
     - read_snm, hold_snm
     - q and then qb forced through a sweep from 5% of the supply below ground to 5% above the supply while the other node is read. Read bias has WL, BL and BLB at the supply, hold bias has WL at ground.
   * - write.sp
     - write_margin
     - WL and BLB at the supply, the cell holding q high, BL swept down from the supply to ground in 1 mV steps. Each point starts from the one before, so the cell keeps its state until it flips.
   * - write_butterfly.sp
     - write_noise_margin
     - WL and BLB at the supply and BL at ground, q and then qb forced from 5% of the supply below ground to 5% above the supply while the other node is read.
   * - currents.sp
     - leakage, read_current, pullup_current
     - Leakage from the supply and both bitlines in hold, with WL at ground, BL and BLB at the supply and q low. Read current out of BL with WL at the supply and qb held at the supply. Pull-up current into q held at ground, with qb held at ground and WL at ground.
   * - ncurve.sp
     - write_trip_current, static_voltage_noise_margin, static_current_noise_margin, write_trip_voltage
     - Read bias, WL, BL and BLB at the supply, q swept from ground to 20 mV above the supply in 1 mV steps while the current into q is recorded.
   * - retention.sp
     - drv
     - Hold bias, WL at ground and BL and BLB at the supply. At each supply that ``python3 -m coasize.retention`` asks for, q and then qb forced through 1 mOhm from 5% of the supply below ground to 5% above the supply, with the other node's forcing resistor at 1e18 Ohm.

The specification row standby_leakage reads the figure leakage of currents.sp.

Strap cell
----------

dense6t_strap is 0.84 um wide, the least width of an n-well (nwell.1), and as high as the bitcell, 2.555 um. It abuts the bitcell at the end of a row. A p-tap at its foot, partly under the VSS rail, ties the p-well to VSS, and an n-tap at its head, partly under the VDD rail, ties the n-well to VDD. Two vertical met2 straps, one on VSS and one on VDD, carry the supplies across the rows, and the VSS rail, the VDD rail and the wordline pass through on met1. Its schematic has the ports WL, VDD and VSS and no device.

Sign-off's lvs check refuses a schematic that holds no device, so the strap's lvs item fails. It stands as a tool row in signoff/pending, and tests/test_connectivity.py checks the strap's nets and taps from its layout in its place. The strap passes drc, pex and lef.
