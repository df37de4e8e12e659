* Flat stand-in for the extracted wadi_cell, with the schematic's device sizes and lumped node loads
.subckt wadi_cell BL BLB WL VBC VDD VSS
XLOADL q qb VBC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XDOWNL q qb VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.30 ad=0.616 as=0.616 pd=4.96 ps=4.96
XPASSL BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XLOADR qb q VBC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
XDOWNR qb q VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.30 ad=0.616 as=0.616 pd=4.96 ps=4.96
XPASSR BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
Cq q VSS 1.5f
Cqb qb VSS 1.5f
Ccross q qb 0.25f
.ends wadi_cell
