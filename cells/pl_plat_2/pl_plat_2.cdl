* pl_plat_2: static pulsed latch with a weak keeper, drive 2. Transparent while the
* pulse P is high: Q follows D. Hand-written schematic, not derived from the layout.
* pb: P inverted inside the cell; x: the storage node; xb: x inverted, which drives
* the keeper (back onto x) and the output inverter.
.subckt pl_plat_2 D P Q VGND VNB VPB VPWR
* pulse inverter
XMN0 pb P VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMP0 pb P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25
* storage node inverter
XMN1 xb x VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMP1 xb x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25
* write transmission gate, D to x: one nfet, two pfet fingers
XMN2 x P D VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.18
XMP2 x pb D VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25
XMP3 D pb x VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25
* keeper: a weak inverter from xb back onto x (long gates)
XMN3 x xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMP4 x xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5
* output inverter: one nfet, two pfet fingers
XMN4 Q xb VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.18
XMP5 Q xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25
XMP6 Q xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25
.ends pl_plat_2
