* wadi_blgnd: bitline grounding pair

.subckt wadi_blgnd BL BLB BLGND VSS
* 1 um each takes a precharged bitline to ground well inside one cycle at ss
XGBL BL BLGND VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
XGBLB BLB BLGND VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
.ends wadi_blgnd
