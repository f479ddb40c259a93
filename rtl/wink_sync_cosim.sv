// Single-vector wrapper of wink_sync for the ngspice d_cosim model.
`timescale 1ns / 1ps

module wink_sync_cosim (
  input  wire [2:0]  din,  // {q, en, clk}
  output wire [21:0] dout  // {strobe, lock, data, offset[7:0], gain[8:0], slice_clk, quench}
);

  wink_sync sync (
    .clk      (din[0]),
    .en       (din[1]),
    .q        (din[2]),
    .quench   (dout[0]),
    .slice_clk(dout[1]),
    .gain     (dout[10:2]),
    .offset   (dout[18:11]),
    .data     (dout[19]),
    .lock     (dout[20]),
    .strobe   (dout[21])
  );

endmodule
