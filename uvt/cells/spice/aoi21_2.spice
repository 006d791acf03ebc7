* AOI21, drive 2 (every device as two parallel fingers): Y = !((A1 & A2) | B1).
.subckt uvt272__aoi21_2 A1 A2 B1 VGND VNB VPB VPWR Y
XMNA1a Y A1 na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA1b Y A1 na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2a na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2b na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1a Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1b Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA1a pa A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPA1b pa A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPA2a pa A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPA2b pa A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB1a Y B1 pa VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB1b Y B1 pa VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
