# Sequencer benches and the timed model, in Icarus

IVERILOG ?= iverilog

TB_MODEL := model/wadi_macro.sv
TB_RTL := rtl/wadi_seq.sv
TB_WITH_MODEL := build/tb/wadi_seq_tb.vvp build/tb/wadi_model_tb.vvp build/tb/wadi_enroll_tb.vvp
TB_BENCHES := $(TB_WITH_MODEL) build/tb/wadi_reset_tb.vvp

.PHONY: tb
tb: $(TB_BENCHES)

$(TB_WITH_MODEL): build/tb/%.vvp: tb/%.sv $(TB_MODEL) $(TB_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ $^

build/tb/wadi_reset_tb.vvp: tb/wadi_reset_tb.sv $(TB_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s wadi_reset_tb -o $@ $^
