* Dense fill, 1 site(s): wells, implants and rails continuous, no devices.
.subckt uvt238__fill_1 VGND VNB VPB VPWR
.ends
