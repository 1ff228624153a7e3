* carecomp_sc__fill_8: 8-site filler. Written from the circuit, not extracted from the layout.
* No devices: rails, n-well (VPB) and substrate (VNB) only, each its own port.
.subckt carecomp_sc__fill_8 VGND VNB VPB VPWR
.ends
