"""The Liberty gate's own ngspice decks: one process per (cell, corner, netlist, input), a
.control loop of runs, each writing its waveforms (`write`, ascii) for carecomp.char.check.measure.

Circuit: the extracted netlist bound by port name (VPWR and VPB on the supply rail, VGND and VNB
on ground, signals on dut_<pin>); a supply source vsup; each input driven by its own 5-point PWL
source vd_<pin> (held inputs get five equal levels); each output through a 0 V meter vm_<out>
into its load capacitor cl_<out>. Runs:
  edge  (related input, output, side state, point): the input rises at t1 and falls at t2 (times
        of plan.times), the output carries the point's load, other outputs the least load index;
  cap   (input, side state): the same ramp at the bench point, every output at the bench load; a
        pin that drives diffusion (cell.yaml diffusion_inputs) is driven instead through the library
        driver of docs/spec.yaml liberty.diffusion_pins (its source on the driver's input, a 0 V
        meter vq_<pin> from the driver's output to the pin), every output at its out_load_pf;
  The complement partner of the driven input (cell.yaml complement) ramps the other way on the
  same times, in edge and cap runs.
  leak  (input state): an operating point with every input held, gmin set to docs/spec.yaml liberty.leakage_gmin_s.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ... import spec as specmod
from ...cells import Cell
from ...sim import ngspice as NG
from ...tech import ToolError
from . import plan as P

RAIL = "rail_vdd"
BIND = {"VPWR": RAIL, "VPB": RAIL, "VGND": "0", "VNB": "0"}   # the one rule shared with the characteriser


def gmin_leak_s() -> float:
    """ngspice gmin of the leakage operating points: docs/spec.yaml liberty.leakage_gmin_s, small
    enough not to move a leakage figure of a few pW (ngspice's default 1e-12 S adds ~6.5 pW)."""
    return float(specmod.spec()["liberty"]["leakage_gmin_s"])


def node(pin: str) -> str:
    return f"dut_{pin.lower()}"


def num(x: float) -> str:
    return repr(float(x))


@dataclass
class Run:
    kind: str                 # edge | cap | leak
    state: dict               # side state (edge, cap) or the whole input state (leak)
    rel: str = ""             # the driven input (edge, cap)
    out: str = ""             # the output under test (edge)
    point: tuple = ()         # (slew ns, load pF)

    @property
    def label(self) -> str:
        where = f" at {P.point_name(self.point)}" if self.point else ""
        arc = f"{self.rel}->{self.out}" if self.out else self.rel
        return f"{self.kind} {arc} state {P.state_key(self.state)}{where}"


@dataclass
class Job:
    cell: Cell
    corner: P.Corner
    netlist: Path
    rundir: Path
    runs: list
    tag: tuple
    deck: str = ""
    result: dict = field(default_factory=dict)
    error: str = ""
    driver: tuple = ()        # (driver Cell, its netlist) when the deck drives diffusion pins through it

    @property
    def driven(self) -> list:
        """The inputs driven through the library driver in this deck."""
        return [p for p in self.cell.inputs if p in self.cell.diffusion_inputs] if self.driver else []


def binding(cell: Cell, net: Path) -> str:
    """The X line of the DUT, ports bound by name."""
    _, ports = NG.subckt_ports(net, cell.name)
    signals = [p.name for p in cell.pins if p.is_signal]
    bad = [p for p in ports if p not in BIND and p not in signals]
    missing = [p for p in cell.pin_names if p not in ports]
    if bad or missing:
        raise ToolError(f"{cell.name}: .subckt ports {ports} in {Path(net).name} against cell.yaml pins "
                        f"{cell.pin_names}: not pins {bad}, missing {missing}")
    return "xdut " + " ".join(BIND.get(p, node(p)) for p in ports) + f" {cell.name}"


def pwl(levels: tuple, tm: dict) -> str:
    """Five points: level a until t1, ramp to b, hold until t2, ramp back to a."""
    a, b = levels
    t1, t2, r = tm["t1"], tm["t2"], tm["ramp"]
    pts = [(0.0, a), (t1, a), (t1 + r, b), (t2, b), (t2 + r, a)]
    return " ".join(f"{num(t)}n {num(v)}" for t, v in pts)


def run_lines(cell: Cell, cor: P.Corner, r: Run, k: int, least_load: float, driven: tuple = ()) -> list:
    vdd = cor.vdd
    slew, load = r.point if r.point else (P.points()[0])
    tm = P.times(slew, load)
    comp = P.partner(cell, r.rel) if r.kind != "leak" else None
    L = [f"* run {k}: {r.label}"]
    for p in cell.inputs:
        if r.kind != "leak" and p == r.rel:
            lv = (0.0, vdd)
        elif p == comp:
            lv = (vdd, 0.0)
        else:
            lv = (vdd * r.state[p],) * 2
        L.append(f"alter @vd_{p.lower()}[pwl] = [ {pwl(lv, tm)} ]")
    if r.kind == "leak":
        L += [f"option gmin={gmin_leak_s()!r}", "op", f"write w{k}.raw i(vsup)", "destroy all"]
        return L
    via = r.kind == "cap" and r.rel in driven
    if via:
        load = P.diffusion_driver()[1]
    for o in cell.outputs:
        c = load if (r.kind == "cap" or o == r.out) else least_load
        L.append(f"alter cl_{o.lower()} = {num(c)}p")
    vecs = [f"v({node(r.rel)})", f"i(vq_{r.rel.lower()})" if via else f"i(vd_{r.rel.lower()})", "i(vsup)"]
    if r.kind == "edge":
        vecs += [f"v({node(r.out)})", f"i(vm_{r.out.lower()})"]
    L += [f"tran 1p {num(tm['tstop'])}n 0 {num(P.tran_step_ns(slew))}n",
          f"write w{k}.raw " + " ".join(vecs), "destroy all"]
    return L


def driver_binding(drv: Cell, net: Path, pin: str) -> str:
    """The X line of the library driver of a diffusion-driving pin: input on drv_<pin>, output on
    dq_<pin> (the meter vq_<pin> leads from there to the pin)."""
    _, ports = NG.subckt_ports(net, drv.name)
    if sorted(ports) != sorted(drv.pin_names) or len(drv.inputs) != 1 or len(drv.outputs) != 1:
        raise ToolError(f"driver {drv.name}: ports {ports} of {Path(net).name} are not its pins {drv.pin_names}")
    io = {drv.inputs[0]: f"drv_{pin.lower()}", drv.outputs[0]: f"dq_{pin.lower()}"}
    return f"xdrv_{pin.lower()} " + " ".join(BIND.get(p) or io[p] for p in ports) + f" {drv.name}"


def deck(cell: Cell, cor: P.Corner, net: Path, runs: list, title: str, driver: tuple = ()) -> str:
    loads = P.indices()[1]
    driven = [p for p in cell.inputs if p in cell.diffusion_inputs] if driver else []
    L = [f"* carecomp Liberty check bench: {title}",
         f".lib {NG.models()} {cor.section}",
         f".temp {num(cor.temp_c)}",
         f".include {Path(net).resolve()}"]
    if driven:
        L.append(f".include {Path(driver[1]).resolve()}")
    L += [".options method=gear",
          f"vsup {RAIL} 0 {num(cor.vdd)}",
          binding(cell, net)]
    idle = {"t1": 1.0, "t2": 2.0, "ramp": 0.1}
    for p in cell.inputs:
        if p in driven:
            L.append(f"vd_{p.lower()} drv_{p.lower()} 0 PWL({pwl((0.0, 0.0), idle)})")
            L.append(driver_binding(driver[0], driver[1], p))
            L.append(f"vq_{p.lower()} dq_{p.lower()} {node(p)} 0")
        else:
            L.append(f"vd_{p.lower()} {node(p)} 0 PWL({pwl((0.0, 0.0), idle)})")
    for o in cell.outputs:
        L.append(f"vm_{o.lower()} {node(o)} nl_{o.lower()} 0")
        L.append(f"cl_{o.lower()} nl_{o.lower()} 0 {num(min(loads))}p")
    L += [".control", "set filetype=ascii"]
    # every transient first, the operating points (with their small gmin) last
    for k, r in sorted(enumerate(runs), key=lambda kr: kr[1].kind == "leak"):
        L += run_lines(cell, cor, r, k, min(loads), tuple(driven))
    L += ["echo \"CHECK-BENCH-END\"", "quit", ".endc", ".end", ""]
    return "\n".join(L)


def netlists(build: Path, cell: Cell) -> tuple:
    """(netlist of the timing, power and leakage runs, netlist of the capacitance runs), as
    carecomp.lvs.extract.figure_netlist names them."""
    from ...lvs.extract import figure_netlist
    rc = figure_netlist(build, cell, "delay")[0]
    for fig in ("transition", "power", "leakage"):
        if figure_netlist(build, cell, fig)[0] != rc:
            raise ToolError(f"{fig} is not read from the delay's netlist; this bench runs them together")
    return rc, figure_netlist(build, cell, "capacitance")[0]


def driver_of(build: Path, cell: Cell, driver_net: Path | None = None) -> tuple:
    """(driver Cell, its netlist) for a cell with diffusion inputs (docs/spec.yaml
    liberty.diffusion_pins.driver, its R+C extraction in the build unless driver_net is given);
    () for a cell without."""
    if not cell.diffusion_inputs:
        return ()
    from ... import CELLS_DIR
    from ...cells import load
    from ...lvs.extract import figure_netlist
    folder = P.diffusion_driver()[0]
    try:
        drv = load(folder, CELLS_DIR)
    except FileNotFoundError as e:
        raise ToolError(f"diffusion-pin driver: {e}") from None
    if len(drv.inputs) != 1 or len(drv.outputs) != 1 or \
            [drv.evaluate({drv.inputs[0]: v})[drv.outputs[0]] for v in (0, 1)] != [0, 1]:
        raise ToolError(f"diffusion-pin driver {drv.name} is not a one-input buffer")
    return drv, Path(driver_net) if driver_net else figure_netlist(build, drv, "delay")[0]


def plan_jobs(build: Path, cell: Cell, cors: list, rundir: Path, nets: tuple | None = None,
              driver_net: Path | None = None) -> list:
    """The jobs of one cell: per corner, one per input on the R+C netlist (its arcs at both
    points; the first also the leakage states) and one on the C-only netlist (input capacitance).
    nets: (timing netlist, capacitance netlist) instead of the build's (a stand-in cell);
    driver_net: the diffusion-pin driver's netlist instead of the build's."""
    rc, pex = nets or netlists(build, cell)
    drv = driver_of(build, cell, driver_net)
    pts = P.points()
    arcs = P.arcs(cell)
    jobs = []
    for cor in cors:
        for n, pin in enumerate(cell.inputs):
            runs = [Run("edge", s, rel, out, p) for rel, out, sts in arcs if rel == pin for p in pts for s in sts]
            if n == 0:
                runs += [Run("leak", s) for s in P.input_states(cell)]
            if runs:
                jobs.append(Job(cell, cor, rc, rundir / f"check_{cor.name}_rc_{pin}", runs, ("rc", cor.name, pin)))
        if not cell.inputs:                # a tie cell: its one static state's leakage, nothing to ramp
            jobs.append(Job(cell, cor, rc, rundir / f"check_{cor.name}_rc", [Run("leak", {})], ("rc", cor.name)))
            continue
        runs = [Run("cap", s, pin, point=pts[0]) for pin in cell.inputs for s in P.pin_states(cell, pin)]
        jobs.append(Job(cell, cor, pex, rundir / f"check_{cor.name}_pex", runs, ("pex", cor.name), driver=drv))
    for j in jobs:
        j.deck = deck(cell, j.corner, j.netlist, j.runs, f"{cell.name} corner {j.corner.name} {j.tag[0]} netlist "
                      f"{Path(j.netlist).name}", j.driver)
    return jobs
