* carecomp_sc__tap_1: well and substrate tie, one site. Written from the circuit, not extracted from the layout.
* No devices: the ntap ties the n-well to VPWR and the ptap ties the substrate to VGND,
* so the n-well and substrate are the VPWR and VGND nets themselves (no VPB/VNB ports).
.subckt carecomp_sc__tap_1 VGND VPWR
.ends
