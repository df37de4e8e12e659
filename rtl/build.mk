# Sequencer drivers for the d_cosim testbenches

IVERILOG ?= iverilog

SEQ_RTL := rtl/wadi_seq.sv
SEQ_DRIVERS := build/wadi_drive_macro.vvp build/wadi_drive_sram.vvp

.PHONY: vvp
vvp: $(SEQ_DRIVERS)

build/wadi_drive_%.vvp: benches/hdl/wadi_drive_%.sv $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s wadi_drive_$* -o $@ $< $(SEQ_RTL)
