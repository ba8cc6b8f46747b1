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
    (A => Y) = (0.1821:0.2315:0.3186, 0.1068:0.1616:0.2598);
    (B => Y) = (0.1673:0.2120:0.2911, 0.1045:0.1555:0.2487);
    (C => Y) = (0.1529:0.1924:0.2625, 0.1010:0.1455:0.2284);
    (D => Y) = (0.1390:0.1729:0.2333, 0.0962:0.1327:0.2008);
  endspecify
endmodule
`endcelldefine
