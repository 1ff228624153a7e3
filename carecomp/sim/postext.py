"""Step "sim": post-extraction simulation of every cell at both corners of docs/spec.yaml.

Logic cells: the extracted netlist (BUILD/cells/<folder>/ext/<name>.rc.spice when the extract
step wrote one, else <name>.pex.spice) is bound by pin name (the port order of Magic's .subckt
line is Magic's) with VPWR = vdd, VGND = 0, VPB = VPWR, VNB = VGND, every output loaded with
bench.load_pf, and driven through every input vector (cell.vectors(), all of them, in Gray-code
order and back to the first one, so every input rises and falls). Each vector is held for
bench.vector_window_ns; input edges are linear ramps of bench.input_ramp_ns starting at the
window's beginning; every output is measured (`.meas tran ... FIND v() AT=`) SAMPLE_GUARD_NS
before the next edge begins and must lie within tolerances.output_margin_frac * vdd of the rail
that the Liberty function (cell.evaluate) gives. ngspice's Error lines, a failed or missing
measure, and a singular matrix (a node with no DC path: a cut net) fail the cell as well. One
ngspice process per corner per cell, one thread each, ctx.jobs of them at a time. The Verilog model (cells/<folder>/<name>.v) is run
once with iverilog over the same vectors and must give cell.evaluate's outputs.

Tie cells (kind tie): the DC test under load of carecomp.sim.tie.

Logic cells again at the function-only corners (docs/spec.yaml function_corners: sf and fs at
-40 C and 100 C, ff at -40 C): the same deck, windows, loads and margin, one ngspice process per
corner; their verdict has its own subject, "<cell>.function_corners", naming the worst corner,
its margin and every failing corner (judge_function_corners); a corner with no result fails.

Cells with no logic (kind tap or fill): VPWR at vdd, VGND at 0 (VPB tied to VPWR and VNB to
VGND when the netlist has them), `.op` at each corner; the current drawn from VPWR must be under
tolerances.dc_current_max_a at both corners.

The judging is in pure functions (carecomp.sim.judge: judge_levels, judge_corners,
judge_function_corners, judge_dc) that tests feed with synthetic values.
"""
from __future__ import annotations

import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import spec as specmod
from .. import tools
from ..cells import Cell
from ..tech import ToolError
from ..verdict import Verdict, fail
from . import ngspice

STEP = "sim"
SAMPLE_GUARD_NS = 0.001        # an output is sampled this long before the next input edge begins
TSTEP_NS = 0.01                # transient print step, also the largest internal step
SUPPLY_NODES = {"VPWR": "vpwr", "VGND": "vgnd", "VPB": "vpwr", "VNB": "vgnd"}


# the pure judges (judge_levels, judge_corners, judge_dc, judge_function_corners): carecomp.sim.judge
from .judge import (DcJudgement, FunctionCornersJudgement, LevelJudgement, judge_corners,  # noqa: F401
                    judge_dc, judge_function_corners, judge_levels, level_margin)


# ----------------------------------------------------------------------------- vectors and decks

def sequence(cell: Cell) -> list:
    """cell.vectors() in Gray-code order, then the first vector again: every input rises and falls."""
    vecs = list(cell.vectors())
    n = len(vecs)
    seq = [vecs[i ^ (i >> 1)] for i in range(n)]
    assert sorted(map(lambda v: tuple(sorted(v.items())), seq)) == sorted(
        map(lambda v: tuple(sorted(v.items())), vecs)), "Gray order lost a vector"
    return seq + [seq[0]] if n > 1 else seq


def vector_text(vec: dict) -> str:
    return " ".join(f"{k}={v}" for k, v in vec.items())


def expected_levels(cell: Cell, seq: list) -> dict:
    return {(k, o): int(v) for k, vec in enumerate(seq) for o, v in cell.evaluate(vec).items()}


def netlist_for(build: Path, cell: Cell) -> tuple:
    """(path, 'rc'|'pex'): carecomp.lvs.extract.sim_netlist, the one choice every simulation makes."""
    from ..lvs.extract import sim_netlist
    return sim_netlist(build, cell)


def count_devices(netlist: Path) -> int:
    """Element lines other than capacitors (X, M, D, R, ...) in a netlist: what can conduct at DC."""
    n = 0
    for line in Path(netlist).read_text(errors="replace").splitlines():
        w = line.strip()[:1].upper()
        n += bool(w) and w.isalpha() and w != "C"
    return n


def bind(cell: Cell, ports: list) -> list:
    """Node of each port of the extracted .subckt, in its order; every cell.yaml pin must be a port."""
    pins = set(cell.pin_names)
    extra = [p for p in ports if p not in pins]
    missing = [p for p in cell.pin_names if p not in ports]
    if extra or missing or len(set(ports)) != len(ports):
        raise ToolError(f"extracted ports {ports} do not match the pins {cell.pin_names} of cell.yaml"
                        + (f" (not pins: {extra})" if extra else "")
                        + (f" (missing: {missing})" if missing else ""))
    return [SUPPLY_NODES.get(p, f"n_{p.lower()}") for p in ports]


def _meas_name(k: int, out: str) -> str:
    return f"cc_w{k}_{out.lower()}"


def _pwl(values: list, vdd: float, window: float, ramp: float) -> str:
    pts = [(0.0, values[0] * vdd)]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            pts += [(k * window, values[k - 1] * vdd), (k * window + ramp, values[k] * vdd)]
    return " ".join(f"{t:.6f}n {v:g}" for t, v in pts)


def logic_deck(cell: Cell, netlist: Path, subckt: str, nodes: list, corner_name: str, seq: list) -> tuple:
    """(deck text, {meas name: (window, output)}) for one corner."""
    b = specmod.spec()["bench"]
    vdd = float(ngspice.corner(corner_name)["vdd"])
    w, ramp, load = float(b["vector_window_ns"]), float(b["input_ramp_ns"]), float(b["load_pf"])
    if not (0 < ramp < w) or SAMPLE_GUARD_NS >= w - ramp:
        raise ToolError(f"bench ramp {ramp} ns does not fit the window {w} ns")
    lines = [ngspice.header(corner_name, f"carecomp sim {cell.name} {corner_name}").rstrip(),
             f".include {Path(netlist).resolve()}",
             f"Vvpwr vpwr 0 {vdd:g}", "Vvgnd vgnd 0 0"]
    for pin in cell.inputs:
        lines.append(f"V_{pin.lower()} n_{pin.lower()} 0 PWL({_pwl([v[pin] for v in seq], vdd, w, ramp)})")
    lines.append(f"Xdut {' '.join(nodes)} {subckt}")
    for out in cell.outputs:
        lines.append(f"C_{out.lower()} n_{out.lower()} 0 {load:g}p")
    lines.append(f".tran {TSTEP_NS:g}n {len(seq) * w:g}n")
    names = {}
    for k in range(len(seq)):
        t = (k + 1) * w - SAMPLE_GUARD_NS
        for out in cell.outputs:
            n = _meas_name(k, out)
            if n in names:
                raise ToolError(f"output names of {cell.name} collide in measure {n}")
            names[n] = (k, out)
            lines.append(f".meas tran {n} FIND v(n_{out.lower()}) AT={t:.6f}n")
    lines.append(".end")
    return "\n".join(lines) + "\n", names


def dc_deck(cell: Cell, netlist: Path, subckt: str, nodes: list, corner_name: str) -> str:
    vdd = float(ngspice.corner(corner_name)["vdd"])
    return "\n".join([
        ngspice.header(corner_name, f"carecomp sim DC {cell.name} {corner_name}").rstrip(),
        f".include {Path(netlist).resolve()}",
        f"Vvpwr vpwr 0 {vdd:g}", "Vvgnd vgnd 0 0",
        f"Xdut {' '.join(nodes)} {subckt}",
        ".control", "op", "let cc_i_vpwr = -i(vvpwr)", "print cc_i_vpwr", ".endc", ".end"]) + "\n"


# ----------------------------------------------------------------------------- running

def check_output(text: str) -> list:
    """Raise on ngspice's Error lines; return the nodes of a singular matrix (no DC path: a cut
    net), which fail the cell beside its judged values."""
    errs = ngspice.error_lines(text)
    if errs:
        raise ToolError(f"ngspice reported: {errs[0]}")
    sing = sorted({m.group(1) for m in re.finditer(r"singular matrix:\s*check node (\S+)", text, re.I)})
    return [f"ngspice found a singular matrix (floating node {', '.join(sing)}): a net is cut"] if sing else []


def simulate_levels(cell: Cell, netlist: Path, subckt: str, nodes: list, corner_name: str,
                    seq: list, rundir: Path) -> tuple:
    """({(window, output): volts}, [problems]) at one corner."""
    deck, names = logic_deck(cell, netlist, subckt, nodes, corner_name, seq)
    text = ngspice.run(deck, rundir, "tran")
    problems = check_output(text)
    got = ngspice.values(text, names)
    return {names[n]: v for n, v in got.items()}, problems


def simulate_dc(cell: Cell, netlist: Path, subckt: str, nodes: list, corner_name: str, rundir: Path) -> tuple:
    """(amps drawn from VPWR, [problems]) at one corner."""
    text = ngspice.run(dc_deck(cell, netlist, subckt, nodes, corner_name), rundir, "dc")
    problems = check_output(text)
    return ngspice.values(text, ["cc_i_vpwr"])["cc_i_vpwr"], problems


def verilog_check(cell: Cell, seq: list, rundir: Path) -> list:
    """Run the cell's .v model with iverilog over seq (each vector held one window); return mismatches."""
    model = cell.file(".v")
    if not model.is_file():
        raise ToolError(f"Verilog model missing: {model}")
    w = float(specmod.spec()["bench"]["vector_window_ns"])
    decl, conns = [], []
    for p in cell.pins:
        net = f"cc_{p.name.lower()}"
        if p.use == "power":
            decl.append(f"  supply1 {net};")
        elif p.use == "ground":
            decl.append(f"  supply0 {net};")
        elif p.direction == "input":
            decl.append(f"  reg {net};")
        else:
            decl.append(f"  wire {net};")
        conns.append(f".{p.name}({net})")
    body = []
    for k, vec in enumerate(seq):
        body += [f"    cc_{i.lower()} = 1'b{vec[i]};" for i in cell.inputs]
        body.append(f"    #{w:g};")
        body += [f'    $display("CCV {k} {o} %b", cc_{o.lower()});' for o in cell.outputs]
    tb = "\n".join(["`timescale 1ns/1ps", "module cc_tb;", *decl,
                    f"  {cell.name} dut ({', '.join(conns)});", "  initial begin", *body,
                    "    $finish;", "  end", "endmodule", ""])
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "tb.v").write_text(tb)
    tools.run(["iverilog", "-g2005", "-gspecify", "-o", "tb.vvp", "tb.v", str(model)], rundir,
              "iverilog.log", check=True)
    p = tools.run(["vvp", "-n", "tb.vvp"], rundir, "vvp.log", check=True)
    got = {}
    for line in p.stdout.splitlines():
        m = re.fullmatch(r"CCV (\d+) (\S+) (\S+)", line.strip())
        if m:
            got.setdefault((int(m.group(1)), m.group(2)), []).append(m.group(3))
    bad = []
    for key, exp in sorted(expected_levels(cell, seq).items()):
        vals = got.get(key, [])
        if vals != [str(exp)]:
            bad.append(f"vector {vector_text(seq[key[0]])}: Verilog {key[1]}={'/'.join(vals) or 'missing'}, "
                       f"Liberty function {exp}")
    return bad


def _guard(fn, *args):
    """Run fn in a worker; a ToolError (or any crash) becomes its message."""
    t0 = time.time()
    try:
        return fn(*args), None, time.time() - t0
    except ToolError as e:
        return None, str(e), time.time() - t0
    except Exception as e:  # a crash is a failure, never a pass
        return None, f"{type(e).__name__}: {e}", time.time() - t0


@dataclass
class _Job:
    cell: Cell
    netlist: Path = None
    kind: str = ""
    subckt: str = ""
    nodes: list = None
    seq: list = None
    error: str = ""
    verilog: list = None
    futures: dict = field(default_factory=dict)


def _prepare(ctx, cell: Cell) -> _Job:
    job = _Job(cell)
    try:
        ngspice.models()                      # the kit (PDK) and its model library
        tools.need(ngspice.NGSPICE)
        job.netlist, job.kind = netlist_for(ctx.build, cell)
        job.subckt, ports = ngspice.subckt_ports(job.netlist, cell.name)
        job.nodes = bind(cell, ports)
        if cell.kind == "logic":
            if not cell.outputs or set(cell.function) != set(cell.outputs):
                raise ToolError(f"{cell.name}: a logic cell needs outputs and one function per output "
                                f"(outputs {cell.outputs}, functions for {sorted(cell.function)})")
            job.seq = sequence(cell)
            job.verilog = verilog_check(cell, job.seq, ctx.cell_dir(cell) / "sim" / "verilog")
        elif cell.kind == "tie":                  # the DC test under load (carecomp.sim.tie)
            from . import tie
            tie.expected(cell)
            tie.load_current_a()
            job.seq = [{}]
            job.verilog = verilog_check(cell, job.seq, ctx.cell_dir(cell) / "sim" / "verilog")
        elif cell.kind not in ("tap", "fill"):
            raise ToolError(f"{cell.name}: unknown kind {cell.kind!r}")
    except ToolError as e:
        job.error = str(e)
    return job


def _corner_judgements(job: _Job, corner_names: list, figs: dict) -> tuple:
    """({corner: LevelJudgement | None}, [reasons]) of the finished runs at corner_names; each
    corner's worst sample goes into figs."""
    cell = job.cell
    margin = specmod.tol("output_margin_frac")
    expected = expected_levels(cell, job.seq)
    reasons, judgements = [], {}
    for c in corner_names:
        res, err, secs = job.futures[c].result()
        figs[f"{c}_seconds"] = round(secs, 1)
        if err:
            judgements[c] = None
            reasons.append(f"{c}: could not simulate: {err}")
            continue
        samples, problems = res
        reasons += [f"{c}: {p}" for p in problems]
        j = judge_levels(samples, expected, float(ngspice.corner(c)["vdd"]), margin,
                         {k: vector_text(v) for k, v in enumerate(job.seq)})
        judgements[c] = j
        if j.worst_key is not None:
            figs[f"{c}_worst_margin_v"] = round(j.worst_margin_v, 6)
            figs[f"{c}_worst_level_v"] = round(j.worst_level_v, 6)
            figs[f"{c}_worst_output"] = j.worst_key[1]
            figs[f"{c}_worst_vector"] = vector_text(job.seq[j.worst_key[0]])
            figs[f"{c}_worst_window"] = j.worst_key[0]
        reasons += [f"{c}: {f}" for f in j.failures[:8]]
        if len(j.failures) > 8:
            reasons.append(f"{c}: {len(j.failures) - 8} more failing samples")
    return judgements, reasons


def _logic_verdict(job: _Job, corner_names: list, rundir: Path) -> Verdict:
    cell = job.cell
    margin = specmod.tol("output_margin_frac")
    figs = {"netlist": job.kind, "netlist_file": str(job.netlist), "vectors": len(list(cell.vectors())),
            "windows": len(job.seq), "margin_frac": margin}
    judgements, reasons = _corner_judgements(job, corner_names, figs)
    passed, wc, wj = judge_corners(judgements)
    passed = passed and not reasons
    if wj is not None:
        figs["worst_corner"] = wc
        figs["worst_margin_v"] = round(wj.worst_margin_v, 6)
    if job.verilog:
        passed = False
        reasons += [f"Verilog model: {m}" for m in job.verilog[:8]]
    figs["verilog"] = "mismatch" if job.verilog else "match"
    return Verdict(STEP, cell.name, passed, figs, str(rundir), reasons)


def function_subject(cell: Cell) -> str:
    return f"{cell.name}.function_corners"


def _function_verdict(job: _Job, fnames: list, rundir: Path) -> Verdict:
    """The functional check at the function-only corners (docs/spec.yaml function_corners): its
    own subject, naming the worst corner, its margin and every failing corner."""
    cell = job.cell
    margin = specmod.tol("output_margin_frac")
    figs = {"netlist": job.kind, "netlist_file": str(job.netlist), "corners": ",".join(fnames),
            "windows": len(job.seq), "margin_frac": margin}
    judgements, reasons = _corner_judgements(job, fnames, figs)
    fj = judge_function_corners(judgements, fnames)
    if fj.worst_corner is not None:
        figs["worst_corner"] = fj.worst_corner
        figs["worst_margin_v"] = round(fj.worst_margin_v, 6)
    figs["failing_corners"] = ",".join(fj.failing) or "none"
    if not fj.passed and not reasons:
        reasons += fj.failures or ["the function-only corners were not judged"]
    reasons += [f for f in fj.failures if f.startswith("results of corners")]
    if fj.failing:
        reasons.insert(0, f"failing corners: {', '.join(fj.failing)}")
    return Verdict(STEP, function_subject(cell), fj.passed and not reasons, figs, str(rundir),
                   list(dict.fromkeys(reasons)))


def _dc_verdict(job: _Job, corner_names: list, rundir: Path) -> Verdict:
    limit = specmod.tol("dc_current_max_a")
    figs = {"netlist": job.kind, "netlist_file": str(job.netlist), "limit_a": limit,
            "devices": count_devices(job.netlist)}
    currents, reasons = {}, []
    for c in corner_names:
        res, err, secs = job.futures[c].result()
        figs[f"{c}_seconds"] = round(secs, 1)
        if err:
            reasons.append(f"{c}: could not simulate: {err}")
        else:
            val, problems = res
            reasons += [f"{c}: {p}" for p in problems]
            currents[c] = val + 0.0           # + 0.0: no negative zero in the figures
            figs[f"{c}_current_a"] = float(f"{val + 0.0:.4g}")
    j = judge_dc(currents, limit, corner_names)
    if j.worst_corner is not None:
        figs["worst_corner"] = j.worst_corner
        figs["worst_current_a"] = float(f"{j.worst_current_a:.4g}")
    reasons += j.failures
    return Verdict(STEP, job.cell.name, j.passed and not reasons, figs, str(rundir),
                   list(dict.fromkeys(reasons)))


def run(ctx) -> list:
    corner_names = list(specmod.corners())
    fnames = list(ngspice.function_corners())
    jobs = [_prepare(ctx, c) for c in ctx.cells]
    with ThreadPoolExecutor(max_workers=max(1, int(ctx.jobs))) as pool:
        for job in jobs:
            if job.error:
                continue
            for c in corner_names + (fnames if job.cell.kind == "logic" else []):
                rundir = ctx.cell_dir(job.cell) / "sim" / c
                if job.cell.kind == "logic":
                    job.futures[c] = pool.submit(_guard, simulate_levels, job.cell, job.netlist, job.subckt,
                                                 job.nodes, c, job.seq, rundir)
                elif job.cell.kind == "tie":
                    from . import tie
                    job.futures[c] = pool.submit(_guard, tie.simulate, job.cell, job.netlist, job.subckt,
                                                 job.nodes, c, rundir)
                else:
                    job.futures[c] = pool.submit(_guard, simulate_dc, job.cell, job.netlist, job.subckt,
                                                 job.nodes, c, rundir)
        verdicts = []
        for job in jobs:
            rundir = ctx.cell_dir(job.cell) / "sim"
            if job.error:
                verdicts.append(fail(STEP, job.cell.name, job.error, str(rundir)))
                if job.cell.kind == "logic":
                    verdicts.append(fail(STEP, function_subject(job.cell), job.error, str(rundir)))
            elif job.cell.kind == "logic":
                verdicts.append(_logic_verdict(job, corner_names, rundir))
                verdicts.append(_function_verdict(job, fnames, rundir))
            elif job.cell.kind == "tie":
                from . import tie
                verdicts.append(tie.verdict(job, corner_names, rundir))
            else:
                verdicts.append(_dc_verdict(job, corner_names, rundir))
    return verdicts
