# Sequencer on sky130hd

SEQ_FLOW_CONFIG := $(abspath $(dir $(DESIGN_CONFIG)))
SEQ_LIB_DIR     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SEQ_FLOW_CONFIG)/../../rtl/sequencer.sv
export SDC_FILE           = $(SEQ_FLOW_CONFIG)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export PRE_FLOORPLAN_TCL  = $(SEQ_FLOW_CONFIG)/keep_delay.tcl

# Keep the kit's slowest delay gate out of hold repair
# Its 0.5 um long hvt pfet falls in a model bin whose parameters ngspice rejects at the ss corner
# (negative Dsub and Pclm), where it leaked 18 nA and ran faster than at tt. The platform appends
# its own list to this one.
export DONT_USE_CELLS = sky130_fd_sc_hd__dlygate4sd3_1

# Time a slow and a fast corner
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# Build the clock tree without latency balancing, behind the rising-edge gate's buffer only
# CTS otherwise treats each clock gate as a sink with insertion delay and pads the falling
# gate's branch with four buffers to match the rising one, which leaves no half cycle for
# SEG1_N at the slow corner. Five flops need no balancing, and STA still times the skew.
# A tree on CLK itself would sit ahead of both gates and switch at every edge while the macro
# sleeps with CLK running, so CLK drives the gates directly. ISO's flop sits on the gate's
# output ahead of the tree.
export CTS_ARGS = -clk_nets clock_tree -repair_clock_nets -delay_buffer_derate 0 -no_insertion_delay \
                  -dont_use_dummy_load

# Drive the ports straight from the logic
# A port buffer put 0.23 ns more between the ready edge and ISO falling at the slow corner,
# and ISO's fall has a budget of its own (constraint.sdc). The resizer sizes each port's driver
# for the load that the constraints give it.
export DONT_BUFFER_PORTS = 1

# Size the die
# The core is kept wide enough for two met4 and met5 straps of the platform grid.
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 10 10 50 50
export PLACE_DENSITY = 0.4
