* carecomp_sc__fill_1: one-site filler. Hand-written from the circuit.
* No devices: rails, n-well (VPB) and substrate (VNB) only, each its own port.
.subckt carecomp_sc__fill_1 VPWR VGND VPB VNB
.ends
