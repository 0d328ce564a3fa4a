The .txt files here were written by ngspice running benches/dense6t/write.sp on the schematic at tt and 27 C, through `python3 tests/spicerun.py write tests/cases/write_tt27 tt 27`.
