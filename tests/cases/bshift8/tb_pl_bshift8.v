// tb_pl_bshift8: runs pl_bshift8 (the RTL, or a gate-level netlist of the same top)
// on one vector file of plankstack.bshift_model (+vectors=<file>, read with $readmemh).
//
// A vector file: `//` comments, then one vector per line, six hex fields
//   OP D SH DIR Y P
// OP 1 clock edge, 0 hold, 2 sleep on, 3 sleep off, f end (the last line).
// Each vector takes 40 ns: D, SH, DIR applied at 0; at 10 ns CLK rises (clock) or
// SLEEP rises (sleep on) or falls (sleep off); at 20 ns CLK falls (clock); at 30 ns
// Y and P are compared with the expected ones (===, so x or z fails).
//
// Printed, one line each:
//   FAIL vector=<k> op=<op> d=<D> sh=<SH> dir=<DIR> y=<Y> p=<P> want_y=<Y> want_p=<P>
//   ERROR <message>          (no +vectors, a file that cannot be read, a bad op)
//   RESULT pass=<n> fail=<n> vectors=<n> error=<0|1>
// (k counts from 0 over the file's vectors; hex fields lower-case.)
//
// Defines: DUT (the top module's name, default pl_bshift8); DUT_PARAMS (its parameter
// override, e.g. #(.PARK(8'hff)), default none); USE_POWER_PINS (the top has VPWR and
// VGND ports: tied to 1 and 0 here).
`timescale 1ns / 1ps
`ifndef DUT
`define DUT pl_bshift8
`endif
`ifndef DUT_PARAMS
`define DUT_PARAMS
`endif
module tb_pl_bshift8;
    localparam FIELDS = 6;
    localparam MAX_VECTORS = 16384;

    reg [7:0] mem [0:FIELDS*MAX_VECTORS-1];
    reg [8*4096-1:0] fname;

    reg       CLK = 1'b0;
    reg       SLEEP = 1'b0;
    reg [7:0] D = 8'h00;
    reg [2:0] SH = 3'd0;
    reg       DIR = 1'b0;
    wire [7:0] Y;
    wire       P;
`ifdef USE_POWER_PINS
    supply1 VPWR;
    supply0 VGND;
`endif

    `DUT `DUT_PARAMS dut (
`ifdef USE_POWER_PINS
        .VPWR(VPWR),
        .VGND(VGND),
`endif
        .CLK(CLK),
        .SLEEP(SLEEP),
        .D(D),
        .SH(SH),
        .DIR(DIR),
        .Y(Y),
        .P(P)
    );

    integer k, fd, npass, nfail, error, done;
    reg [7:0] op, want_y, want_p;

    initial begin
        npass = 0; nfail = 0; error = 0; done = 0; k = 0;
        if (!$value$plusargs("vectors=%s", fname)) begin
            $display("ERROR no +vectors=<file>");
            error = 1; done = 1;
        end else begin
            fd = $fopen(fname, "r");
            if (fd == 0) begin
                $display("ERROR cannot read %0s", fname);
                error = 1; done = 1;
            end else begin
                $fclose(fd);
                $readmemh(fname, mem);
            end
        end
        while (!done) begin
            if (k >= MAX_VECTORS) begin
                $display("ERROR more than %0d vectors or no end line", MAX_VECTORS);
                error = 1; done = 1;
            end else begin
                op = mem[FIELDS*k];
                if (op === 8'h0f) begin
                    done = 1;
                end else if (^op === 1'bx || op > 8'h03) begin
                    $display("ERROR vector=%0d bad op %h", k, op);
                    error = 1; done = 1;
                end else begin
                    D = mem[FIELDS*k+1];
                    SH = mem[FIELDS*k+2];
                    DIR = mem[FIELDS*k+3];
                    want_y = mem[FIELDS*k+4];
                    want_p = mem[FIELDS*k+5];
                    #10;
                    if (op == 8'h01) CLK = 1'b1;
                    else if (op == 8'h02) SLEEP = 1'b1;
                    else if (op == 8'h03) SLEEP = 1'b0;
                    #10;
                    CLK = 1'b0;
                    #10;
                    if (Y === want_y && P === want_p[0]) begin
                        npass = npass + 1;
                    end else begin
                        nfail = nfail + 1;
                        $display("FAIL vector=%0d op=%0h d=%h sh=%0h dir=%b y=%h p=%b want_y=%h want_p=%b",
                                 k, op, D, SH, DIR, Y, P, want_y, want_p[0]);
                    end
                    #10;
                    k = k + 1;
                end
            end
        end
        $display("RESULT pass=%0d fail=%0d vectors=%0d error=%0d", npass, nfail, k, error);
        $finish;
    end
endmodule
