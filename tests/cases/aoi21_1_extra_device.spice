* AOI21 drive 1 schematic with one nfet (XMNX) that the generated layout does not have: the reader must name it.
.subckt uvt272__aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMNA1 Y A1 na VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA1 pa A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPA2 pa A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPB1 Y B1 pa VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMNX Y A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
