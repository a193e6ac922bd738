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

  logic seg1_fall;
  logic seg1_rise;
  logic seg1_on;
  logic wake;

  logic seg2_n_q;
  logic iso_q;
  logic ready_q;

  // Segment 1 turns on at a falling edge and off at a rising edge. It is held as the XOR of
  // one flop on each edge, so only one input of the XOR moves at any clock edge.
  assign seg1_on = seg1_fall ^ seg1_rise;
  assign wake    = !SLEEP && seg1_on;

  // Turn segment 1 on at a falling edge
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N)
      seg1_fall <= 1'b0;
    else if (!SLEEP)
      seg1_fall <= ~seg1_rise;
  end

  // Turn segment 1 off at a rising edge
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      seg1_rise <= 1'b0;
    else if (SLEEP)
      seg1_rise <= seg1_fall;
  end

  // Switch segment 2, isolation and ready at a rising edge
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      seg2_n_q <= 1'b1;
      iso_q    <= 1'b1;
      ready_q  <= 1'b0;
    end else begin
      seg2_n_q <= !wake;
      iso_q    <= !wake;
      ready_q  <= wake;
    end
  end

  // Reset can clear both XOR inputs at once. RST_N forces SEG1_N high directly, so the race
  // between the two clears never reaches the header.
  assign SEG1_N = ~(seg1_on & RST_N);

  // Drive every other output straight from its flop
  assign SEG2_N = seg2_n_q;
  assign ISO    = iso_q;
  assign READY  = ready_q;

endmodule
