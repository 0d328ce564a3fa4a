# Sign-off figures of dense6t

values.csv and table.md are the spec/values.csv and spec/table.md that `signoff run signoff/dense6t.toml -j 6` left at commit 3f315a9, a run that ended SIGNOFF OPEN with read_snm, read_snm_mismatch, write_margin, read_current and cell_area met after extraction. values.csv keeps signoff's CRLF line ends. It predates the rows of signoff/dense6t.rows.toml.

full.csv is crafted by make_full.py (`python3 tests/cases/datasheet/make_full.py` from the repository's root) and says so on its first line. It is values.csv followed by the rows that signoff/dense6t.rows.toml adds and by the drv samples, which values.csv lacks since the retention bench came later. The read_snm_3sigma pair of each condition is the mean less and the mean plus three sample standard deviations of values.csv's read_snm_mismatch samples, the way signoff writes it. The samples of write_margin_mismatch and read_current_mismatch, the 15 values of write_noise_margin and the 320 samples of drv (40 at each of its 8 conditions, about made-up centres) are made up from a seeded random draw and were never simulated. The drv_3sigma pair is the mean less and the mean plus three sample standard deviations of those made-up drv samples at fs and 125 C.

`tests/test_datasheet.py` reads full.csv against the specification of dense6t, with a write_butterfly bench added for write_noise_margin, and damages copies of it.

drv_curve.csv holds rows of the lobe curves that scripts/drv_curve.py wrote in a trial run at 506a421 with uncommitted changes, cut to two conditions of six supplies each. `tests/test_plot.py` draws it and damages copies of it.
