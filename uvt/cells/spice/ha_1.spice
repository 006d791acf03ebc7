* Half adder, drive 1: COUT = A & B, SUM = A ^ B.
* n1 = NAND(A,B), COUT = INV(n1), n2 = NOR(A,B), SUM = NOR(n2, COUT). Hand-written schematic.
.subckt uvt272__ha_1 A B COUT SUM VGND VNB VPB VPWR
* NAND2 A B -> n1
XMNnA n1 A x VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNnB x B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPnA n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPnB n1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* NOR2 A B -> n2
XMNoA n2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNoB n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPoB y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPoA n2 A y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* NOR2 COUT n2 -> SUM
XMNsC SUM COUT VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNsN SUM n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPsC SUM COUT z VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMPsN z n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* INV n1 -> COUT
XMNi COUT n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPi COUT n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
