# Sign-off figures of dense6t

values.csv and table.md are the spec/values.csv and spec/table.md that `signoff run signoff/dense6t.toml -j 6` left at commit 3f315a9, a run that ended SIGNOFF OPEN with read_snm, read_snm_mismatch, write_margin, read_current and cell_area met after extraction. values.csv keeps signoff's CRLF line ends. It predates the rows of signoff/dense6t.rows.toml.

full.csv is crafted by make_full.py (`python3 tests/cases/datasheet/make_full.py` from the repository's root) and says so on its first line. It is values.csv followed by the rows that signoff/dense6t.rows.toml adds. The read_snm_3sigma pair of each condition is the mean less and the mean plus three sample standard deviations of values.csv's read_snm_mismatch samples, the way signoff writes it. The samples of write_margin_mismatch and read_current_mismatch and the 15 values of write_noise_margin are made up from a seeded random draw and were never simulated.

`tests/test_datasheet.py` reads full.csv against the specification of dense6t, with a write_butterfly bench added for write_noise_margin, and damages copies of it.
