# The routed test block: every parameter of the generator and the OpenROAD flow, as data.
design: uvt_block
clock: {net: clk, period_ns: 10.0, io_delay_fraction: 0.2}
input_flops: 32
# kit cells used at the boundary and as physical-only cells (placed as instances, never copied)
kit:
  flop: {cell: sky130_fd_sc_hd__dfxtp_1, clock: CLK, data: D, out: Q}
  tap: sky130_fd_sc_hd__tapvpwrvgnd_1
  fill: [sky130_fd_sc_hd__fill_8, sky130_fd_sc_hd__fill_4, sky130_fd_sc_hd__fill_2, sky130_fd_sc_hd__fill_1]
power: {power: VPWR, ground: VGND, nwell: VPB, pwell: VNB}
floorplan:
  site: unithd
  utilization: 0.35          # core utilization (placed standard-cell area / core area)
  aspect_ratio: 1.0
  core_margin_um: 5.0        # die edge to core (room for IO pins and the power ring-free stripes)
tapcell_distance_um: 14      # ORFS sky130hd tapcell.tcl
pdn:
  followpins: {layer: met1, width: 0.48}
  stripes: {layer: met4, width: 1.6, pitch: 8.0, offset: 2.0}
  pin_layer: met4
# pin_length_um: IO pin shapes long enough for the metal minimum area (m3.6: 0.24 um^2 at
# width 0.3) with the router's via landing merged in
io: {hor_layer: met3, ver_layer: met2}
route: {min_layer: met1, max_layer: met4, threads: 3}   # as ORFS sky130hd (li1 routing did not help pin access and broke li.3)
place: {density: 0.6}
image: {width_px: 1600, height_px: 1600}
