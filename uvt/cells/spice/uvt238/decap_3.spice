* Dense decoupling capacitor, 3 sites: one nfet, gate on VPWR over a channel whose source and drain
* are VGND (gate capacitance between the rails). L fills the width: 0.26 + (L + 0.28) + 0.26 = 1.38
* (edge clearance + contact, two contacted gate half-pitches, contact + edge). An nfet and a pfet
* side by side (each needs its own gate contact, so its own column) would leave L = 0.15 each and
* less capacitance than one long nfet. Hand-written schematic.
.subckt uvt238__decap_3 VGND VNB VPB VPWR
XMN VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.58
.ends
