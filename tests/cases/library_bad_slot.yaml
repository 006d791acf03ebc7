# aoi21_1 with a pmos placed in the n row
library: uvt272
cells:
  - name: aoi21_1
    function: "Y = !((A1 & A2) | B1)"
    kit: sky130_fd_sc_hd__a21oi_1
    pins: [A1, A2, B1, VGND, VNB, VPB, VPWR, Y]
    slots: [[XMPA2, XMNA2], [XMNA1, XMPA1], [XMNB1, XMPB1]]
