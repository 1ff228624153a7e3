* carecomp_sc__fill_2: 2-site filler. Written from the circuit, not extracted from the layout.
* No devices: rails, n-well (VPB) and substrate (VNB) only, each its own port.
.subckt carecomp_sc__fill_2 VGND VNB VPB VPWR
.ends
