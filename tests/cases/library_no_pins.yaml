# aoi21_1 without its pins (the interface order is declared, never read from the schematic)
library: uvt272
cells:
  - name: aoi21_1
    function: "Y = !((A1 & A2) | B1)"
    kit: sky130_fd_sc_hd__a21oi_1
    slots: [[XMNA2, XMPA2], [XMNA1, XMPA1], [XMNB1, XMPB1]]
