# Sign-off figures of dense6t

values.csv and table.md are the spec/values.csv and spec/table.md that `signoff run signoff/dense6t.toml -j 6` left at commit 3f315a9, a run that ended SIGNOFF OPEN with read_snm, read_snm_mismatch, write_margin, read_current and cell_area met after extraction. values.csv keeps signoff's CRLF line ends.

`tests/test_datasheet.py` reads values.csv and damages copies of it, and `coasize datasheet` makes doc/dense6t_values.rst from it.
