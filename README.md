# coasize

coasize sizes six-transistor SRAM bitcells for the SKY130 process. It sweeps the pull-up width, the cell ratio and the pull-up ratio, simulates each candidate in ngspice with the PDK's sky130_fd_pr models, keeps the candidates that meet the specification and sorts them into a dense set and a fast set. The method is the one in the slides "Automating the design of fast, compact and radiation-hard SRAM cells". From a sizing file coasize writes a cell's schematics and draws its layout with klayout.db.

## Design

The tool is to be proven on two cells, each drawn as a bitcell, a strap cell and an 8x8 tile and signed off after extraction. So far the bitcell and the strap cell of dense6t are drawn and signed off after extraction. Its tile and the whole of retention6t are not built, and signoff/pending lists them.

| Design | Purpose | Sizing file |
|---|---|---|
| dense6t | least area that meets the specification | cells/dense6t/sizing.toml |
| retention6t | data retention at a low supply, with its p-well biased inside a deep n-well tile | not sized yet |

| Cell | Content |
|---|---|
| DESIGN_cell | the 6T bitcell, tapless, drawn to abut when mirrored in x and in y |
| DESIGN_strap | the strap cell with the n-well and p-well taps and the vertical supply straps |
| DESIGN_tile8x8 | eight rows and eight columns of bitcells between strap columns |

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
| [sizing] access_width | WPG | 0.56 |
| [sizing] pulldown_width | WPD | 1.12 |
| [sizing] length | length of every device, 0.15 if left out | 0.15 |
| [sizing] pulldown_flavour | svt (nfet_01v8) or lvt (nfet_01v8_lvt), svt if left out | svt |
| [sizing] access_flavour | as pulldown_flavour | svt |

So dense6t has PR = 0.75 and CR = 2.0. The PDK's rules apply to every sizing, with widths and length on the 5 nm grid, no width under 0.42 um and no length under 0.15 um. The top level of the file holds only name, kit and the table [sizing]. A sizing file that breaks one of these rules, lacks a key, holds a key or table that coasize does not know, is not UTF-8 text or cannot be read stops coasize with exit code 2 and a message that names the key, the table or the file.

## Commands

On a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make cells` | makes `.venv`, then for each cells/DESIGN/sizing.toml writes the schematics beside it and the layouts into build/gds and build/lef |
| `make test` | `make venv`, the unit tests, `make cells` and `make signoff`, in that order |

`make cells` is the main job as the package stands today. The sweep, the selection, the tile and the retention design are not built yet, and signoff/pending lists each open item.

| Target | What it does |
|---|---|
| `make venv` | makes `.venv` with the python3 on PATH (3.11 or later, `PYTHON=` picks another) and installs coasize editable with its test and plot extras |
| `make unit` | pytest in `.venv`, which fails when it collects no test |
| `make signoff` | `signoff run` on every signoff/*.toml but the limits and rows files, with `.venv/bin` first on PATH and `-j` from `nproc` (`JOBS=` sets it) |
| `make datasheet` | `make venv` and `make cells`, then signoff's spec check of dense6t with `.venv/bin` first on PATH, and from its values the tables and pictures of doc/dense6t.rst, which name the command and the commit it ran at. CI does not run it. |

Where python3 is a pyenv shim, `make venv` builds the venv from the interpreter that the shim resolves to, so the venv keeps working with an empty HOME. The schematics in cells/ are committed and are marked as generated on their first line. Everything in build/ is remade.

The two commands of the package take a sizing file.

    .venv/bin/coasize netlist cells/dense6t/sizing.toml [--out DIR]
    .venv/bin/coasize layout cells/dense6t/sizing.toml [--gds build/gds] [--lef build/lef]

Four more commands serve the datasheets. `coasize datasheet VALUES_CSV OUT_RST --spec CONFIG --run COMMAND --commit HASH [--uncommitted]` writes the result tables from the spec/values.csv of a sign-off run, against the rows and corners of the configuration CONFIG and the files it includes, and names the run by its command and commit. `coasize least VALUES_CSV ROW --spec CONFIG` prints the run folder, BENCH/CONDITION, where a row's figure is least, and `coasize picture GDS PNG` draws a layout with the PDK's colours. `coasize plot KIND RUN_DIR PNG [--title TEXT]` draws the curves that one testbench left in a sign-off run folder, KIND being butterfly, write, write_butterfly or ncurve, and needs the plot extra (matplotlib). doc/dense6t.rst is the datasheet of dense6t, and `make datasheet` remakes its tables and pictures.

## Tools

| Tool | Version used here | Used for |
|---|---|---|
| Python | 3.11 | coasize with numpy, scipy, pandas, the klayout module, pytest and matplotlib from PyPI |
| ngspice | 45 | the testbenches |
| Magic | 8.3 | DRC and extraction, run by signoff |
| netgen | 1.5 | LVS, run by signoff |
| KLayout | 0.30 | the PDK's DRC deck, run by signoff |
| SKY130 PDK | sky130A under PDK_ROOT | models and rules |
| signoff | 1.6c | the sign-off command installed on the machine |

`.ci/run` is the CI script. It installs make and python3-venv from Debian only when they are missing, stops with a message naming any of ngspice, magic, netgen, klayout and signoff that is not on PATH, or a PDK that is not under PDK_ROOT, runs `make test`, and then prints signoff/pending whether the tests passed or not. Its exit code is that of `make test`.

## Sign-off

`signoff run signoff/dense6t.toml` judges the built views of dense6t. The configuration includes the locked specification signoff/dense6t.limits.toml and the project's own rows in signoff/dense6t.rows.toml, and every limit is read from those two files. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything failing is listed in signoff/pending. SIGNOFF FAIL (exit 1) and SIGNOFF ERROR (exit 2) fail `make signoff`. The testbenches' post scripts run with the python3 on PATH, which under `make signoff` is the venv's, since the system interpreter has no scipy.

The project's own rows judge the cell under mismatch where the locked rows do not. read_snm_3sigma holds the read SNM of the 80 samples of read_snm_mismatch at the mean less three sigma, so that a weak cell fails on the spread of its samples and not only when one of them happens to fall under the limit. doc/design_review.rst gives the score of both fault entries over five more seeds, under which the three-sigma entry caught the faulted cell every time, once by only 8 mV. signoff judges a 3sigma row with a lower limit at the mean less three times the sample standard deviation (n - 1 in the divisor). In the run of doc/dense6t.rst that is 0.2802 V at sf and 125 C, and tests/test_datasheet.py holds the pair that signoff wrote against the mean and sigma of the 40 samples. write_margin_mismatch and read_current_mismatch take 40 samples each at the condition where a run over every corner and temperature found the figure least. write_noise_margin is a stretch row, printed beside the write margin and judged against nothing, since the specification gives it no limit.

| Testbench | Rows | Runs |
|---|---|---|
| butterfly.sp | read_snm, hold_snm, read_snm_mismatch, read_snm_3sigma | 95, of which 80 samples serve both mismatch rows |
| write.sp | write_margin, write_margin_mismatch | 55, of which 40 samples |
| write_butterfly.sp | write_noise_margin | 15 |
| currents.sp | read_current, standby_leakage, pullup_current, read_current_mismatch | 45, of which 40 samples |
| ncurve.sp | write_trip_current | 15 |

The spec check makes 225 runs. The faults check plants tests/faults/pulldown_to_access.patch twice, once for each of read_snm_mismatch and read_snm_3sigma, and makes 80 runs on each faulted copy after its rebuild.

Wall time of each check of dense6t, as `signoff run` printed it during `HOME= CI=true bash .ci/run` in two fresh clones of commit 4705de3, one pinned to two cores with taskset (so `make signoff` ran with `-j 2`) and one on all eight cores of this machine. Neither clone had ../shared beside it, so lock had nothing to compare.

| Check | What it runs | 2 cores, `-j 2` | 8 cores, `-j 8` |
|---|---|---|---|
| lock | the project's copies against the locked files | not run | not run |
| drc | the PDK's KLayout deck and Magic's full rules on each layout | 4 s | 4 s |
| lvs | Magic's extraction and netgen against each schematic | 1 s | 1 s |
| pex | extraction with parasitics for the testbenches | 1 s | 1 s |
| lef | each LEF abstract against its layout | 2 s | 1 s |
| spec | the 225 testbench runs above | 77 s | 17 s |
| faults | two faulted copies, each rebuilt, with 80 runs on each | 61 s | 19 s |
| unit tests | pytest, 432 tests | 34 s | 31 s |
| `.ci/run` | pip install, unit tests, `make cells`, `make signoff` | 3 min 21 s | 1 min 33 s |

signoff loads each corner's model files directly, so a testbench run costs about 0.6 s, not the 6 s to 8 s of a deck that loads the PDK's models through `.lib`. The retention testbench, the tile and the second design are not built, so their share of the 60-minute budget is not timed yet.
