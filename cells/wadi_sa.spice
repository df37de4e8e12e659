* wadi_sa: latch-type bitline sense amplifier with held output

.subckt wadi_sa BL BLB SAEN Q VDD VSS

* input pair and tail
* 1 um: fast enough to resolve in under a nanosecond at ss
XTAIL TAIL SAEN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
* 1.0/0.30: 0.3 um2 of gate sets the offset, and adds only a few fF to the bitline
XINM DM BL TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.30 ad=0.28 as=0.28 pd=2.56 ps=2.56
* 1.0/0.30: matches the BL side
XINP DP BLB TAIL VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.30 ad=0.28 as=0.28 pd=2.56 ps=2.56

* cross-coupled latch
* 0.84 um: twice minimum, halves its share of the offset
XLNM OUTM OUTP DM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* 0.84 um: matches the other side
XLNP OUTP OUTM DP VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* 0.84 um: twice minimum, halves its share of the offset
XLPM OUTM OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* 0.84 um: matches the other side
XLPP OUTP OUTM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24

* reset while SAEN is low
* Resetting the pair's drains too keeps the last decision from biasing the next one.
* minimum: a few fF to restore within the low half of the cycle
XRM OUTM SAEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
* minimum
XRP OUTP SAEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
* minimum
XRDM DM SAEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
* minimum
XRDP DP SAEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4

* output inverters
* Both latch nodes dip together before one recovers, so these switch low (narrow pMOS, wide nMOS)
* and ignore the dip of the losing side.
* 0.42 um: weak pull-up lowers the switching point
XSIP SET OUTM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
* 0.84 um: strong pull-down lowers the switching point
XSIN SET OUTM VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* 0.42 um: same as the set side, so both latch nodes see one load
XRIP RESET OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
* 0.84 um: same as the set side
XRIN RESET OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24

* hold latch
* The NOR pair keeps Q through the reset, so the sequencer can capture it at the end of SAEN.
* 0.84 um: two in series pull up as one 0.42 um device
XHQP1 HQX RESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* 0.84 um: series partner
XHQP2 HQ HQB HQX VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* minimum: overpowers the series pull-up when RESET rises
XHQN1 HQ RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
* minimum
XHQN2 HQ HQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
* 0.84 um: mirror of the HQ side
XHBP1 HBX SET VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* 0.84 um: series partner
XHBP2 HQB HQ HBX VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* minimum: overpowers the series pull-up when SET rises
XHBN1 HQB SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
* minimum
XHBN2 HQB HQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4

* output buffer
* 0.84 um: 10 fF in well under a nanosecond at ss
XOP Q HQB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* 0.42 um: matches the pull-up's strength
XON Q HQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4

.ends wadi_sa
