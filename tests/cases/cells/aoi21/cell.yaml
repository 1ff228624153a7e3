# aoi21: a stand-in cell for the characteriser's tests (tests/test_char.py); not a cell of the
# library (no layout). Its arc B1 -> Y is sensitised by three side-input states (A1 A2 = 00, 01,
# 10), and the two pull-up fingers A1 and A2 are sized unequally, so the states differ.
kind: logic
description: and-or-invert 2-1, test stand-in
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
