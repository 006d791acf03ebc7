* uvt238__hand_aoi21_1: written by uvt.retarget from aoi21_hand.spice (hand__aoi21_1); do not edit,
* make retarget rewrites it. Folded devices are written as their fingers.
.subckt uvt238__hand_aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
XN1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y A1 n VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 n A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1_f0 Y B1 p VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XP1_f1 Y B1 p VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XP2_f0 p A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XP2_f1 p A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XP3_f0 p A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XP3_f1 p A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
.ends
