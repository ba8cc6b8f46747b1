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
    // From pl_plat_2__<corner>.lib by plankstack.specify at input transition 0.1 ns, load 0.01 pF (plankstack.sdc): paths cell_rise, cell_fall;
    // $setuphold the larger of rise_constraint and fall_constraint; $width min_pulse_width;
    // min:typ:max = ff:tt:ss, in units of 1 ns.
    (D => Q) = (0.2640:0.3574:0.5204, 0.2995:0.4181:0.6327);
    (posedge P => (Q +: D)) = (0.2750:0.3767:0.5565, 0.2932:0.4179:0.6403);
    $setuphold(negedge P, D, 0.1574:0.2071:0.3029, -0.0982:-0.1088:-0.1298, notifier);
    $width(posedge P, 0.1757:0.1912:0.2241);
  endspecify
endmodule
`endcelldefine
