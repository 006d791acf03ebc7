* Hand-drawn AOI21, drive 1: Y = !((A1 & A2) | B1). Schematic of tests/cases/aoi21_hand.py.
* Pull-down: B1 from Y to VGND, A1 over A2 in series (inner node n). Pull-up: A1 and A2 in
* parallel from VPWR to node p, B1 from p to Y. W and L in um.
.subckt hand__aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
XN1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y A1 n VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 n A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y B1 p VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 p A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP3 p A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
