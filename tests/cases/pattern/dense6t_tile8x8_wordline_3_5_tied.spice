* deliberate test input of tests/test_pattern.py, not a design: a copy of
* cells/dense6t/dense6t_tile8x8.spice in which the WL of Xbit_3_5 is tied to VSS, so
* that the pattern testbench never writes or reads that cell
.subckt dense6t_tile8x8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 VDD VSS
Xbit_0_0 BL0 BLB0 WL0 VDD VSS VDD VSS dense6t_cell
Xbit_0_1 BL1 BLB1 WL0 VDD VSS VDD VSS dense6t_cell
Xbit_0_2 BL2 BLB2 WL0 VDD VSS VDD VSS dense6t_cell
Xbit_0_3 BL3 BLB3 WL0 VDD VSS VDD VSS dense6t_cell
Xbit_0_4 BL4 BLB4 WL0 VDD VSS VDD VSS dense6t_cell
Xbit_0_5 BL5 BLB5 WL0 VDD VSS VDD VSS dense6t_cell
Xbit_0_6 BL6 BLB6 WL0 VDD VSS VDD VSS dense6t_cell
Xbit_0_7 BL7 BLB7 WL0 VDD VSS VDD VSS dense6t_cell
Xbit_1_0 BL0 BLB0 WL1 VDD VSS VDD VSS dense6t_cell
Xbit_1_1 BL1 BLB1 WL1 VDD VSS VDD VSS dense6t_cell
Xbit_1_2 BL2 BLB2 WL1 VDD VSS VDD VSS dense6t_cell
Xbit_1_3 BL3 BLB3 WL1 VDD VSS VDD VSS dense6t_cell
Xbit_1_4 BL4 BLB4 WL1 VDD VSS VDD VSS dense6t_cell
Xbit_1_5 BL5 BLB5 WL1 VDD VSS VDD VSS dense6t_cell
Xbit_1_6 BL6 BLB6 WL1 VDD VSS VDD VSS dense6t_cell
Xbit_1_7 BL7 BLB7 WL1 VDD VSS VDD VSS dense6t_cell
Xbit_2_0 BL0 BLB0 WL2 VDD VSS VDD VSS dense6t_cell
Xbit_2_1 BL1 BLB1 WL2 VDD VSS VDD VSS dense6t_cell
Xbit_2_2 BL2 BLB2 WL2 VDD VSS VDD VSS dense6t_cell
Xbit_2_3 BL3 BLB3 WL2 VDD VSS VDD VSS dense6t_cell
Xbit_2_4 BL4 BLB4 WL2 VDD VSS VDD VSS dense6t_cell
Xbit_2_5 BL5 BLB5 WL2 VDD VSS VDD VSS dense6t_cell
Xbit_2_6 BL6 BLB6 WL2 VDD VSS VDD VSS dense6t_cell
Xbit_2_7 BL7 BLB7 WL2 VDD VSS VDD VSS dense6t_cell
Xbit_3_0 BL0 BLB0 WL3 VDD VSS VDD VSS dense6t_cell
Xbit_3_1 BL1 BLB1 WL3 VDD VSS VDD VSS dense6t_cell
Xbit_3_2 BL2 BLB2 WL3 VDD VSS VDD VSS dense6t_cell
Xbit_3_3 BL3 BLB3 WL3 VDD VSS VDD VSS dense6t_cell
Xbit_3_4 BL4 BLB4 WL3 VDD VSS VDD VSS dense6t_cell
Xbit_3_5 BL5 BLB5 VSS VDD VSS VDD VSS dense6t_cell
Xbit_3_6 BL6 BLB6 WL3 VDD VSS VDD VSS dense6t_cell
Xbit_3_7 BL7 BLB7 WL3 VDD VSS VDD VSS dense6t_cell
Xbit_4_0 BL0 BLB0 WL4 VDD VSS VDD VSS dense6t_cell
Xbit_4_1 BL1 BLB1 WL4 VDD VSS VDD VSS dense6t_cell
Xbit_4_2 BL2 BLB2 WL4 VDD VSS VDD VSS dense6t_cell
Xbit_4_3 BL3 BLB3 WL4 VDD VSS VDD VSS dense6t_cell
Xbit_4_4 BL4 BLB4 WL4 VDD VSS VDD VSS dense6t_cell
Xbit_4_5 BL5 BLB5 WL4 VDD VSS VDD VSS dense6t_cell
Xbit_4_6 BL6 BLB6 WL4 VDD VSS VDD VSS dense6t_cell
Xbit_4_7 BL7 BLB7 WL4 VDD VSS VDD VSS dense6t_cell
Xbit_5_0 BL0 BLB0 WL5 VDD VSS VDD VSS dense6t_cell
Xbit_5_1 BL1 BLB1 WL5 VDD VSS VDD VSS dense6t_cell
Xbit_5_2 BL2 BLB2 WL5 VDD VSS VDD VSS dense6t_cell
Xbit_5_3 BL3 BLB3 WL5 VDD VSS VDD VSS dense6t_cell
Xbit_5_4 BL4 BLB4 WL5 VDD VSS VDD VSS dense6t_cell
Xbit_5_5 BL5 BLB5 WL5 VDD VSS VDD VSS dense6t_cell
Xbit_5_6 BL6 BLB6 WL5 VDD VSS VDD VSS dense6t_cell
Xbit_5_7 BL7 BLB7 WL5 VDD VSS VDD VSS dense6t_cell
Xbit_6_0 BL0 BLB0 WL6 VDD VSS VDD VSS dense6t_cell
Xbit_6_1 BL1 BLB1 WL6 VDD VSS VDD VSS dense6t_cell
Xbit_6_2 BL2 BLB2 WL6 VDD VSS VDD VSS dense6t_cell
Xbit_6_3 BL3 BLB3 WL6 VDD VSS VDD VSS dense6t_cell
Xbit_6_4 BL4 BLB4 WL6 VDD VSS VDD VSS dense6t_cell
Xbit_6_5 BL5 BLB5 WL6 VDD VSS VDD VSS dense6t_cell
Xbit_6_6 BL6 BLB6 WL6 VDD VSS VDD VSS dense6t_cell
Xbit_6_7 BL7 BLB7 WL6 VDD VSS VDD VSS dense6t_cell
Xbit_7_0 BL0 BLB0 WL7 VDD VSS VDD VSS dense6t_cell
Xbit_7_1 BL1 BLB1 WL7 VDD VSS VDD VSS dense6t_cell
Xbit_7_2 BL2 BLB2 WL7 VDD VSS VDD VSS dense6t_cell
Xbit_7_3 BL3 BLB3 WL7 VDD VSS VDD VSS dense6t_cell
Xbit_7_4 BL4 BLB4 WL7 VDD VSS VDD VSS dense6t_cell
Xbit_7_5 BL5 BLB5 WL7 VDD VSS VDD VSS dense6t_cell
Xbit_7_6 BL6 BLB6 WL7 VDD VSS VDD VSS dense6t_cell
Xbit_7_7 BL7 BLB7 WL7 VDD VSS VDD VSS dense6t_cell
.ends
