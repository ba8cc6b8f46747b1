// pl_inv_4: Y = !A, drive 4.
`timescale 1ns / 1ps
`celldefine
module pl_inv_4 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
    input  A,
    output Y
);
  not (Y, A);
  specify
    (A => Y) = (0.0, 0.0);
  endspecify
endmodule
`endcelldefine
