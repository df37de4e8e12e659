* wadi_dec: 4-to-16 row decoder with wordline and header drivers

* 2-to-4 predecoder, P(2*B+A) high when selected
.subckt wadi_dec_pre A B P0 P1 P2 P3 VDD VSS

* address inverters
* 0.84 um: AN drives two NAND2 inputs and one inverter
XANP AN A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* 0.42 um: half the pull-up for a balanced edge
XANN AN A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
* 0.84 um: AT drives two NAND2 inputs
XATP AT AN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* 0.42 um: half the pull-up for a balanced edge
XATN AT AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
* 0.84 um: BN drives two NAND2 inputs and one inverter
XBNP BN B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* 0.42 um: half the pull-up for a balanced edge
XBNN BN B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
* 0.84 um: BT drives two NAND2 inputs
XBTP BT BN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* 0.42 um: half the pull-up for a balanced edge
XBTN BT BN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4

* select lines
XS0 AN BN P0 VDD VSS wadi_dec_sel
XS1 AT BN P1 VDD VSS wadi_dec_sel
XS2 AN BT P2 VDD VSS wadi_dec_sel
XS3 AT BT P3 VDD VSS wadi_dec_sel
.ends wadi_dec_pre

* NAND2 and inverter, drives one select line into eight row gates
.subckt wadi_dec_sel A B P VDD VSS
* 0.84 um: the stacked pair pulls down like a minimum inverter
XNA PN A MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* 0.84 um: lower half of the same stack
XNB MID B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* 0.84 um: one alone raises the NAND2 output as fast as the stack lowers it
XPA PN A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* 0.84 um: as its neighbour
XPB PN B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* 2 um: eight NAND3 inputs and the line's wire, about 40 fF
XIP P PN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.56 as=0.56 pd=4.56 ps=4.56
* 1 um: half the pull-up, the select line is not timing critical
XIN P PN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
.ends wadi_dec_sel

* enable buffer, drives the enable line of all sixteen rows
.subckt wadi_dec_buf IN OUT VDD VSS
* 0.84 um: small, so the pin load stays near 3 fF
XP1 OUTN IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* 0.42 um: half the pull-up
XN1 OUTN IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1176 as=0.1176 pd=1.4 ps=1.4
* 4 um: sixteen NAND3 inputs and the wire along 16 rows, about 80 fF
XP2 OUT OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.12 as=1.12 pd=8.56 ps=8.56
* 2 um: same edge rate as the pull-up
XN2 OUT OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.56 as=0.56 pd=4.56 ps=4.56
.ends wadi_dec_buf

* one row: WL = EN and PA and PB, BCSW = HOFF and PA and PB
.subckt wadi_dec_row PA PB EN HOFF WL BCSW VDD VSS

* wordline gate, enable on the top of the stack as the last input to arrive
* 1.26 um: three in series pull down like a 0.42 um inverter
XWNE WLN EN WM1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3528 as=0.3528 pd=3.08 ps=3.08
* 1.26 um: middle of the same stack
XWNA WM1 PA WM2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3528 as=0.3528 pd=3.08 ps=3.08
* 1.26 um: bottom of the same stack
XWNB WM2 PB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3528 as=0.3528 pd=3.08 ps=3.08
* 0.84 um: any one alone turns the driver off quickly
XWPE WLN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* 0.84 um: as the enable pull-up
XWPA WLN PA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* 0.84 um: as the enable pull-up
XWPB WLN PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24

* wordline driver
* 3 um: 32 access gates and about 30 fF of the core's wire, rise under 0.5 ns at ss
XWDP WL WLN VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.84 as=0.84 pd=6.56 ps=6.56
* 1.5 um: fall as fast as the rise, and holds an unselected WL at ground
XWDN WL WLN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.42 as=0.42 pd=3.56 ps=3.56

* header gate, sized as the wordline gate
* 1.26 um: three in series pull down like a 0.42 um inverter
XHNE HN HOFF HM1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3528 as=0.3528 pd=3.08 ps=3.08
* 1.26 um: middle of the same stack
XHNA HM1 PA HM2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3528 as=0.3528 pd=3.08 ps=3.08
* 1.26 um: bottom of the same stack
XHNB HM2 PB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3528 as=0.3528 pd=3.08 ps=3.08
* 0.84 um: any one alone turns the driver off quickly
XHPE HN HOFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* 0.84 um: as the enable pull-up
XHPA HN PA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24
* 0.84 um: as the enable pull-up
XHPB HN PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2352 as=0.2352 pd=2.24 ps=2.24

* header driver
* 1 um: one header gate and 5 fF, about 8 fF
XHDP BCSW HN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
* 0.5 um: half the pull-up
XHDN BCSW HN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.56 ps=1.56
.ends wadi_dec_row

.subckt wadi_dec A0 A1 A2 A3 WLEN HDROFF
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BCSW0 BCSW1 BCSW2 BCSW3 BCSW4 BCSW5 BCSW6 BCSW7 BCSW8 BCSW9 BCSW10 BCSW11 BCSW12 BCSW13 BCSW14 BCSW15
+ VDD VSS

* predecoders
XPLO A0 A1 L0 L1 L2 L3 VDD VSS wadi_dec_pre
XPHI A2 A3 H0 H1 H2 H3 VDD VSS wadi_dec_pre

* enable buffers
XBWL WLEN EN VDD VSS wadi_dec_buf
XBHD HDROFF HOFF VDD VSS wadi_dec_buf

* rows
XR0 L0 H0 EN HOFF WL0 BCSW0 VDD VSS wadi_dec_row
XR1 L1 H0 EN HOFF WL1 BCSW1 VDD VSS wadi_dec_row
XR2 L2 H0 EN HOFF WL2 BCSW2 VDD VSS wadi_dec_row
XR3 L3 H0 EN HOFF WL3 BCSW3 VDD VSS wadi_dec_row
XR4 L0 H1 EN HOFF WL4 BCSW4 VDD VSS wadi_dec_row
XR5 L1 H1 EN HOFF WL5 BCSW5 VDD VSS wadi_dec_row
XR6 L2 H1 EN HOFF WL6 BCSW6 VDD VSS wadi_dec_row
XR7 L3 H1 EN HOFF WL7 BCSW7 VDD VSS wadi_dec_row
XR8 L0 H2 EN HOFF WL8 BCSW8 VDD VSS wadi_dec_row
XR9 L1 H2 EN HOFF WL9 BCSW9 VDD VSS wadi_dec_row
XR10 L2 H2 EN HOFF WL10 BCSW10 VDD VSS wadi_dec_row
XR11 L3 H2 EN HOFF WL11 BCSW11 VDD VSS wadi_dec_row
XR12 L0 H3 EN HOFF WL12 BCSW12 VDD VSS wadi_dec_row
XR13 L1 H3 EN HOFF WL13 BCSW13 VDD VSS wadi_dec_row
XR14 L2 H3 EN HOFF WL14 BCSW14 VDD VSS wadi_dec_row
XR15 L3 H3 EN HOFF WL15 BCSW15 VDD VSS wadi_dec_row
.ends wadi_dec
