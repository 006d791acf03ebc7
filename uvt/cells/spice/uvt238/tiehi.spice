* Dense tie-high: HI is driven by a pfet whose gate is held low by a diode-connected nfet, never
* straight from the rail. The pfet is three fingers of the template's largest pfet (0.665 um,
* 2.0 um in all): one or two fingers leave HI more than 50 mV below VPWR at ss while sourcing
* 10 uA (measured on the extracted layout: 1 finger 102 mV, 2 fingers 51.0 mV, 3 fingers
* 33.9 mV at ss). Hand-written schematic.
.subckt uvt238__tiehi HI VGND VNB VPB VPWR
XMN lo lo VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPa HI lo VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.665 l=0.15
XMPb HI lo VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.665 l=0.15
XMPc HI lo VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.665 l=0.15
.ends
