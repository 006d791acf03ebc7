# inv_1 given a tap slot: a tapped cell ties its wells to the rails, so its schematic must not
# have VNB/VPB pins (inv_1.spice has them)
library: uvt272
cells:
  - name: inv_1
    function: "Y = !A"
    kit: sky130_fd_sc_hd__inv_1
    pins: [A, VGND, VNB, VPB, VPWR, Y]
    slots: [[XMN, XMP], tap]
