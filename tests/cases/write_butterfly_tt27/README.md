The .txt files here were written by ngspice running benches/dense6t/write_butterfly.sp on the schematic at tt and 27 C, through `python3 tests/spicerun.py write_butterfly tests/cases/write_butterfly_tt27 tt 27`.
