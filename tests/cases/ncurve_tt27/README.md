The .txt files here were written by ngspice running benches/dense6t/ncurve.sp on the schematic at tt and 27 C, through `python3 tests/spicerun.py ncurve tests/cases/ncurve_tt27 tt 27`.
