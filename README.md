# carecomp

SKY130 standard cells drawn, signed off and characterised by the project itself, on a 3.33 um row
(0.48 um site, 0.37 um met1 pitch), growing toward a tiled 4-2 compressor macro for multiplier
partial-product reduction ("Design of a low-power 4-2 compressor for fast multiplication").

## Two commands

```
make        # set-up, then rebuild every cell from source, sign it off, characterise it, route the block, write build/signoff.md
make test   # the same, then the tests (this is what .ci/run calls)
```

Both do all set-up on a fresh machine (`scripts/setup.sh`: missing Debian packages, a Python venv in
`.venv` with the packages carecomp imports). The sign-off tools are expected on PATH (magic, netgen,
klayout, ngspice, openroad, sta) and the kit under `$PDK_ROOT` (`sky130A`); a missing one fails.

## What is where

| path | what |
|---|---|
| `carecomp/template.yaml` | the rule table: rows, site, tracks, rails, wells, implants, layers, devices |
| `docs/specification.md`, `docs/spec.yaml` | corners, bench conditions, Liberty conventions, SDC, every limit and tolerance |
| `cells/<cell>/` | one folder per cell: `cell.yaml`, schematic `.spice`, Verilog `.v`, layout generator `layout.py`, `.lef` |
| `lib/` | the Liberty views, one per corner |
| `carecomp/` | a package per concern: `layout`, `drc`, `lvs`, `sim`, `lef`, `char` (the characteriser; `char/check` the Liberty gate's own bench), `block`, `beside`; `flow.py` runs a step over every cell |
| `blocks/spine/` | the small routed block that uses every cell |
| `tests/` | the tests; `tests/faults/` the planted faults (patches applied to copies) |
| `reports/` | the last sign-off report and the beside-the-kit table, each naming its run |
| `UNMET.md` | every figure not met and every part of the product not yet built |

One step: `.venv/bin/python -m carecomp.flow STEP [--cells inv_2]` with STEP one of gds, drc_magic,
drc_klayout, kitxor, extract, lvs, sim, lef, liberty, block. Each writes one verdict per subject
(pass/fail, figures, the report it read) to `build/verdicts/STEP/`. After a deliberate change of a
cell, `make update-views` copies the regenerated LEF and Liberty over the committed ones.

## Figures

`reports/signoff.md` (every verdict with its figures) and `reports/beside_kit.md` (each logic cell
beside its sky130_fd_sc_hd counterpart, both extracted from their GDS and simulated on our bench at
the bench point, tt and ss: area, delay and transition per edge, energy, input capacitance and
leakage, with the kit's own Liberty figures in columns marked context) are copies of
`build/signoff.md` and `build/beside_kit.md` from a `.ci/run` on a fresh clone; each names the
command and the commit that made it. Figures not yet met are on `UNMET.md`.
