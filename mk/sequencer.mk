# Sequencer

SEQ_BUILD     := build/sequencer
SEQ_RTL       := rtl/sequencer.sv
SEQ_KIT       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_LIB       := $(SEQ_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_KIT_SPICE := $(SEQ_KIT)/spice/sky130_fd_sc_hd.spice
SEQ_PORTS     := CLK,RST_N,SLEEP,SEG1_N,SEG2_N,ISO,READY
SEQ_PYTHON    ?= python3

.PHONY: sequencer-netlist sequencer-bench sequencer-reset sequencer-flow

# Build the gate-level netlist
sequencer-netlist: $(SEQ_BUILD)/sequencer.spice

$(SEQ_BUILD)/sequencer.json: $(SEQ_RTL) synth/sequencer.tcl
	@mkdir -p $(SEQ_BUILD)
	SEQ_RTL=$(SEQ_RTL) SEQ_LIB=$(SEQ_LIB) SEQ_OUT=$(SEQ_BUILD) TMPDIR=/tmp yosys -q -l $(SEQ_BUILD)/synth.log -c synth/sequencer.tcl

$(SEQ_BUILD)/sequencer.spice: $(SEQ_BUILD)/sequencer.json synth/json_to_spice.py
	$(SEQ_PYTHON) synth/json_to_spice.py $< $(SEQ_KIT_SPICE) $@ --top sequencer --ports $(SEQ_PORTS)

# Run the RTL bench and the reset test
sequencer-bench:
	$(SEQ_PYTHON) tests/sequencer/run_bench.py --build $(SEQ_BUILD)/cocotb

sequencer-reset:
	@mkdir -p $(SEQ_BUILD)/reset
	iverilog -g2012 -o $(SEQ_BUILD)/reset/reset_tb.vvp tests/sequencer/reset_tb.sv $(SEQ_RTL)
	vvp -n $(SEQ_BUILD)/reset/reset_tb.vvp

# Run the stock flow
sequencer-flow:
	flow/sequencer/run_flow.sh $(SEQ_BUILD)/flow
