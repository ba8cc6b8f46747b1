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
    // From pl_inv_4__<corner>.lib by plankstack.specify: cell_rise, cell_fall at input transition 0.1 ns, load 0.01 pF (plankstack.sdc);
    // min:typ:max = ff:tt:ss, in units of 1 ns.
    (A => Y) = (0.0740:0.0820:0.0991, 0.0301:0.0425:0.0595);
  endspecify
endmodule
`endcelldefine
