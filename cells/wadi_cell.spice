* wadi_cell: 6T fingerprint bitcell, loads on the row's VBC

* Half-cell: load and pull-down inverter IN -> OUT, access from OUT to its bitline.
* The cell is two halves turned 180 degrees about its centre, so the SNM bench can break the loop
* with the very devices and sizes of the cell.
.subckt wadi_half IN OUT BL WL VBC VDD VSS
* load: minimum size, so that its threshold spread (21 mV) decides the low-and-low write
XLOAD OUT IN VBC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
* pull-down: 0.66 um2 of gate keeps its threshold sigma near 10 mV, half the load's
XPD OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.30 ad=0.616 as=0.616 pd=4.96 ps=4.96
* access: minimum, a cell ratio of 2.6 against the pull-down sets the read margin
XPG BL WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
.ends wadi_half

.subckt wadi_cell BL BLB WL VBC VDD VSS
XL QB Q BL WL VBC VDD VSS wadi_half
XR Q QB BLB WL VBC VDD VSS wadi_half
.ends wadi_cell
