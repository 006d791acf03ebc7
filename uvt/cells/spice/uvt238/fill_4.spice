* Dense fill, 4 site(s): wells, implants and rails continuous, no devices.
.subckt uvt238__fill_4 VGND VNB VPB VPWR
.ends
