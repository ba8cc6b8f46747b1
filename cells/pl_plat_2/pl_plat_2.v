// pl_plat_2: static pulsed latch, drive 2. Positive-level: Q follows D while P = 1
// (transparent) and holds while P = 0 (the keeper). P is the pulse of pl_pgen_1.
// A timing-check violation ($setuphold against the falling P edge, $width of the P
// pulse) toggles the notifier, which makes Q unknown.
`timescale 1ns / 1ps
`celldefine
module pl_plat_2 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
    input  D,
    input  P,
    output Q
);
  reg notifier;
  reg q;
  buf (Q, q);
  always @(D or P)
    if (P === 1'b1)
      q = D;
    else if (P !== 1'b0 && q !== D)
      q = 1'bx;             // P unknown: Q is known only where D agrees with it
  always @(notifier)
    q = 1'bx;
  specify
    // provisional: rewritten from the committed Liberty by make update-lib (plankstack.specify)
    (D => Q) = (0.2:0.3:0.5, 0.2:0.3:0.5);
    (posedge P => (Q +: D)) = (0.2:0.3:0.5, 0.2:0.3:0.5);
    $setuphold(negedge P, D, 0.1:0.1:0.2, 0.0:0.0:0.0, notifier);
    $width(posedge P, 0.1:0.2:0.3);
  endspecify
endmodule
`endcelldefine
