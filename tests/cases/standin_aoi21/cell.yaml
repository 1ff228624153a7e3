# A stand-in cell for the Liberty gate's tests, not a library cell: Y = !((A1&A2)|B1), an AOI21
# whose A1 and A2 pull-up devices differ in width, so that the arc B1 -> Y has three sensitising
# side states (A1 A2 = 00, 01, 10) with different rise delays (both on: fastest; A2 alone: slowest).
kind: logic
description: stand-in AOI21 with unequal pull-up widths (tests only)
pins:
  - {name: A1,   direction: input,  use: signal}
  - {name: A2,   direction: input,  use: signal}
  - {name: B1,   direction: input,  use: signal}
  - {name: VGND, direction: inout,  use: ground}
  - {name: VNB,  direction: inout,  use: ground}
  - {name: VPB,  direction: inout,  use: power}
  - {name: VPWR, direction: inout,  use: power}
  - {name: Y,    direction: output, use: signal}
function: {Y: "!((A1&A2)|B1)"}
