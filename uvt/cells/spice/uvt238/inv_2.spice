* Dense inverter, drive 2, sized as sky130_fd_sc_hd__inv_2's drive: nfet 2 x 0.65 = 1.3 um,
* pfet 2 x 1.0 = 2.0 um, each written as one device of the total W; the generator folds what
* does not fit the template (uvt/layout/fold.py: the pfet into 3 fingers of 0.665 um).
* Hand-written schematic.
.subckt uvt238__inv_2 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
.ends
