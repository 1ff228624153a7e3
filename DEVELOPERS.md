# carecomp for developers

## Adding a cell
A cell is a folder `cells/<name>/` (name = function and drive, e.g. `inv_2`): `cell.yaml` (kind,
pins in the kit's order, Liberty function), the hand-written schematic
`carecomp_sc__<name>.spice` (X devices, full `sky130_fd_pr__` model names, written from the
circuit, never extracted), the Verilog model `carecomp_sc__<name>.v`, the generator `layout.py`
(`draw(layout) -> Cell`, drawing primitives from `carecomp/layout/prims.py`), and the generated
views (`.lef` here, Liberty in `lib/`). No step needs new code for a new cell. Optional cell.yaml
keys: `complement: {SN: S}` (the cell assumes SN = !S: only such vectors are applied, and each of
the two switches the other way on the other's ramp) and `diffusion_inputs: [A, B]` (pins that
drive diffusion: their input capacitance is read through the library driver of docs/spec.yaml
liberty.diffusion_pins). Stand-in cells for tests (never drawn) live in `tests/cases/`.

Pin order: inputs, then the bias and supply pins VGND VNB VPB VPWR (those the cell has), then
outputs, as in the kit's SPICE (`sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y`,
`sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM`), so our CDL drops in beside the kit's.
The `.subckt` line and the Verilog port list both use it (the kit's Verilog models list their
ports in another order, outputs first; instances in Verilog connect by name). `tests/test_layout.py`
checks the order against the kit's SPICE file at run time.

## Sign-off steps
Every step is `run(ctx) -> list[Verdict]` in its own package and returns the same verdict shape
(`carecomp/verdict.py`: step, subject, passed, figures, report, reasons). A check that cannot run
(a missing tool, file or report section, an unparsed line, a crash, a hang) returns a failing
verdict; it is never a pass, a zero or a skip. Limits are read from `docs/spec.yaml`, never
written as literals in code.

Every tool runs through `carecomp.tools.run`, under the hang guard (`HANG_GUARD_S`, 1800 s, or
the seconds in the environment variable `CARECOMP_HANG_GUARD_S`); a tool still running at the
guard is killed with every process it started (the wrappers of Magic, netgen, KLayout and
OpenROAD are shell scripts) and fails its check. The guard only stops a stuck tool; no limit is
judged by seconds. A tool's non-zero exit status fails its check. The steps that run no external
tool (gds, kitxor: klayout.db in the Python process) run in a child process under the same guard
(`carecomp/guard.py`). `tests/test_crash.py` puts a crashing, hanging and silent stand-in of
each step's tool first on PATH.

## Test discipline
- Every gate has a case just past its limit on each side and kind that must fail, and one just
  inside that must pass.
- Every gate has a test that removes or garbles its input (a missing GDS, an empty or truncated
  report, an unparsed line, a missing tool on PATH, the made-up kit name `nokit`) and must fail
  with a clear message.
- A check over both corners, several ports or several layers has a planted case in which a single
  item fails while the rest pass, once for each side of the limit and each term of the verdict.
- Each worst, least or greatest value that is judged, reported or written to Liberty is tested on
  unequal inputs in both orders, so that a swapped min and max is caught.
- Each Liberty entry type is compared with an independent simulation, tightly enough to catch a
  factor of 2, a swapped rise/fall or unateness, and min taken for max.
- Planted faults are patches in `tests/faults/` applied by `tests/test_faults.py` to a copy of the
  cells (never a switch in the product). The first line says `# DELIBERATE TEST BUG`; the header
  names the cells and the steps that must fail (`expect-fail`) and must still pass (`expect-pass`).
  Each expect-fail step has one or more `expect-reason: <step>: <regex>` lines: a failing verdict
  of the step must carry a matching reason (the fault is caught for its own reason, not any).
  `regenerate-views: yes` regenerates the damaged copy's LEF, Liberty and Verilog specify first and
  names every cell step, so an "LVS alone" case is a consistent design on which every other gate
  passes; `observe:` steps are run and printed, never judged. The list is fixed and runs whole on
  every CI run.
- One run folder per worker (pytest's `tmp_path`), one thread per ngspice run, fixed seeds, limits
  by count, not by seconds.
- Test inputs the project writes go in `tests/cases/`; files taken from elsewhere in
  `tests/fixtures/`. A fixture whose suffix `.gitignore` hides (.spef, .def, .log) is added with
  `git add -f`.
- Nothing is skipped. A test case that fails stays in and is listed on `UNMET.md`.

## Words
Comments, reports and docs say what was run or read. Committed reports name files by their path
inside the build folder (`carecomp/paths.py` rewrites them; a report that still holds a machine
path is not written). A figure in the docs names the command and
the commit that made it. Cite the reference paper by title and section. A wrong-kit test uses the
made-up name `nokit`; the paper's process is "the paper's 0.18 um process".
