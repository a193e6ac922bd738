// Header and isolation sequencer

module sequencer (
  input  logic CLK,
  input  logic RST_N,
  input  logic SLEEP,
  output logic SEG1_N,
  output logic SEG2_N,
  output logic ISO,
  output logic READY
);

  logic sleep_late;
  logic seg1_fall;
  logic seg1_rise;
  logic seg1_on;
  logic wake;

  logic rise_enable;
  logic fall_enable;
  logic clock_rise;
  logic clock_fall;
  logic clock_tree;

  logic seg2_n_q;
  logic iso_q;
  logic ready_q;

  // Delay SLEEP behind the rising-edge clock
  // Everything that samples at a rising edge takes SLEEP through five kit delay cells, and its
  // clock through a clock gate and, for every flop but ISO's, the clock tree (about 0.85 ns at
  // ss_cold). The delay is the longer, so a SLEEP that changes just after the CLK pin's edge is
  // taken only at the next one.
  // The falling-edge gate and flop take SLEEP straight from the pin, because SLEEP never
  // changes near a falling edge and its fall must reach them within the high phase.
  sequencer_delay sleep_delay (.A(SLEEP), .X(sleep_late));

  // Segment 1 turns on at a falling edge and off at a rising edge. It is held as the XOR of
  // one flop on each edge, so only one input of the XOR moves at any clock edge.
  assign seg1_on = seg1_fall ^ seg1_rise;
  assign wake    = !sleep_late && seg1_on;

  // Gate both clock phases while asleep
  // The gates stay open while segment 1 is on, so the sleep edge still reaches every flop, and
  // open as soon as SLEEP falls, so the falling edge after it turns segment 1 on. Each gate
  // latches its enable in the phase before the edge it passes, so a gated clock never glitches.
  assign rise_enable = !sleep_late || seg1_on;
  assign fall_enable = !SLEEP || seg1_on;

  sequencer_clock_gate rise_gate (.CLK(CLK), .GATE(rise_enable), .GCLK(clock_rise));
  sequencer_clock_gate fall_gate (.CLK(~CLK), .GATE(fall_enable), .GCLK(clock_fall));

  // Buffer the rising-edge clock for every flop but ISO's
  // ISO's flop takes the gate's output ahead of this buffer and of the tree that the flow builds
  // behind it, because ISO must reach the output drivers before the data of a read launched on
  // the ready edge.
  sequencer_clock_buffer tree_root (.A(clock_rise), .X(clock_tree));

  // Turn segment 1 on at a falling edge
  always_ff @(posedge clock_fall or negedge RST_N) begin
    if (!RST_N)
      seg1_fall <= 1'b0;
    else if (!SLEEP)
      seg1_fall <= ~seg1_rise;
  end

  // Turn segment 1 off at a rising edge
  always_ff @(posedge clock_tree or negedge RST_N) begin
    if (!RST_N)
      seg1_rise <= 1'b0;
    else if (sleep_late)
      seg1_rise <= seg1_fall;
  end

  // Switch segment 2 and ready at a rising edge
  always_ff @(posedge clock_tree or negedge RST_N) begin
    if (!RST_N) begin
      seg2_n_q <= 1'b1;
      ready_q  <= 1'b0;
    end else begin
      seg2_n_q <= !wake;
      ready_q  <= wake;
    end
  end

  // Switch isolation at a rising edge
  always_ff @(posedge clock_rise or negedge RST_N) begin
    if (!RST_N)
      iso_q <= 1'b1;
    else
      iso_q <= !wake;
  end

  // Reset can clear both XOR inputs at once. RST_N forces SEG1_N high directly, so the race
  // between the two clears never reaches the header.
  assign SEG1_N = ~(seg1_on & RST_N);

  // Drive every other output straight from its flop
  assign SEG2_N = seg2_n_q;
  assign ISO    = iso_q;
  assign READY  = ready_q;

endmodule

// Sequencer clock gate

module sequencer_clock_gate (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(CLK), .GATE(GATE), .GCLK(GCLK));
`else
  // Latch the enable while CLK is low, as the kit cell does
  logic enable;

  always_latch begin
    if (!CLK)
      enable <= GATE;
  end

  assign GCLK = CLK & enable;
`endif

endmodule

// Sequencer input delay

module sequencer_delay (
  input  logic A,
  output logic X
);

`ifdef SYNTHESIS
  // The kit's delay gate dlygate4sd3_1 would be the natural cell, but its 0.5 um long hvt pfet
  // falls in a model bin that ngspice cannot evaluate at the ss corner, so the benches could not
  // simulate it there. The clock delay buffer's devices are valid at every corner.
  logic [3:0] tap;

  sky130_fd_sc_hd__clkdlybuf4s50_1 first (.A(A), .X(tap[0]));
  sky130_fd_sc_hd__clkdlybuf4s50_1 second (.A(tap[0]), .X(tap[1]));
  sky130_fd_sc_hd__clkdlybuf4s50_1 third (.A(tap[1]), .X(tap[2]));
  sky130_fd_sc_hd__clkdlybuf4s50_1 fourth (.A(tap[2]), .X(tap[3]));
  sky130_fd_sc_hd__clkdlybuf4s50_1 fifth (.A(tap[3]), .X(X));
`else
  // Pass A straight through, as the RTL benches need no delay
  assign X = A;
`endif

endmodule

// Sequencer clock buffer

module sequencer_clock_buffer (
  input  logic A,
  output logic X
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__clkbuf_2 buffer (.A(A), .X(X));
`else
  assign X = A;
`endif

endmodule
