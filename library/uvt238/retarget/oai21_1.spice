* uvt238__oai21_1: written by uvt.retarget from oai21_1.spice (uvt272__oai21_1); do not edit,
* make retarget rewrites it. Folded devices are written as their fingers.
.subckt uvt238__oai21_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMNA1 na A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 Y B1 na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA1_f0 Y A1 pa VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMPA1_f1 Y A1 pa VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMPA2_f0 pa A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMPA2_f1 pa A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMPB1_f0 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMPB1_f1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
.ends
