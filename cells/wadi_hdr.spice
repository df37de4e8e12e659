* wadi_hdr: row header, off while BCSW is high

.subckt wadi_hdr BCSW VBC VDD
* 16 cells draw 110 fC on release; 1 um at minimum length fills it in a few ns at ss
XHDR VBC BCSW VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.28 as=0.28 pd=2.56 ps=2.56
.ends wadi_hdr
