* Dense fill, 2 site(s): wells, implants and rails continuous, no devices.
.subckt uvt238__fill_2 VGND VNB VPB VPWR
.ends
