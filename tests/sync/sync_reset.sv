// Reset test of wink_sync in Icarus: every output bit must be 0 or 1 from en low onward.
`timescale 1ns / 1ps

module sync_reset;

  logic       clk = 1'b1;                    // starts high, before any latch has opened
  logic       en;
  logic       q   = 1'b0;
  logic       quench, slice_clk, data, lock, strobe;
  logic [4:0] gain;
  logic [9:0] outputs;
  logic [9:0] unknown;                        // output bits seen as x or z

  wink_sync dut (
    .clk, .en, .q, .quench, .slice_clk, .gain, .data, .lock, .strobe
  );

  assign outputs = {strobe, lock, data, gain, slice_clk, quench};

  always #12.5 clk = ~clk;

  // Sampled four times per clock period
  task automatic sample();
    for (int i = 0; i < 10; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  initial begin
    unknown = '0;

    // en starts unknown and falls at 1 ns, so the asynchronous reset sees an edge
    #1 en = 1'b0;
    #0.5;
    repeat (40) begin
      sample();
      #6.25;
    end

    // Release mid-phase and run past the hold-off into calibration
    #3.1 en = 1'b1;
    repeat (8 * 60) begin
      sample();
      #6.25;
    end

    for (int i = 0; i < 10; i++)
      if (unknown[i]) $display("unknown output bit %0d", i);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
