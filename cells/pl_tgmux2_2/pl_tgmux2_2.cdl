* pl_tgmux2_2: two-input mux of transmission gates, inverting, drive 2:
* Y = !(S ? A1 : A0). Hand-written schematic, not derived from the layout.
* The select is inverted inside the cell (sb); the gate passed by S or sb sets the
* internal node m, which the output inverter drives out.
.subckt pl_tgmux2_2 A0 A1 S VGND VNB VPB VPWR Y
* select inverter
XMN0 sb S VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMP0 sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25
* transmission gate of A0 (on when S = 0)
XMN1 m sb A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMP1 m S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25
* transmission gate of A1 (on when S = 1)
XMN2 A1 S m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMP2 A1 sb m VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25
* output inverter: one nfet, two pfet fingers
XMN3 Y m VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMP3 Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25
XMP4 Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25
.ends pl_tgmux2_2
