* uvt238__inv_1: written by uvt.retarget from inv_1.spice (uvt272__inv_1); do not edit,
* make retarget rewrites it. Folded devices are written as their fingers.
.subckt uvt238__inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP_f0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMP_f1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
.ends
