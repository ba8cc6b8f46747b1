// pl_pgen_1: pulse generator. Each rising edge of CLK makes one pulse on P: P rises
// after CLK rises and falls again by itself after the pulse width (the three-inverter
// delay chain); CLK falling does nothing (CLK must stay high at least as long as the
// pulse, its $width). Both edges of P are timed from the CLK rising edge, as in the
// Liberty (timing_type combinational_rise and combinational_fall, related pin CLK):
// the functional part makes a pulse PW wide from CLK rising (PW = the CLK-to-P fall
// delay minus the rise delay), and the specify path, (CLK => P) = (rise, fall), moves
// its rising edge to CLK + rise and its falling edge to CLK + fall. Without specify
// delays (no -gspecify) P is the pulse PW wide from CLK rising.
`timescale 1ns / 1ps
`celldefine
module pl_pgen_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
    input  CLK,
    output P
);
  reg pulse = 1'b0;
  buf (P, pulse);
  always @(posedge CLK) begin
    pulse = 1'b1;
    pulse <= #(PW) 1'b0;
  end
  specify
    // provisional: rewritten from the committed Liberty by make update-lib (plankstack.specify)
    specparam PW = 0.25:0.36:0.58;
    (posedge CLK => (P +: 1'b1)) = (0.10:0.15:0.25, 0.35:0.51:0.83);
    $width(posedge CLK, 0.30:0.45:0.70);
    $width(negedge CLK, 0.30:0.45:0.70);
  endspecify
endmodule
`endcelldefine
