// Single-vector wrapper of wink_sync for the ngspice d_cosim model.
`timescale 1ns / 1ps

module wink_sync_cosim (
  input  wire [2:0] din,  // {q, en, clk}
  output wire [9:0] dout  // {strobe, lock, data, gain[4:0], slice_clk, quench}
);

  wink_sync sync (
    .clk      (din[0]),
    .en       (din[1]),
    .q        (din[2]),
    .quench   (dout[0]),
    .slice_clk(dout[1]),
    .gain     (dout[6:2]),
    .data     (dout[7]),
    .lock     (dout[8]),
    .strobe   (dout[9])
  );

endmodule
