* Dense tie-low: LO is driven by an nfet whose gate is held high by a diode-connected pfet, never
* straight from the rail. Hand-written schematic.
.subckt uvt238__tielo LO VGND VNB VPB VPWR
XMN LO hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP hi hi VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
