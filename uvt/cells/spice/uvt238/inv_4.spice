* Dense inverter, drive 4, sized as sky130_fd_sc_hd__inv_4's drive: nfet 4 x 0.65 = 2.6 um,
* pfet 4 x 1.0 = 4.0 um, each written as one device of the total W; the generator folds them
* (uvt/layout/fold.py: 4 nfet fingers of 0.65 um, 6 pfet fingers of 0.665 um).
* Hand-written schematic.
.subckt uvt238__inv_4 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.6 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15
.ends
