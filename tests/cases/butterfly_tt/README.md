# Butterfly bench output at tt

The four wrdata files are the output of `benches/dense6t/butterfly.sp` at the tt corner of `signoff/dense6t.limits.toml` (1.8 V, 27 C) on the preliminary schematic `cells/dense6t/dense6t_cell.spice`, from one run of ngspice 45. They were written from the project's root by

    python3 tests/kitdeck.py benches/dense6t/butterfly.sp tests/cases/butterfly_tt tt

which puts the kit's tt models, the schematic, vdd and the temperature after the deck's title line, runs it in a scratch folder and copies the files here.

| File | Bias | Forced node |
|---|---|---|
| read_q.txt | read | q |
| read_qb.txt | read | qb |
| hold_q.txt | hold | q |
| hold_qb.txt | hold | qb |

Each file holds the sweep fraction of vdd and the columns q and qb in volts. `tests/test_post_command.py` runs the post command on this folder, and `tests/test_butterfly.py` damages copies of it.
