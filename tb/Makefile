# Icarus bench of the self-test controller.
#   make -C tb          compile and run; closing line "N passed, N failed"
#   make -C tb vcd      the same with a waveform dump (not committed)
IVERILOG ?= iverilog
VVP      ?= vvp
BUILD    ?= ../build/tb
SRC      := ../rtl/aitrx_selftest.sv rx_model.sv tb_aitrx_selftest.sv

.PHONY: all run vcd clean
all: run

$(BUILD)/tb_aitrx_selftest.vvp: $(SRC)
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -o $@ -s tb_aitrx_selftest $(SRC)

run: $(BUILD)/tb_aitrx_selftest.vvp
	$(VVP) -n $<

vcd: $(BUILD)/tb_aitrx_selftest.vvp
	cd $(BUILD) && $(VVP) -n tb_aitrx_selftest.vvp +vcd

clean:
	rm -rf $(BUILD)
