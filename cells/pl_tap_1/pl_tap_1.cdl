* pl_tap_1: well tap. No devices: the taps tie the nwell to VPWR and the substrate to VGND.
.subckt pl_tap_1 VGND VPWR
.ends pl_tap_1
