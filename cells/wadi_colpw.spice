* wadi_colpw: bitline precharge and write driver

.subckt wadi_colpw BL BLB PCHB WEN D VDD VSS

* precharge and equalise
* 1 um: lifts a grounded 30 fF bitline to within 5% of VDD in well under a cycle at ss
XPBL BL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
* 1 um: same as the BL side, so both lines rise together
XPBLB BLB PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
* 0.84 um: ties the two lines together at the end of the precharge
XPEQ BL PCHB BLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24

* data inverse
* minimum: drives two gates only
XDIP DBAR D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
* minimum: drives two gates only
XDIN DBAR D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4

* write stacks, enable next to the bitline
* 1 um in series: holds the bitline near ground against the cell's load at fs, 1.62 V, cold
XWBL BL WEN NBL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
* 1 um: matches the enable device above it
XDBL NBL DBAR VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
* 1 um: mirror of the BL stack
XWBLB BLB WEN NBLB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
* 1 um: mirror of the BL stack
XDBLB NBLB D VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56

.ends wadi_colpw
