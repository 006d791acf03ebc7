* Dense well and substrate tap: ties the nwell to VPWR and the substrate to VGND (no devices).
.subckt uvt238__tap VGND VPWR
.ends
