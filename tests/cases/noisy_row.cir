* One cell of the fingerprint row, with the fingerprint body's sources, timing and measures

Vdd vdd 0 {vdd}
Vbcsw bcsw_src 0 PULSE(0 {vdd} 1n 0.2n 0.2n 29.8n 1u)
Vblgnd blgnd_src 0 PULSE(0 {vdd} 1n 0.2n 0.2n 29.8n 1u)
Vwl wl_src 0 PULSE(0 {vdd} 11n 0.2n 0.2n 9.8n 1u)
Rbcsw bcsw_src bcsw 1k
Rblgnd blgnd_src blgnd 1k
Rwl wl_src wl 1k

XHDR bcsw vbc vdd wadi_hdr
Cvbc vbc 0 {cvbc}
Cwl wl 0 {cwl}
X7 bl7 blb7 wl vbc vdd 0 wadi_cell
XG7 bl7 blb7 blgnd 0 wadi_blgnd
CBL7 bl7 0 {cbl}
CBLB7 blb7 0 {cblb}

.ic v(vbc)={vdd} v(blb7)={vdd} v(x7.q)=0 v(x7.qb)={vdd}

.save v(x7.q) v(x7.qb) v(vbc)
.meas tran q_settled find v(x7.q) at=60n
.meas tran qb_settled find v(x7.qb) at=60n
.meas tran q_discharged find v(x7.q) at=21n
.meas tran qb_discharged find v(x7.qb) at=21n
.meas tran q_early find v(x7.q) at=32n
.meas tran qb_early find v(x7.qb) at=32n
