* pl_fill_1: filler. No devices.
.subckt pl_fill_1 VGND VNB VPB VPWR
.ends pl_fill_1
