* wadi_sa: latch-type bitline sense amplifier with held output

.subckt wadi_sa BL BLB SAEN Q VDD VSS

* enable buffer
* The latch runs from its own sharp copy of SAEN, so a slow edge on the shared SAEN wire
* cannot leave the reset devices fighting the tail.
* minimum: one small gate on the SAEN wire
XEBP SAENB SAEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
* minimum
XEBN SAENB SAEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
* 0.84 um: drives the tail and four reset gates (about 4 fF) in tens of ps
XEIP SAENI SAENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* minimum: pulls the same load down with the nfet's higher mobility
XEIN SAENI SAENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4

* input pair and tail
* 1 um: the latch resolves full swing within 1 ns at ss
XTAIL TAIL SAENI VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
* 1.5/0.30: with the long latch devices sets the offset near 20 mV, for about 4 fF on the bitline
XINM DM BL TAIL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.30 ad=0.42 as=0.42 pd=3.56 ps=3.56
* 1.5/0.30: matches the BL side
XINP DP BLB TAIL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.30 ad=0.42 as=0.42 pd=3.56 ps=3.56

* cross-coupled latch
* The bitlines sit near VDD, so the pair has little gain before the latch takes over
* and the latch devices need as much area as the pair.
* 1.0/0.50: threshold spread of the latch pull-down below the pair's
XLNM OUTM OUTP DM VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.50 ad=0.28 as=0.28 pd=2.56 ps=2.56
* 1.0/0.50: matches the other side
XLNP OUTP OUTM DP VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.50 ad=0.28 as=0.28 pd=2.56 ps=2.56
* 1.0/0.30: longer than minimum for matching
XLPM OUTM OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.30 ad=0.28 as=0.28 pd=2.56 ps=2.56
* 1.0/0.30: matches the other side
XLPP OUTP OUTM VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.30 ad=0.28 as=0.28 pd=2.56 ps=2.56

* reset while SAEN is low
* Resetting the pair's drains too keeps the last decision from biasing the next one.
* minimum: a few fF to restore in well under the low half of a cycle
XRM OUTM SAENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
* minimum
XRP OUTP SAENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
* minimum
XRDM DM SAENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
* minimum
XRDP DP SAENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4

* latch output inverters
* Both latch nodes dip together before one recovers, so these switch low (narrow pMOS,
* wide nMOS) and ignore the dip of the losing side.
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
