* Dense tie-high: HI is driven by a pfet whose gate is held low by a diode-connected nfet, never
* straight from the rail. Hand-written schematic.
.subckt uvt238__tiehi HI VGND VNB VPB VPWR
XMN lo lo VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP HI lo VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.665 l=0.15
.ends
