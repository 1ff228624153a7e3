# A stand-in cell for the tests of two-output, non-unate cells, not a library cell (never drawn):
# X = A^B and XN = !(A^B), from gates: input inverters make AN and BN, an AOI22 makes
# XN = !((A&BN)|(AN&B)), an output inverter makes X. Every arc is non-unate, and its two side
# states take different pull paths of the AOI22, sized unequally in two variants (the .spice
# files), so that the slow side state of the arc A -> X, XN is B = 1 in one and B = 0 in the other.
kind: logic
description: stand-in XOR/XNOR from gates, two outputs (tests only)
pins:
  - {name: A,    direction: input,  use: signal}
  - {name: B,    direction: input,  use: signal}
  - {name: VGND, direction: inout,  use: ground}
  - {name: VNB,  direction: inout,  use: ground}
  - {name: VPB,  direction: inout,  use: power}
  - {name: VPWR, direction: inout,  use: power}
  - {name: X,    direction: output, use: signal}
  - {name: XN,   direction: output, use: signal}
function: {X: "A^B", XN: "!(A^B)"}
