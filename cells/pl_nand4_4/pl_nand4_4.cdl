* pl_nand4_4: four-input NAND, drive 4. Hand-written schematic, not derived from the layout.
* NMOS stack VGND-A-B-C-D-Y (nfet_01v8, L 0.18), tapered at alpha = 1.2 from Y: the device
* at position i from the output has W = 1.00 * 1.2^i (D 1.00, C 1.20, B 1.44, A 1.73).
* PMOS (pfet_01v8_hvt) one 2.00/0.25 device per input, in parallel.
.subckt pl_nand4_4 A B C D VGND VNB VPB VPWR Y
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1.73 l=0.18
XMN1 n2 B n1 VNB sky130_fd_pr__nfet_01v8 w=1.44 l=0.18
XMN2 n3 C n2 VNB sky130_fd_pr__nfet_01v8 w=1.2 l=0.18
XMN3 Y D n3 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.25
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.25
XMP2 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.25
XMP3 Y D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.25
.ends pl_nand4_4
