# aoi21_1 whose pins start with the power pins: the Verilog model cannot put them in one
# `ifdef USE_POWER_PINS` before the first signal pin
library: uvt272
cells:
  - name: aoi21_1
    pins: [VGND, VNB, VPB, VPWR, A1, A2, B1, Y]
    function: "Y = !((A1 & A2) | B1)"
    kit: sky130_fd_sc_hd__a21oi_1
    slots: [[XMNA2, XMPA2], [XMNA1, XMPA1], [XMNB1, XMPB1]]
