"""The sim step's DC test of a tie cell (kind tie): it has no logic to drive, so its levels are
judged under load instead of the functional check of carecomp.sim.postext.

At each corner of docs/spec.yaml `corners`, the extracted netlist (the one every simulation uses,
carecomp.lvs.extract.sim_netlist) is bound by pin name with VPWR = vdd, VGND = 0, VPB = VPWR,
VNB = VGND. Every output whose Liberty function is 1 sources tolerances.tie_load_current_a into
VGND (a current source from the output to VGND), every output whose function is 0 sinks the same
current from VPWR (a current source from VPWR into the output), all at once; one `.op`. Each
output must lie within tolerances.output_margin_frac * vdd of the rail its function gives, at
every corner. ngspice's Error lines and a singular matrix fail the cell as well. The cell's
Verilog model is run once (carecomp.sim.postext.verilog_check, one vector: no inputs) and must
give the same constants.

The judging is the pure function judge_tie, which tests feed with synthetic values.
"""
from __future__ import annotations

import math
from pathlib import Path

from .. import spec as specmod
from ..cells import Cell
from ..tech import ToolError
from ..verdict import Verdict
from . import ngspice
from .judge import LevelJudgement, level_margin   # the functional check's judgement shape and margin

STEP = "sim"


# ----------------------------------------------------------------------------- judging (pure)

def judge_tie(levels: dict, expected: dict, vdd: dict, margin_frac: float, corners: list) -> LevelJudgement:
    """levels {corner: {output: volts}} against expected {output: 0|1} at every corner of
    `corners` (vdd {corner: volts}). Pass when every (corner, output) has a finite level within
    margin_frac * vdd of its rail; a missing corner, output or supply, an unexpected output, an
    expected value other than 0 or 1, or a margin that is not a fraction in (0, 0.5) fails."""
    fails, worst = [], None
    if not corners:
        fails.append("no corner to judge")
    if not expected:
        fails.append("no output with an expected level")
    if not (isinstance(margin_frac, (int, float)) and 0 < margin_frac < 0.5):
        return LevelJudgement(False, failures=fails + [f"margin {margin_frac!r} is not a fraction in (0, 0.5)"])
    for c in corners:
        got = levels.get(c)
        if not isinstance(got, dict):
            fails.append(f"{c}: no levels")
            continue
        supply = vdd.get(c)
        if not isinstance(supply, (int, float)) or not math.isfinite(supply) or supply <= 0:
            fails.append(f"{c}: no supply voltage")
            continue
        for out in sorted(expected):
            exp = expected[out]
            if exp not in (0, 1):
                fails.append(f"{c} {out}: expected level {exp!r} is not 0 or 1")
                continue
            v = got.get(out)
            if v is None or not isinstance(v, (int, float)) or not math.isfinite(v):
                fails.append(f"{c} {out}: no level")
                continue
            m = level_margin(float(v), exp, float(supply), margin_frac)
            if worst is None or m < worst[0]:
                worst = (m, (c, out), float(v))
            if m < 0:
                fails.append(f"{c}: {out} = {v:.4f} V, not within {margin_frac:.0%} of "
                             f"{'VGND' if exp == 0 else 'VPWR'} (outside by {-m * 1000:.1f} mV)")
        extra = sorted(set(got) - set(expected))
        if extra:
            fails.append(f"{c}: levels of outputs with no expected level: {extra}")
    if worst is None:
        return LevelJudgement(False, failures=fails or ["no levels"])
    return LevelJudgement(not fails, worst[0], worst[1], worst[2], fails)


# ----------------------------------------------------------------------------- deck and run

def load_current_a() -> float:
    """tolerances.tie_load_current_a: the current each output sources (1) or sinks (0)."""
    try:
        i = specmod.tol("tie_load_current_a")
    except (KeyError, TypeError, ValueError):
        raise ToolError("docs/spec.yaml has no number tolerances.tie_load_current_a") from None
    if not (math.isfinite(i) and i > 0):
        raise ToolError(f"tolerances.tie_load_current_a = {i!r} is not a positive current")
    return i


def expected(cell: Cell) -> dict:
    """{output: 0|1} from the cell's Liberty function (no inputs: one evaluation)."""
    if cell.inputs:
        raise ToolError(f"{cell.name}: a tie cell has no inputs (has {cell.inputs})")
    if not cell.outputs or set(cell.function) != set(cell.outputs):
        raise ToolError(f"{cell.name}: a tie cell needs outputs and one function per output "
                        f"(outputs {cell.outputs}, functions for {sorted(cell.function)})")
    try:
        exp = cell.evaluate({})
    except (ValueError, SyntaxError) as e:
        raise ToolError(f"{cell.name}: function {cell.function} is not a constant: {e}") from None
    return exp


def vname(out: str) -> str:
    return f"cc_v_{out.lower()}"


def deck(cell: Cell, netlist: Path, subckt: str, nodes: list, corner_name: str, current_a: float) -> str:
    vdd = float(ngspice.corner(corner_name)["vdd"])
    L = [ngspice.header(corner_name, f"carecomp sim tie DC {cell.name} {corner_name}").rstrip(),
         f".include {Path(netlist).resolve()}",
         f"Vvpwr vpwr 0 {vdd:g}", "Vvgnd vgnd 0 0",
         f"Xdut {' '.join(nodes)} {subckt}"]
    for out, lvl in sorted(expected(cell).items()):
        n = f"n_{out.lower()}"
        # I a b: the current flows from a through the source to b
        L.append(f"I_{out.lower()} {n} vgnd DC {current_a:g}" if lvl else f"I_{out.lower()} vpwr {n} DC {current_a:g}")
    L += [".control", "op"]
    for out in sorted(expected(cell)):
        L += [f"let {vname(out)} = v(n_{out.lower()})", f"print {vname(out)}"]
    L += ["let cc_i_vpwr = -i(vvpwr)", "print cc_i_vpwr", ".endc", ".end"]
    return "\n".join(L) + "\n"


def simulate(cell: Cell, netlist: Path, subckt: str, nodes: list, corner_name: str, rundir: Path) -> tuple:
    """({output: volts}, amps drawn from VPWR, [problems]) at one corner."""
    from .postext import check_output
    text = ngspice.run(deck(cell, netlist, subckt, nodes, corner_name, load_current_a()), rundir, "tie_dc")
    problems = check_output(text)
    names = [vname(o) for o in cell.outputs] + ["cc_i_vpwr"]
    got = ngspice.values(text, names)
    return {o: got[vname(o)] for o in cell.outputs}, got["cc_i_vpwr"], problems


def verdict(job, corner_names: list, rundir: Path) -> Verdict:
    """The sim verdict of a tie cell from the finished futures of postext's job."""
    cell = job.cell
    margin = specmod.tol("output_margin_frac")
    figs = {"netlist": job.kind, "netlist_file": str(job.netlist), "margin_frac": margin,
            "load_current_a": load_current_a()}
    reasons, levels = [], {}
    for c in corner_names:
        res, err, secs = job.futures[c].result()
        figs[f"{c}_seconds"] = round(secs, 1)
        if err:
            reasons.append(f"{c}: could not simulate: {err}")
            continue
        lv, i_vpwr, problems = res
        reasons += [f"{c}: {p}" for p in problems]
        levels[c] = lv
        for o, v in sorted(lv.items()):
            figs[f"{c}_{o}_v"] = round(v, 6)
        figs[f"{c}_vpwr_current_a"] = float(f"{i_vpwr:.4g}")
    vdd = {c: float(ngspice.corner(c)["vdd"]) for c in corner_names}
    j = judge_tie(levels, expected(cell), vdd, margin, corner_names)
    if j.worst_key is not None:
        figs["worst_corner"], figs["worst_output"] = j.worst_key
        figs["worst_margin_v"] = round(j.worst_margin_v, 6)
        figs["worst_level_v"] = round(j.worst_level_v, 6)
    reasons += j.failures
    if job.verilog:
        reasons += [f"Verilog model: {m}" for m in job.verilog[:8]]
    figs["verilog"] = "mismatch" if job.verilog else "match"
    return Verdict(STEP, cell.name, j.passed and not reasons, figs, str(rundir), list(dict.fromkeys(reasons)))
