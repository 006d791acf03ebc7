* Dense buffer, drive 2, sized as sky130_fd_sc_hd__buf_2's drive: input stage nfet 0.42 um,
* pfet 0.64 um; output stage nfet 2 x 0.65 = 1.3 um, pfet 2 x 1.0 = 2.0 um, each written as one
* device of the total W; the generator folds what does not fit the template
* (uvt/layout/fold.py: the output pfet into 3 fingers of 0.665 um).
* Hand-written schematic.
.subckt uvt238__buf_2 A VGND VNB VPB VPWR X
XMN1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 mid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN2 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMP2 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
.ends
