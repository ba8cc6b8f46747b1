// pl_nand4_4: Y = !(A & B & C & D), drive 4; a tapered NMOS stack.
`timescale 1ns / 1ps
`celldefine
module pl_nand4_4 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
    input  A,
    input  B,
    input  C,
    input  D,
    output Y
);
  nand (Y, A, B, C, D);
  specify
    // From pl_nand4_4__<corner>.lib by plankstack.specify: cell_rise, cell_fall at input transition 0.1 ns, load 0.01 pF (plankstack.sdc);
    // min:typ:max = ff:tt:ss, in units of 1 ns.
    (A => Y) = (0.1819:0.2314:0.3190, 0.1056:0.1605:0.2588);
    (B => Y) = (0.1672:0.2121:0.2916, 0.1037:0.1547:0.2480);
    (C => Y) = (0.1529:0.1926:0.2631, 0.1005:0.1451:0.2282);
    (D => Y) = (0.1391:0.1732:0.2340, 0.0959:0.1325:0.2009);
  endspecify
endmodule
`endcelldefine
