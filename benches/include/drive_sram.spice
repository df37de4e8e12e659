* drive_sram: checkerboard driver and pin buffers for the sram testbench

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Sequencer
* Node lists take each vector most significant bit first (checked with a known pattern).
* ngspice neither expands $ROOT nor keeps the case of this path, so the path must be substituted
* before the deck is read, and a missing file leaves only a warning (mismatched input counts).
.model drive_sram_cosim d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/wadi_drive_sram.vvp"]
adrive_sram [ clk_in rst_n_in q15_in q14_in q13_in q12_in q11_in q10_in q9_in q8_in q7_in q6_in
+ q5_in q4_in q3_in q2_in q1_in q0_in ]
+ [ a3_out a2_out a1_out a0_out wlen_out hdroff_out blgnd_out pchb_out wen_out saen_out d15_out
+ d14_out d13_out d12_out d11_out d10_out d9_out d8_out d7_out d6_out d5_out d4_out d3_out
+ d2_out d1_out d0_out err8_out err7_out err6_out err5_out err4_out err3_out err2_out err1_out
+ err0_out done_out ] drive_sram_cosim

* Analog to digital at half supply
.model drive_sram_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
adrive_sram_adc [ clk rst_n q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ] [ clk_in
+ rst_n_in q15_in q14_in q13_in q12_in q11_in q10_in q9_in q8_in q7_in q6_in q5_in q4_in q3_in
+ q2_in q1_in q0_in ] drive_sram_adc

* Digital to analog with 100 ps edges
* An unknown output comes out low, which is the reset state of every pin.
.model drive_sram_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
adrive_sram_dac [ a3_out a2_out a1_out a0_out wlen_out hdroff_out blgnd_out pchb_out wen_out
+ saen_out d15_out d14_out d13_out d12_out d11_out d10_out d9_out d8_out d7_out d6_out d5_out
+ d4_out d3_out d2_out d1_out d0_out err8_out err7_out err6_out err5_out err4_out err3_out
+ err2_out err1_out err0_out done_out ] [ a3_seq a2_seq a1_seq a0_seq wlen_seq hdroff_seq
+ blgnd_seq pchb_seq wen_seq saen_seq d15_seq d14_seq d13_seq d12_seq d11_seq d10_seq d9_seq
+ d8_seq d7_seq d6_seq d5_seq d4_seq d3_seq d2_seq d1_seq d0_seq err8 err7 err6 err5 err4 err3
+ err2 err1 err0 done ] drive_sram_dac

* Pin buffers on their own supply vbuf
xbuf_a0 a0_seq 0 0 vbuf vbuf a0 sky130_fd_sc_hd__buf_4
xbuf_a1 a1_seq 0 0 vbuf vbuf a1 sky130_fd_sc_hd__buf_4
xbuf_a2 a2_seq 0 0 vbuf vbuf a2 sky130_fd_sc_hd__buf_4
xbuf_a3 a3_seq 0 0 vbuf vbuf a3 sky130_fd_sc_hd__buf_4
xbuf_wlen wlen_seq 0 0 vbuf vbuf wlen sky130_fd_sc_hd__buf_4
xbuf_hdroff hdroff_seq 0 0 vbuf vbuf hdroff sky130_fd_sc_hd__buf_4
xbuf_blgnd blgnd_seq 0 0 vbuf vbuf blgnd sky130_fd_sc_hd__buf_4
xbuf_pchb pchb_seq 0 0 vbuf vbuf pchb sky130_fd_sc_hd__buf_4
xbuf_wen wen_seq 0 0 vbuf vbuf wen sky130_fd_sc_hd__buf_4
xbuf_saen saen_seq 0 0 vbuf vbuf saen sky130_fd_sc_hd__buf_4
xbuf_d0 d0_seq 0 0 vbuf vbuf d0 sky130_fd_sc_hd__buf_4
xbuf_d1 d1_seq 0 0 vbuf vbuf d1 sky130_fd_sc_hd__buf_4
xbuf_d2 d2_seq 0 0 vbuf vbuf d2 sky130_fd_sc_hd__buf_4
xbuf_d3 d3_seq 0 0 vbuf vbuf d3 sky130_fd_sc_hd__buf_4
xbuf_d4 d4_seq 0 0 vbuf vbuf d4 sky130_fd_sc_hd__buf_4
xbuf_d5 d5_seq 0 0 vbuf vbuf d5 sky130_fd_sc_hd__buf_4
xbuf_d6 d6_seq 0 0 vbuf vbuf d6 sky130_fd_sc_hd__buf_4
xbuf_d7 d7_seq 0 0 vbuf vbuf d7 sky130_fd_sc_hd__buf_4
xbuf_d8 d8_seq 0 0 vbuf vbuf d8 sky130_fd_sc_hd__buf_4
xbuf_d9 d9_seq 0 0 vbuf vbuf d9 sky130_fd_sc_hd__buf_4
xbuf_d10 d10_seq 0 0 vbuf vbuf d10 sky130_fd_sc_hd__buf_4
xbuf_d11 d11_seq 0 0 vbuf vbuf d11 sky130_fd_sc_hd__buf_4
xbuf_d12 d12_seq 0 0 vbuf vbuf d12 sky130_fd_sc_hd__buf_4
xbuf_d13 d13_seq 0 0 vbuf vbuf d13 sky130_fd_sc_hd__buf_4
xbuf_d14 d14_seq 0 0 vbuf vbuf d14 sky130_fd_sc_hd__buf_4
xbuf_d15 d15_seq 0 0 vbuf vbuf d15 sky130_fd_sc_hd__buf_4
