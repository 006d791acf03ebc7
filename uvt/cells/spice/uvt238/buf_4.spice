* Dense buffer, drive 4, sized as sky130_fd_sc_hd__buf_4's drive: input stage nfet 0.65 um,
* pfet 1.0 um; output stage nfet 4 x 0.65 = 2.6 um, pfet 4 x 1.0 = 4.0 um, each written as one
* device of the total W; the generator folds what does not fit the template
* (uvt/layout/fold.py: input pfet 2 x 0.5 um, output nfet 4 x 0.65 um, output pfet 6 x 0.665 um).
* Hand-written schematic.
.subckt uvt238__buf_4 A VGND VNB VPB VPWR X
XMN1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN2 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=2.6 l=0.15
XMP2 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15
.ends
