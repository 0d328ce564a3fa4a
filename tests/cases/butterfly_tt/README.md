The .txt files here were written by ngspice running benches/dense6t/butterfly.sp on the schematic at tt and 27 C, through `python3 tests/spicerun.py butterfly tests/cases/butterfly_tt tt 27`.
