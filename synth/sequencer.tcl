# Sequencer synthesis

set lib $::env(SEQ_LIB)
set out $::env(SEQ_OUT)

# Read and elaborate
yosys read_liberty -lib $lib
yosys read_slang -D SYNTHESIS $::env(SEQ_RTL)
yosys hierarchy -check -top sequencer
yosys proc

# Keep the output registers. SEG2_N and ISO hold equal values, and each needs a flop of its
# own, or else two output ports would share one net.
yosys select -assert-count 2 {c:$driver$seg2_n_q} {c:$driver$iso_q}
yosys setattr -set keep 1 {c:$driver$seg2_n_q} {c:$driver$iso_q}

# Map to kit cells
yosys synth -top sequencer -flatten
yosys dfflibmap -liberty $lib -dont_use *lpflow* -dont_use *probe*
yosys abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
yosys opt_clean -purge
yosys rename -enumerate -pattern cell_% c:*
yosys rename -enumerate -pattern net_% w:*

# Write the netlist
yosys check -assert
yosys tee -o $out/sequencer.stat stat -liberty $lib
yosys write_verilog -noattr $out/sequencer.v
yosys write_json $out/sequencer.json
