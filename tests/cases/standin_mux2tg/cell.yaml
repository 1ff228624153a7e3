# A stand-in cell for the tests of complement pins and diffusion-driving pins, not a library cell
# (never drawn): X = S ? A1 : A0 from two transmission gates and no select inverter. The cell
# assumes SN = !S (complement), and A0, A1 drive the gates' diffusion (diffusion_inputs).
kind: logic
description: stand-in transmission-gate MUX with no select inverter (tests only)
pins:
  - {name: A0,   direction: input,  use: signal}
  - {name: A1,   direction: input,  use: signal}
  - {name: S,    direction: input,  use: signal}
  - {name: SN,   direction: input,  use: signal}
  - {name: VGND, direction: inout,  use: ground}
  - {name: VNB,  direction: inout,  use: ground}
  - {name: VPB,  direction: inout,  use: power}
  - {name: VPWR, direction: inout,  use: power}
  - {name: X,    direction: output, use: signal}
function: {X: "(A0&!S)|(A1&S)"}
complement: {SN: S}
diffusion_inputs: [A0, A1]
