// Reset test of wink_sync in Icarus: every output bit must be 0 or 1 from en low onward.
`timescale 1ns / 1ps

module sync_reset_lane #(
  parameter realtime CLOCK_START = 0.0
) (
  output logic [21:0] unknown,                // output bits seen as x or z
  output int          windows,
  output int          lock_rises,
  output int          strobes
);

  logic        clk = 1'b0;
  logic        en;
  logic        q = 1'b0;
  logic        quench, slice_clk, data, lock, strobe;
  logic [8:0]  gain;
  logic [7:0]  offset;
  logic [21:0] outputs;

  wink_sync dut (
    .clk, .en, .q, .quench, .slice_clk, .gain, .offset, .data, .lock, .strobe
  );

  assign outputs = {strobe, lock, data, offset, gain, slice_clk, quench};

  initial begin
    #(CLOCK_START);
    forever #12.5 clk = ~clk;
  end

  // STUB SLICER
  // Windows in one slot of every bit read one, and the offset search settles at 100.
  int      phase;
  realtime window_start [$];
  bit      window_hit [$];

  always @(negedge clk) phase = (phase + 1) % 10;

  always @(posedge quench) begin
    window_start.push_back($realtime);
    window_hit.push_back(phase == 3);
  end

  always @(posedge slice_clk) begin
    #2;
    if (window_start.size() > 0 && $realtime - window_start[0] < 60.0) begin
      q = window_hit[0];
      void'(window_start.pop_front());
      void'(window_hit.pop_front());
    end else begin
      q = offset < 8'd100;
    end
  end

  always @(posedge quench) if (en) windows++;
  always @(posedge lock) lock_rises++;
  always @(posedge strobe) strobes++;

  // Sampled four times per clock period, from 1 ns so the time-zero assignments have settled
  initial begin
    unknown = '0;
    windows = 0;
    lock_rises = 0;
    strobes = 0;
    #1;
    forever begin
      for (int i = 0; i < 22; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
      #6.25;
    end
  end

  // Offset and gain calibration, search, neighbour check, lock, then en low again
  initial begin
    en = 1'b0;
    #(CLOCK_START + 250.0 + 3.1);
    en = 1'b1;
    #22000;
    en = 1'b0;
  end

endmodule

module sync_reset;

  logic [21:0] unknown_running, unknown_stopped;
  int          windows [2], lock_rises [2], strobes [2];

  sync_reset_lane #(.CLOCK_START(0.0)) running (
    .unknown(unknown_running), .windows(windows[0]), .lock_rises(lock_rises[0]), .strobes(strobes[0])
  );

  sync_reset_lane #(.CLOCK_START(400.0)) stopped (
    .unknown(unknown_stopped), .windows(windows[1]), .lock_rises(lock_rises[1]), .strobes(strobes[1])
  );

  initial begin
    #23000;
    $display("clock running: windows %0d, lock rises %0d, strobes %0d", windows[0], lock_rises[0], strobes[0]);
    $display("clock stopped for 400 ns: windows %0d, lock rises %0d, strobes %0d", windows[1], lock_rises[1], strobes[1]);
    for (int i = 0; i < 22; i++) begin
      if (unknown_running[i]) $display("unknown output bit %0d with the clock running", i);
      if (unknown_stopped[i]) $display("unknown output bit %0d with the clock stopped", i);
    end
    $display("unknown_outputs = %0d", $countones(unknown_running) + $countones(unknown_stopped));
    $finish;
  end

endmodule
