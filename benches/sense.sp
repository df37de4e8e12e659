* wadi-print sense amplifier alone: four decisions on a 100 mV bitline split, alternating in sign

Vdd vdd 0 {vdd}

* Bitlines. One line sits at VDD and the other 100 mV below it, swapping every 20 ns. Each is held
* through 50k, about the read path of one cell, so the latch's kickback is met by a line that a
* cell holds no harder than in a read.
Vbl bl_src 0 PWL(0 {vdd} 20n {vdd} 20.1n {vdd-0.1} 40n {vdd-0.1} 40.1n {vdd} 60n {vdd} 60.1n {vdd-0.1})
Vblb blb_src 0 PWL(0 {vdd-0.1} 20n {vdd-0.1} 20.1n {vdd} 40n {vdd} 40.1n {vdd-0.1} 60n {vdd-0.1} 60.1n {vdd})
Rbl bl_src bl 50k
Rblb blb_src blb 50k

* Each line's load: the core's bitline on column 7, its extracted wire (10.99 fF on BL, 11.47 fF
* on BLB) and the drains of 16 access devices and one grounding device at about 0.4 fF each; and
* the idle column periphery, 1.85 to 1.93 fF a line within 100 mV of VDD at tt, ss and ff (the
* schematic wadi_colpw with its precharge and write driver off, in a transient that ramped both
* lines 100 mV below VDD)
Cbl bl 0 19.7f
Cblb blb 0 20.2f

* SAEN through a driver's impedance, high 8 ns of every 20 ns
Vsaen saen_src 0 PULSE(0 {vdd} 10n 0.1n 0.1n 8n 20n)
Rsaen saen_src saen 1k

XSA bl blb saen q vdd 0 wadi_sa
* the sequencer's capture input and the wire to it
Cq q 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 80n 0 20p
wrdata sense.txt v(vdd) v(saen) v(bl_src) v(blb_src) v(bl) v(blb) v(q)
.endc
.end
