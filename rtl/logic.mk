# LOGIC BUILD
LOGIC_DIR := build/logic
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: logic logic-clean

logic: $(LOGIC_DIR)/sequencer.spice

# Yosys and its abc need a writable temporary folder even when HOME is empty.
$(LOGIC_DIR)/sequencer.json: rtl/sequencer.sv flow/synth.tcl
	mkdir -p $(LOGIC_DIR)
	TMPDIR=/tmp NETLIST=$@ yosys -q -l $(LOGIC_DIR)/synth.log -c flow/synth.tcl

# Each net gets 1 fF, about 10 um of routing, until the routed sequencer is extracted
$(LOGIC_DIR)/sequencer.spice: $(LOGIC_DIR)/sequencer.json flow/gates_to_spice.py
	python3 flow/gates_to_spice.py --wire-load 1f $< $@

logic-clean:
	rm -rf $(LOGIC_DIR)
