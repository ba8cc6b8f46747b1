* pl_pgen_1: the shared pulse generator. CLK rising makes a pulse on P as wide as the
* delay of c1..c3 (three long-gate inverters); P = CLK & !c3 = !(nand(CLK, c3)).
* Every pfet is on the clock path, so every pfet is sky130_fd_pr__pfet_01v8.
* Hand-written schematic, not derived from the layout.
.subckt pl_pgen_1 CLK P VGND VNB VPB VPWR
* delay chain
XMN0 c1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMP0 c1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMN1 c2 c1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMP1 c2 c1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMN2 c3 c2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMP2 c3 c2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
* pb = nand(CLK, c3)
XMN3 pb CLK m VNB sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMN4 m c3 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMP3 pb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.25
XMP4 pb c3 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.25
* output inverter, three fingers each
XMN5 P pb VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMN6 P pb VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMN7 P pb VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMP5 P pb VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.25
XMP6 P pb VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.25
XMP7 P pb VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.25
.ends pl_pgen_1
