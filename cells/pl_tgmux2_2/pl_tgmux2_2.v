// pl_tgmux2_2: Y = !((A0 & !S) | (A1 & S)), an inverting two-input mux of
// transmission gates (select inverted inside), drive 2.
`timescale 1ns / 1ps
`celldefine
module pl_tgmux2_2 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
    input  A0,
    input  A1,
    input  S,
    output Y
);
  wire sb, a0_sel, a1_sel;
  not (sb, S);
  and (a0_sel, A0, sb);
  and (a1_sel, A1, S);
  nor (Y, a0_sel, a1_sel);
  specify
    // From pl_tgmux2_2__<corner>.lib by plankstack.specify: cell_rise, cell_fall at input transition 0.1 ns, load 0.01 pF (plankstack.sdc);
    // min:typ:max = ff:tt:ss, in units of 1 ns.
    (A0 => Y) = (0.1725:0.2380:0.3615, 0.1251:0.1771:0.2716);
    (A1 => Y) = (0.1664:0.2274:0.3418, 0.1321:0.1868:0.2868);
    if (!A0 & A1) (S => Y) = (0.2909:0.4055:0.6175, 0.1629:0.2280:0.3483);
    if (A0 & !A1) (S => Y) = (0.1712:0.2392:0.3634, 0.1990:0.2668:0.3876);
  endspecify
endmodule
`endcelldefine
