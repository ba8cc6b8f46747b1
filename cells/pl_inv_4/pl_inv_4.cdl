* pl_inv_4: inverter, drive 4. Hand-written schematic, not derived from the layout.
* Two fingers each: n 2 x 1.30/0.15, p (hvt) 2 x 2.00/0.15.
.subckt pl_inv_4 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 m=2
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 m=2
.ends pl_inv_4
