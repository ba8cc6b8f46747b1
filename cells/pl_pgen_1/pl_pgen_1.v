// pl_pgen_1: pulse generator. Each rising edge of CLK makes one pulse on P: P rises
// after CLK rises and falls again by itself after the pulse width (the three-inverter
// delay chain); CLK falling does nothing (CLK must stay high at least as long as the
// pulse, its $width). Both edges of P are timed from the CLK rising edge, as in the
// Liberty (timing_type combinational_rise and combinational_fall, related pin CLK):
// the functional part makes a pulse PW wide from CLK rising (PW = the CLK-to-P fall
// delay minus the rise delay), and the specify path (posedge CLK => (P +: 1'b1)) =
// (rise, fall) moves its rising edge to CLK + rise and its falling edge to CLK + fall.
// Without specify delays (no -gspecify) P is the pulse PW wide from CLK rising.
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
    // From pl_pgen_1__<corner>.lib by plankstack.specify at input transition 0.1 ns, load 0.01 pF (plankstack.sdc): paths cell_rise, cell_fall;
    // $setuphold the larger of rise_constraint and fall_constraint; $width min_pulse_width;
    // min:typ:max = ff:tt:ss, in units of 1 ns.
    specparam PW = 0.5338:0.7744:1.1959;
    (posedge CLK => (P +: 1'b1)) = (0.1541:0.2079:0.2981, 0.6879:0.9823:1.4940);
    $width(posedge CLK, 0.5112:0.7489:1.1687);
    $width(negedge CLK, 0.6887:0.9537:1.4150);
  endspecify
endmodule
`endcelldefine
