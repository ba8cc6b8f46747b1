// pl_bshift8: the 8-bit logarithmic barrel shifter with parity of
// ../shared/spec/macro.md, in Verilog-2005. The tiled macro and the build of
// this RTL on sky130_fd_sc_hd are both held to it.
//
// Dq, SHq and DIRq are captured on the rising edge of CLK. SLEEP forces
// Dq = PARK, SHq = 0, DIRq = 0 without a clock edge, so it is an asynchronous
// set or reset per bit (PARK chooses which); the values stay after SLEEP falls
// until the next rising CLK edge. Y and P are not registered.
`default_nettype none
module pl_bshift8 #(
    parameter [7:0] PARK = 8'hB2  // the parked (minimum-leakage) Dq, fixed when the macro is generated
) (
`ifdef USE_POWER_PINS
    inout  wire       VPWR,
    inout  wire       VGND,
`endif
    input  wire       CLK,
    input  wire       SLEEP,
    input  wire [7:0] D,
    input  wire [2:0] SH,
    input  wire       DIR,
    output wire [7:0] Y,
    output wire       P
);
    reg [7:0] dq;
    reg [2:0] shq;
    reg       dirq;

    always @(posedge CLK or posedge SLEEP)
        if (SLEEP) begin
            dq   <= PARK;
            shq  <= 3'd0;
            dirq <= 1'b0;
        end else begin
            dq   <= D;
            shq  <= SH;
            dirq <= DIR;
        end

    // Three stages of 1, 2 and 4 places, as the macro's mux columns are; logical, zero fill.
    wire [7:0] s0 = shq[0] ? (dirq ? {1'b0, dq[7:1]} : {dq[6:0], 1'b0}) : dq;
    wire [7:0] s1 = shq[1] ? (dirq ? {2'b0, s0[7:2]} : {s0[5:0], 2'b0}) : s0;
    wire [7:0] s2 = shq[2] ? (dirq ? {4'b0, s1[7:4]} : {s1[3:0], 4'b0}) : s1;

    assign Y = s2;
    assign P = ^s2;
endmodule
`default_nettype wire
