# aoi21_1 whose pins leave out B1 (a port of its schematic) and name a pin the schematic lacks
library: uvt272
cells:
  - name: aoi21_1
    pins: [A1, A2, C1, VGND, VNB, VPB, VPWR, Y]
    function: "Y = !((A1 & A2) | B1)"
    kit: sky130_fd_sc_hd__a21oi_1
    slots: [[XMNA2, XMPA2], [XMNA1, XMPA1], [XMNB1, XMPB1]]
