"""The separate bench of the Liberty gate: fresh ngspice runs, one deck per point, no .control.

Each deck loads the models itself, drives the input with a PWL ramp (rise, hold, fall) and reads
its figures from `.meas` lines:
  * delay deck (per cell, corner, point, arc group): the 50 % crossing times of input and output,
    the 20/80 % crossing times of the output, the VPWR energy and the load energy (a B source
    v(out) * i(load meter)) over each half. The timing sense is read from which input edge the
    output's rising crossing follows, not from the cell's function.
  * capacitance deck (per cell, corner, input pin): charge into the pin over each ramp / vdd.
  * leakage deck (per cell, corner, input state): a one-step .dc with DC inputs; VPWR current.
The points are the bench point of docs/spec.yaml (bench.input_slew_ns / bench.load_pf) and the
far corner of the table (largest slew, largest load); both must be index points of the table.
"""
from __future__ import annotations

from pathlib import Path

from .. import spec as specmod
from ..cells import Cell
from ..tech import ToolError
from . import bench as B

MEAS_DELAY = ("t_ir", "t_if", "t_or", "t_of", "t_or_lo", "t_or_hi", "t_of_hi", "t_of_lo",
              "q_h1", "q_h2", "el_h1", "el_h2", "v_h0", "v_h1", "v_h2")
MEAS_CAP = ("qin_r", "qin_f")
MEAS_LEAK = ("ivdd",)


def bench_points() -> list:
    """[(slew_ns, load_pf), ...]: the bench point, then the table's far corner."""
    b = specmod.spec()["bench"]
    conv = B.lib_conventions()
    pts = [(float(b["input_slew_ns"]), float(b["load_pf"])), (conv["slews"][-1], conv["loads"][-1])]
    for s, c in pts:
        if not any(abs(s - x) < 1e-12 for x in conv["slews"]) or not any(abs(c - x) < 1e-12 for x in conv["loads"]):
            raise ToolError(f"bench point {s} ns / {c} pF is not an index point of the Liberty tables")
    return pts


def point_name(p) -> str:
    return f"{p[0]:g}ns_{p[1]:g}pF"


def bench_arc(cell: Cell) -> list:
    """The arc the bench re-simulates: the first output's first input, every group of it."""
    gs = B.arc_groups(cell)
    if not gs:
        raise ToolError(f"{cell.name}: the function gives no timing arc")
    first = (gs[0].related, gs[0].pin)
    return [g for g in gs if (g.related, g.pin) == first]


RAILS = {"VPWR": B.SUPPLY_NODE, "VPB": B.SUPPLY_NODE, "VGND": "0", "VNB": "0"}


def _head(title: str, cor, net: Path, cell: Cell) -> list:
    """The first lines of a separate-bench deck, written with the sim step's ngspice module (its
    own model line, temperature and .subckt reading), not with the characteriser's deck_head, so
    that a fault in one shows as a difference against the other."""
    from ..sim import ngspice as NG
    _, ports = NG.subckt_ports(net, cell.name)
    unknown = [p for p in ports if p not in RAILS and p not in cell.pin_names]
    missing = [p for p in cell.pin_names if p not in RAILS and p not in ports]
    if unknown or missing:
        raise ToolError(f"{cell.name}: extracted ports {ports} against cell.yaml pins {cell.pin_names}: "
                        f"unknown {unknown}, missing {missing}")
    nodes = " ".join(RAILS.get(p, B.signal_node(p)) for p in ports)
    return NG.header(cor.name, title).splitlines() + [
        f".include {net}",
        f"V{B.SUPPLY_NODE} {B.SUPPLY_NODE} 0 {cor.vdd:g}",
        f"Xdut {nodes} {cell.name}",
    ]


def ramp_from_spec(slew_ns: float) -> float:
    """0-100 % time of the input ramp for a 20-80 % slew, from the specification's own pair
    (bench.input_ramp_ns for bench.input_slew_ns), not from carecomp.char.bench.ramp_ns: an error
    in the characterisation's conversion then shows as a delay difference at this gate."""
    b = specmod.spec()["bench"]
    return slew_ns * float(b["input_ramp_ns"]) / float(b["input_slew_ns"])


def _pwl(vdd: float, td: float, ramp: float, tf: float) -> str:
    f = B.fmt
    return (f"PWL(0 0 {f(td)}n 0 {f(td + ramp)}n {f(vdd)} {f(tf)}n {f(vdd)} "
            f"{f(tf + ramp)}n 0)")


def delay_deck(cell: Cell, cor, net: Path, g, point) -> str:
    slew, load = point
    w = B.point_window(slew, load)
    f = B.fmt
    vdd = cor.vdd
    conv = B.lib_conventions()
    vh = vdd * conv["delay_pct"] / 100
    lo = vdd * conv["slew_lo_pct"] / 100
    hi = vdd * conv["slew_hi_pct"] / 100
    vin, vout = B.signal_node(g.related), B.signal_node(g.pin)
    L = _head(f"separate bench: {cell.name} {g.key} at {slew} ns / {load} pF, corner {cor.name}", cor, net, cell)
    L.append(f"Vdrv {vin} 0 {_pwl(vdd, w['td'], ramp_from_spec(slew), w['tf'])}")
    for s, v in sorted(g.side.items()):
        L.append(f"Vfix_{s.lower()} {B.signal_node(s)} 0 DC {f(vdd * v)}")
    for o in cell.outputs:
        if o != g.pin:
            L.append(f"Cx_{o.lower()} {B.signal_node(o)} 0 {f(conv['loads'][0])}p")
    L.append(f"Vmeter {vout} nload 0")
    L.append(f"Cload nload 0 {f(load)}p")
    L.append(f"Bpload pload 0 V=v({vout})*i(Vmeter)")
    L.append(f".tran 1p {f(w['tend'])}n 0 {f(w['tmax'])}n")
    h1, h2 = (w["td"], w["tmid"]), (w["tmid"], w["tstop"])
    L += [
        f".meas tran t_ir WHEN v({vin})={f(vh)} RISE=1",
        f".meas tran t_if WHEN v({vin})={f(vh)} FALL=1",
        f".meas tran t_or WHEN v({vout})={f(vh)} RISE=1",
        f".meas tran t_of WHEN v({vout})={f(vh)} FALL=1",
        f".meas tran t_or_lo WHEN v({vout})={f(lo)} RISE=1",
        f".meas tran t_or_hi WHEN v({vout})={f(hi)} RISE=1",
        f".meas tran t_of_hi WHEN v({vout})={f(hi)} FALL=1",
        f".meas tran t_of_lo WHEN v({vout})={f(lo)} FALL=1",
        f".meas tran q_h1 INTEG i(V{B.SUPPLY_NODE}) FROM={f(h1[0])}n TO={f(h1[1])}n",
        f".meas tran q_h2 INTEG i(V{B.SUPPLY_NODE}) FROM={f(h2[0])}n TO={f(h2[1])}n",
        f".meas tran el_h1 INTEG v(pload) FROM={f(h1[0])}n TO={f(h1[1])}n",
        f".meas tran el_h2 INTEG v(pload) FROM={f(h2[0])}n TO={f(h2[1])}n",
        f".meas tran v_h0 FIND v({vout}) AT={f(h1[0])}n",
        f".meas tran v_h1 FIND v({vout}) AT={f(h1[1])}n",
        f".meas tran v_h2 FIND v({vout}) AT={f(h2[1])}n",
        ".end", "",
    ]
    return "\n".join(L)


def cap_deck(cell: Cell, cor, net: Path, g) -> str:
    """Ramp-charge bench of one input pin at the bench slew into the bench load."""
    slew, load = bench_points()[0]
    w = B.point_window(slew, load)
    f = B.fmt
    vin = B.signal_node(g.related)
    L = _head(f"separate bench: input capacitance of {cell.name}.{g.related}, corner {cor.name}", cor, net, cell)
    L.append(f"Vpin {vin} 0 {_pwl(cor.vdd, w['td'], ramp_from_spec(slew), w['tf'])}")
    for s, v in sorted(g.side.items()):
        L.append(f"Vfix_{s.lower()} {B.signal_node(s)} 0 DC {f(cor.vdd * v)}")
    for o in cell.outputs:
        L.append(f"Cload_{o.lower()} {B.signal_node(o)} 0 {f(load)}p")
    L.append(f".tran 1p {f(w['tend'])}n 0 {f(w['tmax'])}n")
    L.append(f".meas tran qin_r INTEG i(Vpin) FROM={f(w['td'])}n TO={f(w['tmid'])}n")
    L.append(f".meas tran qin_f INTEG i(Vpin) FROM={f(w['tmid'])}n TO={f(w['tstop'])}n")
    L += [".end", ""]
    return "\n".join(L)


def leak_deck(cell: Cell, cor, net: Path, state: dict) -> str:
    f = B.fmt
    L = _head(f"separate bench: leakage of {cell.name} at {B.when_of(state)}, corner {cor.name}", cor, net, cell)
    for i, v in state.items():
        L.append(f"Vfix_{i.lower()} {B.signal_node(i)} 0 DC {f(cor.vdd * v)}")
    L.append("Vsweep nsweep 0 DC 0")
    L.append(".dc Vsweep 0 1 1")
    L.append(f".meas dc ivdd FIND i(V{B.SUPPLY_NODE}) AT=0.5")
    L += [".end", ""]
    return "\n".join(L)


# ------------------------------------------------------------------------------------ parsing

def meas_values(text: str, names, where: str) -> dict:
    """name = value lines of a batch run's .meas; every name must be there."""
    vals = {}
    for ln in text.splitlines():
        m = B._MEAS.match(ln)
        if m:
            vals[m.group(1).lower()] = float(m.group(2))
    B.require(vals, names, where)
    return vals


def delay_values(v: dict, cor, load_pf: float, where: str) -> dict:
    """Table entries from one delay deck, with the sense read from the crossing order."""
    vdd = cor.vdd
    if v["t_or"] > v["t_ir"] and v["t_or"] < v["t_if"] and v["t_of"] > v["t_if"]:
        sense = "positive_unate"
        d_rise, d_fall = v["t_or"] - v["t_ir"], v["t_of"] - v["t_if"]
        e_rise, e_fall = v["q_h1"], v["q_h2"]
        el_rise = v["el_h1"]
    elif v["t_of"] > v["t_ir"] and v["t_of"] < v["t_if"] and v["t_or"] > v["t_if"]:
        sense = "negative_unate"
        d_rise, d_fall = v["t_or"] - v["t_if"], v["t_of"] - v["t_ir"]
        e_rise, e_fall = v["q_h2"], v["q_h1"]
        el_rise = v["el_h2"]
    else:
        raise ToolError(f"{where}: the output crossings do not follow the input edges "
                        f"(in {v['t_ir']:.4g}/{v['t_if']:.4g} s, out rise {v['t_or']:.4g} fall {v['t_of']:.4g} s)")
    lo, hi = B.SETTLE_FRAC * vdd, (1 - B.SETTLE_FRAC) * vdd
    for k in ("v_h0", "v_h1", "v_h2"):
        if lo < v[k] < hi:
            raise ToolError(f"{where}: output at {v[k]:.4g} V at a window end (not settled)")
    e_load = abs(el_rise) * 1e12        # the load's energy on the rising output, measured
    return {
        "sense": sense,
        "cell_rise": d_rise * 1e9, "cell_fall": d_fall * 1e9,
        "rise_transition": (v["t_or_hi"] - v["t_or_lo"]) * 1e9,
        "fall_transition": (v["t_of_lo"] - v["t_of_hi"]) * 1e9,
        "rise_power": -vdd * e_rise * 1e12 - e_load,
        "fall_power": -vdd * e_fall * 1e12 - e_load,
        "load_energy_pj": e_load,
    }


# ------------------------------------------------------------------------------------ jobs

def jobs(build: Path, cell: Cell, cors: list, rundir: Path) -> list:
    net = B.cell_netlist(build, cell)
    out = []
    pts = bench_points()
    arc = bench_arc(cell)
    for cor in cors:
        for p in pts:
            for g in arc:
                out.append(B.Job(rundir / f"resim_{cor.name}_{point_name(p)}_{g.key}",
                                 delay_deck(cell, cor, net, g, p), tag=("delay", cell.folder, cor.name, p, g.key)))
        done = set()
        for g in B.arc_groups(cell):
            if g.related in done:
                continue
            done.add(g.related)
            out.append(B.Job(rundir / f"resim_{cor.name}_cap_{g.related}", cap_deck(cell, cor, net, g),
                             tag=("cap", cell.folder, cor.name, g.related)))
        for st in B.states(cell):
            w = B.when_of(st).replace("!", "n").replace("&", "_")
            out.append(B.Job(rundir / f"resim_{cor.name}_leak_{w}", leak_deck(cell, cor, net, st),
                             tag=("leak", cell.folder, cor.name, B.when_of(st))))
    return out


def worst_of(values: list) -> float:
    """The greatest of several values (the worst case over an arc's side-input vectors). Kept
    apart from liberty.greatest on purpose: the separate bench takes its own worst case, so a
    min taken for max in one shows against the other."""
    if not values:
        raise ToolError("no value to take the worst of")
    m = values[0]
    for v in values[1:]:
        if v > m:
            m = v
    return m


def collect(cell: Cell, cor, finished: list) -> dict:
    """{"arc": [related, pin], "points": {name: {entry: value, "sense": ...}}, "cap": {pin:
    {"rise", "fall"}}, "leakage": {when: nW}} for one cell and corner."""
    by = {j.tag: j for j in finished}
    arc = bench_arc(cell)
    res = {"arc": [arc[0].related, arc[0].pin], "points": {}, "cap": {}, "leakage": {}}
    for p in bench_points():
        per = []
        for g in arc:
            j = by[("delay", cell.folder, cor.name, p, g.key)]
            where = f"{cell.name} {cor.name} {g.key} at {point_name(p)}"
            if j.error:
                raise ToolError(f"{where}: {j.error}")
            per.append(delay_values(meas_values(j.result, MEAS_DELAY, where), cor, p[1], where))
        senses = {d["sense"] for d in per}
        merged = {k: worst_of([d[k] for d in per]) for k in per[0] if k != "sense"}
        merged["sense"] = senses.pop() if len(senses) == 1 else "non_unate"
        merged["slew_ns"], merged["load_pf"] = p
        res["points"][point_name(p)] = merged
    for (kind, folder, cn, *rest), j in by.items():
        if folder != cell.folder or cn != cor.name or kind == "delay":
            continue
        where = f"{cell.name} {cor.name} {kind} {rest[0]}"
        if j.error:
            raise ToolError(f"{where}: {j.error}")
        if kind == "cap":
            v = meas_values(j.result, MEAS_CAP, where)
            res["cap"][rest[0]] = {"rise": -v["qin_r"] / cor.vdd * 1e12, "fall": v["qin_f"] / cor.vdd * 1e12}
        elif kind == "leak":
            v = meas_values(j.result, MEAS_LEAK, where)
            res["leakage"][rest[0]] = -v["ivdd"] * cor.vdd * 1e9
    return res
