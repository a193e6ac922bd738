// Sequencer reset test

`timescale 1ns / 1ps

module reset_tb;

  localparam real HALF_NS = 5.0;

  logic CLK = 1'b0;
  logic RST_N = 1'b1;
  logic SLEEP = 1'b0;
  logic clock_running = 1'b0;
  wire  SEG1_N, SEG2_N, ISO, READY;

  int unknown_outputs = 0;
  int checks = 0;

  sequencer dut (
    .CLK(CLK), .RST_N(RST_N), .SLEEP(SLEEP),
    .SEG1_N(SEG1_N), .SEG2_N(SEG2_N), .ISO(ISO), .READY(READY)
  );

  // Toggle CLK while it runs
  always begin
    #HALF_NS;
    if (clock_running)
      CLK = ~CLK;
  end

  // Count every unknown output
  task automatic check(input string where);
    logic [3:0] outputs;
    outputs = {SEG1_N, SEG2_N, ISO, READY};
    checks += 4;
    foreach (outputs[bit_index]) begin
      if ($isunknown(outputs[bit_index])) begin
        unknown_outputs++;
        $display("reset test: %s: output %0d of SEG1_N, SEG2_N, ISO, READY is %b at %0t",
                 where, 3 - bit_index, outputs[bit_index], $time);
      end
    end
  endtask

  // Check every half cycle for a while
  task automatic watch(input string where, input int halves);
    repeat (halves) begin
      #(HALF_NS);
      check(where);
    end
  endtask

  initial begin
    // Reset with CLK stopped low from power-up
    #2.0;
    $display("reset test: reset with CLK stopped low");
    RST_N = 1'b0;
    #1.0 check("asserted, CLK stopped low");
    #7.0 RST_N = 1'b1;
    #1.0 check("released, CLK stopped low");
    watch("after release, CLK stopped low", 4);

    // Reset with CLK running, after SLEEP low has woken the sequencer
    $display("reset test: reset with CLK running");
    clock_running = 1'b1;
    watch("awake, CLK running", 8);
    #1.3 RST_N = 1'b0;
    #1.0 check("asserted, CLK running");
    watch("held, CLK running", 6);
    #2.1 RST_N = 1'b1;
    #1.0 check("released, CLK running");
    watch("after release, CLK running", 8);

    // Reset with CLK stopped high
    $display("reset test: reset with CLK stopped high");
    wait (CLK === 1'b1);
    #1.0 clock_running = 1'b0;
    #3.0 RST_N = 1'b0;
    #1.0 check("asserted, CLK stopped high");
    #6.0 RST_N = 1'b1;
    #1.0 check("released, CLK stopped high");
    watch("after release, CLK stopped high", 4);

    // Restart and wake once more
    clock_running = 1'b1;
    watch("restarted", 8);

    $display("reset test: %0d outputs checked", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // Bound the run
  initial begin
    #2000;
    $fatal(1, "reset test: did not finish");
  end

endmodule
