# Defective inputs

tests/cases/defects.py made every folder and file here, and tests/test_defects.py requires each of them to fail
with a message that names its cause. The write cases start from the bench runs in tests/cases/write_tt27
and tests/cases/write_butterfly_tt27, and the butterfly case from tests/cases/butterfly_tt.

| Case | Read by | Made from |
|---|---|---|
| write_butterfly_narrowing/ | `python3 -m coasize.post write_butterfly` | the curves of tests/curves.py, built from straight pieces of the gap in rotated coordinates, with an interior neck of 0.5 V (a 0.354 V square) and the gap then narrowing to 0.2 V (a 0.141 V square) at the end of the forced range |
| write_butterfly_apart/ | `python3 -m coasize.post write_butterfly` | write_butterfly_tt27 with 0.1 V added to the qb read with q forced, so that this curve passes above the written state and the two curves never meet |
| write_butterfly_short/ | `python3 -m coasize.post write_butterfly` | write_butterfly_tt27 with the rows of both files above a forced 1.198 V left out |
| write_sweep_no_state/ | `python3 -m coasize.post write` | write_tt27 with q = 0.85 V and qb = 0.84 V on every row before the flip |
| write_sweep_late_start/ | `python3 -m coasize.post write` | ngspice running benches/dense6t/write.sp on the schematic at fs and 125 C with its sweep changed to start at BL = 0.6 V, through tests/spicerun.py |
| write_sweep_early_stop/ | `python3 -m coasize.post write` | write_tt27 cut 20 rows after the first flipped row |
| write_sweep_second_point/ | `python3 -m coasize.post write` | write_tt27 with q and qb swapped on every row before the flip but the first, a flip 1 mV under the supply |
| butterfly_read_q_short/ | `python3 -m coasize.post butterfly` | butterfly_tt with read_q.txt cut after its line 700 |
| sizing_length_above.toml | `coasize netlist` | a sizing file with length above [sizing] |
| sizing_flavour_above.toml | `coasize netlist` | a sizing file with pulldown_flavour above [sizing] |
| sizing_misspelt_table.toml | `coasize netlist` | a sizing file whose table is spelt [sizng] |
| sizing_latin1.toml | `coasize netlist` | a good sizing file whose first comment holds a micro sign in Latin-1 |
| sizing_binary.toml | `coasize netlist` | 1024 bytes, every byte value from 0 to 255 four times over |
