// pl_chain8: the smallest routed block of the library, a chain of eight
// pl_inv_4 (OUT = IN after an even number of inversions). Power pins are
// written out so that this netlist is also the LVS reference of the routed
// block; the wells (VPB, VNB) are tied to the rails as the tap cells do.
// Taps and fillers are physical only and are added by the P&R script.
module pl_chain8 (IN, OUT, VPWR, VGND);
  input  IN;
  output OUT;
  inout  VPWR;
  inout  VGND;

  wire n1, n2, n3, n4, n5, n6, n7;

  pl_inv_4 inv0 (.A(IN), .Y(n1),  .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  pl_inv_4 inv1 (.A(n1), .Y(n2),  .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  pl_inv_4 inv2 (.A(n2), .Y(n3),  .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  pl_inv_4 inv3 (.A(n3), .Y(n4),  .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  pl_inv_4 inv4 (.A(n4), .Y(n5),  .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  pl_inv_4 inv5 (.A(n5), .Y(n6),  .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  pl_inv_4 inv6 (.A(n6), .Y(n7),  .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  pl_inv_4 inv7 (.A(n7), .Y(OUT), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
endmodule
