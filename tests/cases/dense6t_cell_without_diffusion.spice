* dense6t_cell as first written, without drain and source areas; the idle-resistor cases were run on it
.subckt dense6t_cell BL BLB WL VDD VSS VPB VNB
XPU0 q qb VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD0 q qb VSS VNB sky130_fd_pr__nfet_01v8 w=1.12 l=0.15
XPG0 BL WL q VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
XPU1 qb q VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD1 qb q VSS VNB sky130_fd_pr__nfet_01v8 w=1.12 l=0.15
XPG1 BLB WL qb VNB sky130_fd_pr__nfet_01v8 w=0.56 l=0.15
.ends
