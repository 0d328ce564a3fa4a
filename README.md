# coasize

coasize sizes six-transistor SRAM bitcells for the SKY130 process. It sweeps the pull-up width, the cell ratio and the pull-up ratio, simulates each candidate in ngspice with the PDK's sky130_fd_pr models, keeps the candidates that meet the specification and sorts them into a dense set and a fast set. The method is the one in the slides "Automating the design of fast, compact and radiation-hard SRAM cells". From a sizing file coasize writes a cell's schematics and draws its layout with klayout.db.

## Design

The tool is to be proven on two cells, each drawn as a bitcell, a strap cell and an 8x8 tile and signed off after extraction. So far dense6t is drawn in all three. The bitcell passes every check of sign-off after extraction. The tile passes drc with the PDK's density rules, lvs, pex and lef as a block, and the pattern testbench writes and reads it after extraction at every corner at -40 and 125 C without a wrong read. The strap passes drc, pex and lef, while signoff's lvs refuses its schematic, which holds no device, so its lvs item is an open 'tool:' row and `signoff run signoff/dense6t.toml` ends in SIGNOFF OPEN. retention6t is not built, and signoff/pending lists its rows.

| Design | Purpose | Sizing file |
|---|---|---|
| dense6t | least area that meets the specification | cells/dense6t/sizing.toml |
| retention6t | data retention at a low supply, with its p-well biased inside a deep n-well tile | not sized yet |

| Cell | Content |
|---|---|
| DESIGN_cell | the 6T bitcell, tapless, drawn to abut when mirrored in x and in y |
| DESIGN_strap | the strap cell with the n-well and p-well taps and the vertical supply straps |
| DESIGN_tile8x8 | eight rows and eight columns of bitcells, rows mirrored in y, between strap columns, with supply lines and pins from coasize's strap router |

The bitcell has two pull-ups PU0 and PU1, two pull-downs PD0 and PD1 and two access devices PG0 and PG1 around the storage nodes q and qb.

| Port | Direction | Description |
|---|---|---|
| BL, BLB | inout | bitlines |
| WL | input | wordline |
| VDD, VSS | supply | cell supply and ground |
| VPB | supply | n-well, the PMOS body |
| VNB | supply | p-well, the NMOS body |

A sizing file names the design and the PDK and gives the widths in um. All devices share one length. The pull-up ratio is PR = WPU / WPG and the cell ratio is CR = WPD / WPG.

| Key | Meaning | dense6t |
|---|---|---|
| name | design name | dense6t |
| kit | PDK name, only sky130 | sky130 |
| [sizing] pullup_width | WPU | 0.42 |
| [sizing] access_width | WPG | 0.465 |
| [sizing] pulldown_width | WPD | 0.745 |
| [sizing] length | length of every device, 0.15 if left out | 0.15 |
| [sizing] pulldown_flavour | svt (nfet_01v8) or lvt (nfet_01v8_lvt), svt if left out | lvt |
| [sizing] access_flavour | as pulldown_flavour | lvt |

So dense6t has PR = 0.9 and CR = 1.6. It is cell_420_465_745_150_lvt_lvt of the default sweep, the first member of its dense set at commit de1c280 that passes every row over samples by at least two spreads between draws (Sweep, Selection). Until commit b3cbb11 dense6t was 0.42/0.56/1.12 um with svt devices, the sizing chosen before the tool existed. The PDK's rules apply to every sizing, with widths and length on the 5 nm grid, no width under 0.42 um and no length under 0.15 um. The top level of the file holds only name, kit and the table [sizing]. A sizing file that breaks one of these rules, lacks a key, holds a key or table that coasize does not know, is not UTF-8 text or cannot be read stops coasize with exit code 2 and a message that names the key, the table or the file.

## Commands

On a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make sweep` | makes `.venv`, then runs `coasize sweep sweeps/default.toml`, which draws and simulates every candidate of the default sweep and writes runs/default/candidates.csv |
| `make cells` | makes `.venv`, then for each cells/DESIGN/sizing.toml writes the schematics of the bitcell, the strap and the tile beside it and their layouts into build/gds and build/lef |
| `make test` | `make venv`, the unit tests, `make cells` and `make signoff`, in that order |

`make sweep` is the main job. The sweep runs its nominal stage, which includes the DRV without mismatch, sorts the survivors into a dense and a fast set, and screens the set members over every row with samples. The retention design is not built yet, and signoff/pending lists each open item.

| Target | What it does |
|---|---|
| `make venv` | makes `.venv` with the python3 on PATH (3.11 or later, `PYTHON=` picks another) and installs coasize editable with its test, plot and cluster extras |
| `make unit` | pytest in `.venv`, which fails when it collects no test |
| `make signoff` | `signoff run` on every signoff/*.toml but the limits and rows files, with `.venv/bin` first on PATH and `-j` from `nproc` (`JOBS=` sets it) |
| `make datasheet` | `make venv` and `make cells`, then signoff's spec check of dense6t with `.venv/bin` first on PATH, and from its values the tables and pictures of doc/dense6t.rst, which name the command and the commit it ran at. CI does not run it. |
| `make drv-curve` | `make venv` and `make cells`, then scripts/drv_curve.py, which runs the retention bench without mismatch at every corner and at -40 and 125 C and scans the smaller hold lobe from 0.02 V to 0.60 V on 10 mV steps in each run, into doc/dense6t_drv_curve.csv and .png. It fails where the scan disagrees with the bisection. CI does not run it. |

Where python3 is a pyenv shim, `make venv` builds the venv from the interpreter that the shim resolves to, so the venv keeps working with an empty HOME. The schematics in cells/ are committed and are marked as generated on their first line. Everything in build/ is remade.

The sweep command takes a sweep file.

    .venv/bin/coasize sweep sweeps/default.toml [-j N] [--scheduler ADDRESS] [--runs runs] [--quiet]

The two commands that make a design's cells take a sizing file.

    .venv/bin/coasize netlist cells/dense6t/sizing.toml [--out DIR]
    .venv/bin/coasize layout cells/dense6t/sizing.toml [--gds build/gds] [--lef build/lef]

`coasize netlist` writes DESIGN_cell.spice, DESIGN_strap.spice and DESIGN_tile8x8.spice. `coasize layout` draws the three cells in one layout and writes a GDS and a LEF for each, the tile's GDS with the bitcell and the strap as its subcells and its LEF as a block. The tile's placement list comes from coasize/layout/tile.py and serves both commands. A sizing whose cell the generator cannot draw, or a tile that the strap router cannot route, stops the command with a message that names the rule, or the net and the track.

Four more commands serve the datasheets. `coasize datasheet VALUES_CSV OUT_RST --spec CONFIG --run COMMAND --commit HASH [--uncommitted]` writes the result tables from the spec/values.csv of a sign-off run, against the rows and corners of the configuration CONFIG and the files it includes, and names the run by its command and commit. `coasize least VALUES_CSV ROW --spec CONFIG` prints the run folder, BENCH/CONDITION, where a row's figure is least, and `coasize picture GDS PNG` draws a layout with the PDK's colours. `coasize plot KIND RUN_DIR PNG [--title TEXT]` draws the curves that one testbench left in a sign-off run folder, KIND being butterfly, write, write_butterfly or ncurve, and needs the plot extra (matplotlib). `python3 -m coasize.plot histogram VALUES_CSV ROW PNG --spec CONFIG` draws the samples of a row at its worst condition with the limit. doc/dense6t.rst is the datasheet of dense6t, and `make datasheet` remakes its tables and pictures.

## Sweep

A sweep file names the specification, the axes of the candidates and the area limit. sweeps/default.toml is the sweep of the slides' sizing loop on SKY130, and sweeps/ci.toml a small one that the unit tests run.

| Key | Meaning | default.toml |
|---|---|---|
| name | name of the run folder runs/NAME | default |
| seed | seed of the sweep, from which each candidate's seed comes | 1 |
| area_limit_um2 | the user's limit on the drawn bitcell area | 8 |
| specification | the files whose rows and corners the sweep reads | signoff/dense6t.limits.toml, signoff/dense6t.rows.toml |
| stages | the stages to run: nominal alone, or nominal, mismatch and drv together | all three |
| deck_size | candidates in one deck of forced sweeps, 1 to 64 | 16 |
| set_size | members that each set wants to meet every row with samples, 1 or more | 5 |
| [axes] pullup_width | WPU, um | 0.42, 0.50, 0.63, 0.84 |
| [axes] cell_ratio | CR | 1.2 to 2.4 in steps of 0.2 |
| [axes] pullup_ratio | PR | 0.6, 0.75, 0.9 |
| [axes] pulldown_flavour, access_flavour | svt (nfet_01v8) or lvt (nfet_01v8_lvt); the pull-up is always pfet_01v8 | both |
| [axes] length | L of every device, um | 0.15 |
| [[candidate]] | a sizing listed by its widths, beside or instead of the axes | none |
| [[condition]] | corner and temp, in place of the specification's conditions | none |
| [study] supplies | supplies below the corners' own, measured at every condition and judged against nothing, in steps of 10 mV like every supply | 1.2, 1.4 V |

WPG = WPU / PR and WPD = CR x WPG are each rounded to the nearest point of the 5 nm grid, a value halfway between two points going to the upper one, and WPD is taken from the rounded WPG. A candidate with a width off the grid or under its device's least width (0.42 um for pfet_01v8, nfet_01v8 and nfet_01v8_lvt, whose smallest model bin starts there) is refused with its reason, never clipped. A missing or garbled sweep file or specification file, an unknown key or a list of stages that leaves out nominal or runs mismatch without drv stops the sweep with exit code 2 and a message naming the key or the file, before any simulation.

Each candidate is drawn by the layout generator in memory, and the bounding box of its bitcell is its area. Candidates over the area limit, and those that the generator refuses, are dropped before any simulation and listed with the reason in runs/NAME/dropped.csv. The sweep runs at every corner and temperature at which a row without samples measures one of its figures or the drv row runs, which for the dense6t specification are the five corners at -40, 27 and 125 C.

### Decks

For each condition the sweep writes two kinds of deck, forced decks of up to deck_size candidates and write decks of four, and after them retention decks of four (see DRV), each candidate one instance of a subcircuit named from its sizing (cell_420_465_745_150_lvt_lvt is dense6t) whose devices carry the drain and source areas and perimeters of the drawn layout. The models are the corner's files included directly, as signoff loads them, once per deck. Like the benches, a deck drives its instances through the analyses in turn with `alter`, with the benches' forcing ranges, forcing resistors and options.

| Deck | Analysis | Figures | Points, sweep | Bench |
|---|---|---|---|---|
| forced, up to deck_size candidates | read bias, q forced, then qb forced | read_snm; with the current into q, the N-curve figures | 221, steps of 0.5% of VDD | butterfly.sp, 1101 points, steps of 0.1% of VDD; ncurve.sp, 1 mV |
| forced | hold bias, qb forced, then q forced | hold_snm | 221 | butterfly.sp, 1101 |
| forced | operating points with the currents bench's gmin and abstol | leakage, read_current, pullup_current | 1 each | currents.sp |
| write, four candidates | write sweep of BL from VDD to 0 V, one candidate at a time, then a window of 60 mV from the last point before the flip | write_margin | 184 on steps of 10 mV, and 64 on steps of 1 mV | write.sp, 1804, steps of 1 mV |
| retention, four candidates | hold butterflies, each cell at a supply of its own, bisected by coasize.retention | drv | 401 a sweep, about 12 pairs of sweeps | retention.sp through coasize.retention, the same |

The figures come from the functions of coasize/measure that the benches' posts use. tests/test_sweep_ci.py holds the forced sweeps' coarser steps against the benches' fine sweeps for the three candidates of the axes of sweeps/ci.toml at sf and 125 C, read and hold SNM within 0.5 mV, the N-curve's voltages within 1 mV and its currents within 0.2%. It holds the write margins within 0.5 mV of the bench for the same three and for three write decks at sf and -40 C that the default sweep found hard, one of them a listed miss (below). Over the 1500 lines at 1.8 V of the default sweep, before its decks took the gate edge into the junction perimeters (commit 031c421), the write margins from the window equalled those of full 1 mV sweeps run in decks of two, one cell at a time, in 1499 lines. In the last, the full sweep flipped and came back, and the window measured 0.937 V, which the bench gave too. The forced decks run with reltol = 1e-6, since with ngspice's 1e-3 a cell's read SNM moved in its sixth digit when other cells joined its deck, and the operating points with the bench's 1e-3.

Each write sweep moves one cell while the other cells of its deck wait at BL = VDD. The write sweep is where batching failed. When the cells of a deck shared one write sweep, a step at which one cell flipped could fall back to gmin stepping from scratch, and cells far from their own flip then changed state too, up to 0.27 V early at fs and 125 C in a deck of eight. In the default sweep without its study supplies, write decks of four cost 0.18 CPU seconds a cell and decks of eight 0.23, as the waiting cells are solved at every step. A sweep on 10 mV steps finds where the cell flips, and a window on the bench's 1 mV steps from the last coarse point before the flip measures the margin, found by the ngspice control script itself. The window's step is the bench's, since on 2 mV steps one lvt cell at sf and -40 C flipped 7 mV above the bench's write margin. A window that ends before the flip, where the coarse sweep had flipped, fails the figure. The DC step's Newton limit is raised to 1000 iterations, so that a step at a flip converges from the point before it more often than it falls back.

A flip that comes close to the end of the old state is sensitive to numerical noise, since a step can leave the shrinking basin of the old state before the state ends, and so comes early, never late. Before commit 031c421 the lvt cell above flipped at 0.961 V in its write deck of four and in the bench, and at 0.969 V in a deck of eight, a listed miss then. With the gate edge in the perimeters the deck of eight meets the bench. Now the write bench's own sweep of cell_420_560_1230_150_lvt_lvt alone at sf and -40 C flips at BL = 0.951 V and back at 0.950 V, so its post stops with an error while the sweep's probe gives a margin, and that deck is the listed miss of tests/test_sweep_ci.py.

Both the write sweeps and benches/dense6t/write.sp start three steps above their first measured point with the cell held in q = 1 through 1 kOhm on the first two. Without the hold, an lvt cell at sf and 125 C fell into its mirror state at the second point of the sweep and back at the third, and the bench could not measure it. Standby leakage is taken in the state q = 1, the mirror of the bench's q = 0, which gives the same current for the symmetric cell without mismatch, and a leakage operating point that is not in that state fails the figure.

Each candidate's seed comes from the sweep's seed and its sizing alone (a hash of both), never from its place in a deck, and stands in candidates.csv. The nominal stage draws no mismatch, so its decks use no seed. Each deck runs in its own folder under runs/NAME/decks with `set num_threads=1`, and a pool of workers runs the decks, one for each core unless `-j` says otherwise. `--scheduler ADDRESS` runs the same decks on a dask.distributed cluster instead, which needs the cluster extra, workers that see the run folder at the same path and have ngspice, and a scheduler that someone else started, since coasize starts no server of its own. After Ctrl-C the decks already running on the workers run to their end and are reused by the next run.

A deck that ngspice cannot finish (an error line, an exit code, a missing output) is split in halves and run again until the candidate that fails alone is found, so that only that candidate is marked failed, with ngspice's message. A figure that the measure functions refuse (a butterfly that does not cross three times, a cell that flips back) marks that candidate failed at that condition with the reason, and an output that cannot be read marks every candidate of its deck failed. A failed figure is left empty, never zero. A finished deck leaves done.txt last, and a rerun with the same inputs reuses every deck whose text and done.txt are in place, so after Ctrl-C the same command goes on from the finished decks. runs/NAME/manifest.json holds the hashes of the input files and the versions of ngspice and the kit, and a change of ngspice or kit clears the decks.

### DRV

The nominal stage measures the DRV without mismatch of every candidate that meets the other nominal rows (read_snm, write_margin and read_current at the conditions run), at each condition of the drv row among the sweep's conditions. The bisection sets the supply itself, so the study supplies add no DRV run. For the dense6t specification the conditions are ss, ff, sf and fs at -40 and 125 C.

A retention deck holds up to four candidates, each on a supply source of its own that also holds its bitlines and n-well, with the wordline at 0 V. One source vfraction forces every cell, each cell's forcing node at v(fraction) times its own supply. The forcing resistors (1 mOhm, and 1e18 Ohm on the idle node), the options (gmin and abstol at 1e-18, ngspice's reltol) and the bisection are those of coasize.retention, which signoff's retention bench runs, and the models are the corner's files included directly, as in the other decks. coasize.retention drives the deck in ngspice's pipe mode and bisects its cells side by side, each step one pair of forced sweeps with every cell at its own supply.

Each cell's steps go to stepsN.csv in the deck's folder, and drv.csv holds each cell's DRV or the reason why its bisection failed, both before done.txt. The DRV in candidates.csv is recomputed from the steps file, so a rerun reads it back, and a missing or garbled steps file, or one that gives another DRV than the bisection, fails the figure. A cell that still holds at 20 mV or has lost its state at 600 mV fails its own figure alone, and so does a cell whose butterfly crosses neither once nor three times at a step. A deck that ngspice cannot finish is split in halves like any failed deck.

Every cell of a deck is solved at every step of the others, and a step at which one cell falls back to gmin stepping takes the whole deck with it. At ss and -40 C a deck of 16 candidates of the default sweep cost 46 CPU seconds against 9.5 for the same cells in decks of one, while at 125 C the larger decks cost less. Over the default sweep's DRV stage, decks of four cost about three quarters of decks of one (see Cost).

| Check | Run | Result |
|---|---|---|
| dense6t in the sweep against `signoff sim signoff/dense6t.toml retention --schematic --samples 0 --at temp=-40,125`, within 2 mV | tests/test_sweep_drv.py at b8437f9 | equal at all 8 conditions (below) |
| the CI sweep's decks against decks of one, to the mV | tests/test_sweep_ci.py at b8437f9 | equal at its 3 conditions |
| the 543 cells of the default sweep that finished in its retention decks, against decks of one | the earlier run of Cost | 538 equal, 5 apart by 1 mV |

| dense6t DRV, V | -40 C | 125 C |
|---|---|---|
| ss | 0.044 | 0.150 |
| ff | 0.059 | 0.167 |
| sf (fast NMOS, slow PMOS) | 0.225 | 0.108 |
| fs (slow NMOS, fast PMOS) | 0.263 | 0.348 |

signoff starts ngspice with a .spiceinit of its own, which selects the compatibility mode hs a, while the sweep's decks run in ngspice's own mode. The figures without mismatch agree, as the table shows, but the two modes draw different mismatch. In tests/test_retention_second.py sample 1 of dense6t at ss and -40 C has a DRV of 0.088 V in signoff's mode and 0.080 V without it, so the sweep's samples will not be signoff's.

A lower end of 50 mV was too high for cells with an lvt pull-down at ss and -40 C. Two such cells held at 50 mV, and a scan on 1 mV steps put their DRV at 42 mV and 44 mV, the same with gmin, abstol and the idle resistance lowered tenfold, so the lower end moved to 20 mV. test_lvt_pulldown_at_ss_and_cold_has_a_drv in tests/test_sweep_ci.py holds one of them at 42 mV.

### Selection

After the nominal stage the worst value of each nominal row over its corners and temperatures is held against the row's limit. The study supplies never count. A candidate that failed a figure that a row needs, has no line at one of the row's conditions or misses a limit is dropped, and runs/NAME/sets.md counts it under the first row of the specification that dropped it. The survivors are sorted into two sets by the slides' criteria (section "Sorting cells by the HD and HP criteria").

| Set | Order |
|---|---|
| dense | least drawn area, then least WPU, then least WPD + WPG, then the subcircuit name |
| fast | least WPU, then greatest worst-case read current, then the subcircuit name |

The slides sort HD cells by the least WPD + WPG at the least WPU. That sum stands for the area, which the generator draws here, so the drawn area comes first. The generator draws the flavour mixes of one sizing at the same area, and then the name puts lvt before svt. The slides give a weighted criterion for the hardened set alone, so sets.md prints none beside these two. The selection needs every condition of each row, so a sweep that runs fewer conditions (sweeps/ci.toml) drops every candidate for a missing line, and sets.md says so.

### Mismatch stage

The mismatch and drv stages screen the set members in set order, one candidate at a time, until each set holds set_size members that meet every binding row with samples, or its order runs out. A candidate in both sets is screened once. Each candidate runs the rows of the mismatch stage first and the drv row over its 40 samples at its 8 conditions only when it meets them, since the DRV costs about 98% of a screening. The rows, their conditions, sample counts and statistics are read from the specification as sign-off binds them.

| Row | Samples | Deck | CPU s for dense6t |
|---|---|---|---|
| read_snm_mismatch and read_snm_3sigma, which share their samples | 40 at sf and at ff, 125 C | 8 instances | 8.1 |
| write_margin_mismatch | 40 at fs, 125 C | 2 instances | 8.6 |
| read_current_mismatch | 40 at ss, 125 C | 40 instances | 0.5 |
| drv | 40 at ss, ff, sf and fs, -40 and 125 C | 1 instance, bisected by coasize.retention | 521.3 |
| drv_3sigma, which shares the samples of drv at fs and 125 C | 40 at fs, 125 C | the same decks | 44.2 of drv's |

The CPU seconds are those of one screening of dense6t on 2 workers at commit a0f15bd (tests/cases/mismatch/cost.csv). Each sample is an instance of the candidate's subcircuit with mismatch switched on before the model files. A deck's seed comes from the candidate's seed, the condition and the number of its first sample, never from a deck index, so the deck sizes above fix the draw. The decks run with signoff's .spiceinit (the compatibility mode hs a and one thread), and a log without that mode stops the screening, since the two modes draw different mismatch. A deck of one instance seeded N draws the sample N of `signoff sim --schematic`: test_one_sample_decks_draw_signoffs_samples in tests/test_mismatch.py holds samples 1 to 3 of each figure at one condition against signoff's, read SNM, write margin and DRV within 0.5 mV, 0.5 mV and 1 mV and read current within 0.1%. A failed deck runs again in halves with the other samples parked, and a sample that fails alone fails its row.

A row of every sample is judged on its worst sample. A 3sigma row is judged on the mean less three sample sigmas at its worst condition. The sweep's draw is not signoff's, so a member that meets a row by less than the spread between draws is marked marginal in sets.md. For a row of every sample the spread is the sample sigma at the worst sample's condition, and for a 3sigma row the standard error of mean less three sigma, s x sqrt(1/n + 9/(2(n - 1))). A member with a row that the stage did not reach is listed as not screened, never as passing. Under each set sets.md names the member to take: the first that passes every row over samples by at least two spreads, since signoff draws its own samples on the extracted netlist, or where none does the one whose least margin in spreads is greatest, with that margin and its row. The set tables give each row's spread beside its margin.

`make mismatch-agreement` (outside CI, about 15 minutes on 2 cores) compares the mean and sigma of the sweep's 40 samples of dense6t with signoff's 40 from `signoff sim --schematic`. At a0f15bd, for the lvt cell, the read SNM at sf and ff, 125 C, and the DRV at all 8 conditions agreed within 10 mV on the mean and 30% on sigma (tests/cases/mismatch/agreement.csv). The closest to a bound were the DRV mean at fs and -40 C, 7.3 mV apart, and the DRV sigma at ff and -40 C, 23% under signoff's. With 40 samples a side each bound is about two standard errors wide. At f434720 the svt cell before it agreed too, and there sample 18 of signoff's own run of the schematic at ss and -40 C failed, its hold butterfly crossing 5 times at 0.074 V. The run at f434720 wrote its decks and schematic before commit 031c421 took the gate edge into the junction perimeters.

### Output

runs/NAME/candidates.csv has one line for each candidate and condition.

| Column | Meaning |
|---|---|
| pullup_width, access_width, pulldown_width, length | the widths and length, um |
| pulldown_flavour, access_flavour | svt or lvt |
| cell_ratio, pullup_ratio | the axis values that made the candidate |
| area_um2 | drawn bitcell area |
| seed | the candidate's seed |
| corner, temp, vdd | the condition |
| study | yes at a study supply |
| status, reason | ok, or failed with the reason of each figure that failed |
| read_snm, hold_snm, write_margin | V |
| write_trip_current, static_current_noise_margin | uA, from the read N-curve |
| static_voltage_noise_margin, write_trip_voltage | V, from the read N-curve |
| read_current, pullup_current | uA |
| leakage | standby leakage, pA |
| drv | DRV without mismatch, V, at the drv row's conditions for the candidates that meet the other nominal rows, and empty elsewhere |

The columns carry the benches' names, so the leakage column is the bench's `leakage` that the row standby_leakage judges. The sweep does not measure the stretch row write_noise_margin. The summary prints the counts of candidates drawn, refused, over the area limit, simulated and failed, the decks with their reruns and reuses, the CPU seconds of ngspice in the decks run, the same for the retention decks with the candidates that reached them and the count that failed the DRV, the worst DRV, each binding row of the specification with the stage that screens it, and how many candidates meet every nominal row at the conditions run. Long runs show a progress bar on a terminal and a line at every tenth otherwise.

With the mismatch and drv stages, the run folder also holds sets.md, which gives each set as a table (sizing, flavours, area, the worst figure of every binding row with its corner and sample, the margin and the status), the counts dropped by each row and the counts reached and not reached by the mismatch stage, and these plots.

| File | Shows |
|---|---|
| read_snm_cr.png | worst read SNM against CR, survivors filled and dropped candidates hollow, with the limit |
| write_margin_pr.png | worst write margin against PR, with the limit |
| read_current_area.png | worst read current against the drawn area, with the limit and the area limit |
| drv_dense.png, drv_fast.png | the DRV of the 40 samples of each set's first member at its worst condition, with the limit |
| flavours.png | read SNM, write margin, read current and leakage of each flavour mix at the study supplies and the corners' own, and the worst DRV against the worst leakage |

| Binding row | Screened by |
|---|---|
| cell_area | the area limit and the drawn area |
| read_snm, write_margin, read_current | the nominal stage |
| drv | the nominal stage without mismatch, and the drv stage over its 40 samples for the set members |
| read_snm_mismatch, read_snm_3sigma, write_margin_mismatch, read_current_mismatch | the mismatch stage, for the set members |
| pattern | sign-off alone, on the tile |

### Cost

`make sweep` ran from a fresh clone of commit ba2a573 on this machine's 8 cores in 3 min 28 s, the venv's installation included. The sweep itself took 160.6 s of wall time and 1163.7 CPU seconds of ngspice, for 100 candidates at 45 conditions (the 15 of the specification at 1.8 V and the same at 1.2 and 1.4 V) in 1442 decks, of which 2 were the halves of a forced deck at sf, -40 C and 1.2 V whose operating point did not converge with 16 cells and did with 8. 236 of the 336 candidates were over the area limit of 8 um2. 68 of the 100 met every nominal row at every condition. Of the 4500 lines, 676 have a failed figure, with these reasons.

| Figure | Lines | Reason |
|---|---|---|
| read_snm | all 676, 73 of them at 1.8 V | the read butterfly curves cross 5, 7 or 9 times. The bench's 1101-point sweep gives the same for the one such cell run through it (0.42/0.465/0.56, svt, at sf and -40 C), whose curves cross at the symmetric point and at two more between it and the stored states. |
| leakage | 48 of them, all at sf, -40 C and 1.2 V | the operating point lands on the metastable point, which the sweep refuses rather than report its current |

`coasize sweep sweeps/default.toml -j 7 --quiet` at commit 15ac638, on this machine's 8 cores with nothing else running, took 3 min 27 s, of which the sweep reported 205.9 s of wall time and 1300.1 CPU seconds of ngspice in 1578 decks. Its DRV stage took 285.0 CPU seconds (0.52 s a candidate and condition) in 136 retention decks, none of them reruns, for the 68 candidates that met the other nominal rows at 8 conditions. 543 of the 544 lines have a DRV, from 0.042 V (the lvt pull-downs at ss and -40 C) to 0.427 V (cell_500_555_775_150_svt_svt at fs, slow NMOS and fast PMOS, and 125 C), under the limit of 0.45 V. With the DRV, 67 of the 100 candidates meet every nominal row. An earlier run at commit 92e0694, with the bisection's lower end at 50 mV and 3 workers, failed the DRV of all 41 candidates with an lvt pull-down at ss and -40 C, and its 543 cells that finished in shared retention decks gave the same DRV in decks of one in 538 cases and 1 mV apart in 5, at 378.0 CPU seconds against 293.7 for the shared decks.

`coasize sweep sweeps/default.toml -j 8 --quiet` with every stage, at commit 246d771 on this machine's 8 cores with nothing else running, reused the nominal and retention decks of the run above and took 17 min 59 s, of which the mismatch stage took 1060.7 s of wall time and 8069.4 CPU seconds in 4212 decks. It screened 12 candidates in set order, about 88 s and 670 CPU seconds each, of which the DRV over its samples took 7812.7 CPU seconds in all, 97%, the read SNM samples 124.6, the write margin samples 124.8 and the read current samples 7.2. 10 of the 12 met every row with samples, and the two that did not, cell_420_465_745_150_svt_svt and cell_420_465_835_150_svt_svt, left the dense set. Both sets hold 5 members. The dense set's first member is cell_420_465_650_150_lvt_lvt, 6.05 um2 against 7.21 um2 for dense6t as it was then, and the fast set's cell_420_700_1400_150_lvt_lvt.

The runs above at ba2a573, 15ac638 and 246d771 wrote their decks before commit 031c421, with junction perimeters that left out the gate edge, and so do scripts/benchmark_sweep.txt at bca279c and the write-window comparison of Decks. `.venv/bin/coasize sweep sweeps/default.toml -j 7` at commit de1c280, with the gate edge and the row drv_3sigma, ran from scratch on 8 cores and took 1313.6 s of wall time in all. Its nominal and DRV stages spent 1223.7 CPU seconds of ngspice, and its mismatch stage 1119.9 s of wall time and 7486.2 CPU seconds, which screened 12 candidates in 4212 decks, 7259.3 CPU seconds of them in the DRV over samples. 10 of the 12 met every row with samples, and both sets hold 5 members with the same first members as before. Its dense and fast sets, with the line that names the member to take, stand in doc/dense6t_sets.md, and dense6t is the dense set's choice (Selection).

With the nominal stage run from scratch (205.9 s above), the whole sweep takes about 21 minutes on 8 cores, twice the goal of 10 minutes. The DRV over 40 samples at 8 conditions is the largest cost, since each sample is bisected alone, 12 hold butterflies of two 401-point sweeps, and at ss and -40 C most DC steps fall back to gmin stepping. It has not been cut yet. Starting each sample's bisection from a bracket around the candidate's nominal DRV, with the end checks kept, would save about two of its twelve steps.

| DRV failed | Lines | Reason |
|---|---|---|
| cell_420_465_835_150_svt_lvt at sf and -40 C | 1 | the hold butterfly at 0.165 V crosses 5 times. At 92e0694 the same cell crossed 5 times at 0.169 V, alone in its deck too |

At commit e04cae9 the 4 candidates that sweeps/ci.toml simulates cost 3.6 CPU seconds in 3 retention decks, and 6.1 CPU seconds with the nominal decks.

`python scripts/benchmark_sweep.py` runs the first 32 candidates of the default sweep at its 15 conditions three ways and compares their figures within the CI sweep's tolerances. scripts/benchmark_sweep.txt holds its output at commit bca279c, with 7 runs at a time on this machine, where all three forms gave the same figures and no run failed.

| Form | Decks | CPU s | CPU s for each candidate and condition | Against the batched form |
|---|---|---|---|---|
| batched, as the sweep runs | 150 | 150.6 | 0.314 | 1.00 |
| one deck for each candidate and condition, models included directly | 480 | 175.9 | 0.367 | 1.17 |
| one deck for each candidate and condition, models through `.lib` | 480 | 2530.5 | 5.272 | 16.8 |

The goal of the work order was 30 against the `.lib` form, and the engine reaches 16.8. A deck that loads a corner's model files directly cost about 0.28 CPU seconds on this machine before any analysis (an `op` alone, measured once), so batching can save at most that much a deck. The kit's transistors are subcircuits that carry their own model cards, copied for every instance, so a deck's setup grows faster than its count of cells, and deck_size stays at 16. The forced decks cost about 0.1 s a candidate and condition in the default sweep, and the write decks about 0.18 s, because each cell needs a write sweep of its own and its deck's other cells are solved at every step of it (see Decks).

## Tools

| Tool | Version used here | Used for |
|---|---|---|
| Python | 3.11 | coasize with numpy, scipy, pandas, the klayout module, pytest, matplotlib and dask's distributed from PyPI |
| ngspice | 45 | the testbenches |
| Magic | 8.3 | DRC and extraction, run by signoff |
| netgen | 1.5 | LVS, run by signoff |
| KLayout | 0.30 | the PDK's DRC deck, run by signoff |
| SKY130 PDK | sky130A under PDK_ROOT | models and rules |
| signoff | 1.6c | the sign-off command installed on the machine |

`.ci/run` is the CI script. It installs make and python3-venv from Debian only when they are missing, stops with a message naming any of ngspice, magic, netgen, klayout and signoff that is not on PATH, or a PDK that is not under PDK_ROOT, runs `make test`, and then prints signoff/pending whether the tests passed or not. Its exit code is that of `make test`.

## Sign-off

`signoff run signoff/dense6t.toml` judges the built views of dense6t. The configuration includes the locked specification signoff/dense6t.limits.toml and the project's own rows in signoff/dense6t.rows.toml, and every limit is read from those two files. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is listed in signoff/pending. SIGNOFF FAIL (exit 1) and SIGNOFF ERROR (exit 2) fail `make signoff`. The testbenches' post scripts run with the python3 on PATH, which under `make signoff` is the venv's, since the system interpreter has no scipy.

The project's own rows judge the cell under mismatch where the locked rows do not. read_snm_3sigma holds the read SNM of the 80 samples of read_snm_mismatch at the mean less three sigma, so that a weak cell fails on the spread of its samples and not only when one of them happens to fall under the limit. drv_3sigma holds the 40 DRV samples of the drv row at fs and 125 C at the mean plus three sigma, so that the row does not rest on the worst of one draw. doc/design_review.rst gives the score of every row with samples and of the three fault entries over five more seeds (section Score of the re-sized dense6t), under which every row passed and every entry was caught. signoff judges a 3sigma row with a lower limit at the mean less three times the sample standard deviation (n - 1 in the divisor). In the run of doc/dense6t.rst that is 0.1717 V at sf and 125 C, and tests/test_datasheet.py holds the pair that signoff wrote against the mean and sigma of the 40 samples. write_margin_mismatch and read_current_mismatch take 40 samples each at the condition where a run over every corner and temperature found the figure least. write_noise_margin is a stretch row, printed beside the write margin and judged against nothing, since the specification gives it no limit.

The data retention voltage (DRV) is the lowest cell supply at which both lobes of the hold butterfly are open. The retention testbench is a command and not a plain deck, since each supply that it tries follows from the lobe at the one before. signoff starts `python3 -m coasize.retention benches/dense6t/retention.sp` once for each corner, temperature and sample. The command puts signoff's models and cells in front of the deck and runs ngspice in pipe mode (`ngspice -p`), which keeps the circuit and its mismatch draw while the command alters the supply between steps. Each step is a hold butterfly, WL at 0 V with BL, BLB and VPB at the cell supply, from two DC sweeps of 401 points that force q and then qb from 5% below 0 V to 5% above the supply. The bisection tries 0.02 V and 0.60 V first and then halves the bracket to 1 mV, which takes 12 steps. It decides on the sign of the smaller lobe and never interpolates, since the lobe rises steeply from zero. The command prints each step and `drv = ` the lowest supply that held, and writes the steps to retention.csv in its run folder.

| Setting | Value | Reason |
|---|---|---|
| gmin, abstol | 1e-18 | the channel currents near the DRV are femtoamperes, and the default gmin of 1 pS moved the DRV by tenths of a volt |
| idle forcing resistance | 1e18 Ohm | 1 TOhm on the free node moved the DRV by up to 0.24 V (doc/design_review.rst, case 12) |
| noise floor | 0.2% of the supply | ngspice's reltol of 1e-3 leaves noise of that order where the curves nearly meet, and a smaller gap counts as no crossing |
| falling fit | pooled adjacent violators | at ss and -40 C the DC steps fall back to gmin stepping and some land mV off the curve, so each read curve is made non-increasing first, and the log gives how far the fit moved a point |

Two inverters hold no state below 2 ln 2 kT/q, which is 28 mV at -40 C, so a cell that still holds at 0.02 V points at the solver's floor, and one that has lost its state at 0.60 V is out of range. Both stop the command with exit code 1, as does a butterfly that crosses other than once or three times, so neither ever passes as a DRV at the end of the range.

| Testbench | Rows | Runs |
|---|---|---|
| butterfly.sp | read_snm, hold_snm, read_snm_mismatch, read_snm_3sigma | 95, of which 80 samples serve both mismatch rows |
| write.sp | write_margin, write_margin_mismatch | 55, of which 40 samples |
| write_butterfly.sp | write_noise_margin | 15 |
| currents.sp | read_current, standby_leakage, pullup_current, read_current_mismatch | 45, of which 40 samples |
| ncurve.sp | write_trip_current | 15 |
| retention.sp | drv, drv_3sigma | 320, 40 samples at each of 8 conditions, of which the 40 at fs and 125 C serve both rows |
| pattern.sp | pattern, pattern_least_split, pattern_read_time, pattern_write_time | 10, on the tile |

A butterfly that crosses five, seven or more times has a third stable state between the stored ones, which a weak cell shows under read bias. The butterfly post judges each stored state by the outer lobe beside it, while the sweep fails such a candidate and the retention command stops on it (doc/design_review.rst, case 16).

The pattern testbench is written by `python3 -m coasize.pattern dense6t benches/dense6t/pattern.sp` from the sequence in coasize/pattern.py, and its post, `python3 -m coasize.post pattern`, reads the wordlines, bitlines and the q - qb of every cell back against the same sequence. doc/dense6t.rst, section Pattern test, gives the sequence, the timing and the decision.

The spec check makes 555 runs. The faults check plants tests/faults/pulldown_to_access.patch twice, once for each of read_snm_mismatch and read_snm_3sigma, and makes 80 runs on each faulted copy after its rebuild. It plants tests/faults/old_sizing.patch, which restores the svt sizing of 0.42/0.56/1.12 um, for drv_3sigma and makes 40 retention runs on that copy. It plants tests/faults/wordline_pin.patch, which leaves the wordline of row 3 of the tile apart from its pin in both the layout and the tile schematic, for pattern and makes the 10 pattern runs on that copy.

Wall time of each check of dense6t, as `signoff run` printed it during `HOME= CI=true bash .ci/run` in two fresh clones of commit 25d2e68, one pinned to two cores with taskset (so `make signoff` ran with `-j 2`) and one on all eight cores of this machine. Neither clone had ../shared beside it, so lock had nothing to compare. The drv row alone is `signoff sim signoff/dense6t.toml retention --samples 40` in the working tree at the same commit, pinned to two other cores with `-j 2` while the two-core clone ran, and on all eight cores with `-j 8` with nothing else running.

| Check | What it runs | 2 cores, `-j 2` | 8 cores, `-j 8` |
|---|---|---|---|
| lock | the project's copies against the locked files | not run | not run |
| drc | the PDK's KLayout deck and Magic's full rules on each layout | 5 s | 5 s |
| lvs | Magic's extraction and netgen against each schematic | 2 s | 1 s |
| pex | extraction with parasitics for the testbenches | 2 s | 1 s |
| lef | each LEF abstract against its layout | 2 s | 1 s |
| spec | the 545 testbench runs above | 476 s | 125 s |
| drv alone | the 320 retention runs of the spec check | 6 min 25 s | 1 min 54 s |
| faults | two faulted copies, each rebuilt, with 80 runs on each | 67 s | 29 s |
| unit tests | pytest, 758 tests and 2 listed misses, with the CI sweep and its runs of signoff sim | 183 s | 201 s |
| `.ci/run` | pip install, unit tests, `make cells`, `make signoff` | 12 min 41 s | 6 min 42 s |

With the lvt cell, the row drv_3sigma and the third fault entry, `HOME= CI=true bash .ci/run` in fresh clones of commit 471aaa7 took 11 min 9 s pinned to two cores with taskset (spec 349 s, faults 115 s, unit tests 172 s for 1014 tests and 2 listed misses) and 5 min 40 s on all eight (spec 93 s, faults 38 s, unit tests 176 s). With the tile, at commit 44b6d1e, it took 11 min 33 s pinned to two cores (spec 370 s, faults 117 s, unit tests 175 s for 1072 tests and 2 listed misses). With the tile's pattern test and density, at commit ebca80b, it took 23 min 49 s pinned to two cores (spec 612 s, faults 529 s, unit tests 256 s for 1152 tests and 2 listed misses), and at commit 469c3b6 12 min 3 s on all eight (spec 190 s, faults 260 s). The table above stays as the run of 25d2e68 measured it.

| Pattern work, at commit ebca80b, pinned to two cores | Wall time | CPU time |
|---|---|---|
| the 10 runs of the pattern row, `signoff sim signoff/dense6t.toml pattern --corner tt,ss,ff,sf,fs --at temp=-40,125 --samples 0 -j 2` | 254 s | 495 s, 49.5 s a run |
| the fault entry wordline_pin in the faults check of `.ci/run`, patch and `make cells` | 3 s | |
| its 10 pattern runs, with the extraction of the faulted tile, one at a time as signoff runs a fault entry | 464 s | not measured apart |

The tile's extraction and LVS, `signoff extract signoff/dense6t.toml dense6t_tile8x8` pinned to two cores with taskset at commit cb3133a, took 1.1 s to 1.3 s of wall time in three runs for its 384 devices.

signoff loads each corner's model files directly, so a testbench run costs about 0.6 s, not the 6 s to 8 s of a deck that loads the PDK's models through `.lib`. A retention run costs more. The 320 runs of the drv row took 676 CPU seconds of ngspice on two cores, 2.1 s a run, from 1.2 s at fs and 125 C to 4.5 s at ss and -40 C, where most DC steps fall back to gmin stepping, and the command's start adds about 0.1 s. With the user time of the whole run that is 12.6 CPU minutes on two cores and 14.6 on eight.

The plan's budget priced the drv row at 4 CPU minutes (0.7 s a run) and the whole of both designs at about 16 minutes on 2 cores. The drv row costs about three times that, since signoff's ngspice runs in the compatibility mode hs a and the cold runs fall back to gmin stepping. The whole `.ci/run` of dense6t took 12 min 41 s on 2 cores at 25d2e68 and 11 min 9 s at 471aaa7. Before the pattern runs were timed, the retention design with its own 320 drv runs and second faulted copy was priced at about 12 more minutes on 2 cores. Against commit 44b6d1e, the pattern row of dense6t and its fault entry added 242 s to the spec check and 412 s to the faults check on 2 cores, since signoff runs a fault entry's 10 runs one after another. If the retention tile costs the same, both designs come to about 47 minutes on 2 cores, past the 45-minute mark and under the limit of 60, so the pattern sequence is to be shortened, every cell still read in both states, before the retention design lands. The second design is not built, so its share is not timed yet.
