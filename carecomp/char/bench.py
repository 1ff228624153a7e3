"""Batched ngspice characterisation benches (the Liberty step's simulations).

One ngspice process per (cell, corner, arc group) loads the kit models once and then runs every
table point of docs/spec.yaml liberty (index_1 input slew x index_2 load) in its .control block:
alter the input ramp and the load, tran, meas, echo, destroy. An arc group is one input -> output
arc under one side-input state that sensitises it: every such state gets its own group, and the
Liberty writer keeps the worst (greatest) value over the groups of an arc. The first arc group's
process then sets gmin to docs/spec.yaml liberty.leakage_gmin_s, holds the inputs at each static
state and runs an .op (leakage). One more process per (cell, corner) measures the input
capacitance: a ramp of the bench transition into the bench load on every output, per input pin and
sensitising side state, the charge into the pin divided by vdd. Each process runs with one thread
(.spiceinit from carecomp.tools.spiceinit); carecomp.char.sweep runs up to ctx.jobs processes
in parallel and collects the tables.

Netlists (carecomp.lvs.extract.figure_netlist, FIGURE_NETLIST): the capacitance runs read the
C-only extraction (pex), the arc and leakage runs the R+C one (rc). Magic's extresist moves the
coupling capacitors of a net it splits to the substrate while the net keeps them, so the R+C
netlist counts a pin's coupling capacitance twice; its resistors are what the delays need.

Conventions (docs/spec.yaml liberty): delay from the input's 50 % crossing to the output's 50 %
crossing; transition 20-80 %; an input slew S of the table is a linear ramp whose 0-100 % time is
S / 0.6 (slew_upper_pct - slew_lower_pct). Units in the results: ns, pF, pJ (energy), nW.

A .meas that fails (ngspice prints "failed" and exits 0 all the same), a missing result, a
point whose output does not settle to its rail, or an output that moves the other way than the
cell's function says raises carecomp.tech.ToolError: never a pass or a zero.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import spec as specmod
from ..cells import Cell
from ..tech import ToolError, expand, pdk_dir

SUPPLY_NODE = "vpwr"          # VPWR and VPB (VPB = VPWR)
GROUND_NODE = "0"             # VGND and VNB (VNB = VGND)
POWER_PINS = {"VPWR": SUPPLY_NODE, "VPB": SUPPLY_NODE, "VGND": GROUND_NODE, "VNB": GROUND_NODE}
SETTLE_FRAC = specmod.tol("settle_frac")   # an output must end this near its rail (docs/spec.yaml)


# ----------------------------------------------------------------------------------- corners

@dataclass(frozen=True)
class Corner:
    name: str          # tt | ss
    models: str        # the section of the combined model library
    temp_c: float
    vdd: float
    libname: str       # carecomp_sc__tt_025C_1v80


def corners() -> list:
    from ..tech import library
    out = []
    for name, c in specmod.corners().items():
        out.append(Corner(name, str(c["models"]), float(c["temp_c"]), float(c["vdd"]),
                          f"{library()}__{c['liberty_suffix']}"))
    return out


def corner(name: str) -> Corner:
    for c in corners():
        if c.name == name:
            return c
    raise ToolError(f"no corner {name!r} in docs/spec.yaml")


def lib_conventions() -> dict:
    """The table indices and thresholds of docs/spec.yaml liberty."""
    L = specmod.spec()["liberty"]
    return {
        "slews": [float(x) for x in L["index_1_slew_ns"]],
        "loads": [float(x) for x in L["index_2_load_pf"]],
        "delay_pct": float(L["delay_threshold_pct"]),
        "slew_lo_pct": float(L["slew_lower_pct"]),
        "slew_hi_pct": float(L["slew_upper_pct"]),
        "gmin": float(L["leakage_gmin_s"]),
    }


def ramp_ns(slew_ns: float) -> float:
    """0-100 % time of the linear input ramp whose 20-80 % time is slew_ns."""
    c = lib_conventions()
    return slew_ns / ((c["slew_hi_pct"] - c["slew_lo_pct"]) / 100.0)


def settle_ns(load_pf: float) -> float:
    """Time given to an output after the input ramp ends (checked: the output must settle)."""
    return 1.0 + 30.0 * load_pf


def tmax_ns(ramp: float) -> float:
    """Largest internal time step: a tenth of the ramp, kept within 2-20 ps."""
    return min(0.02, max(0.002, ramp / 10.0))


def model_line(cor: Corner) -> str:
    pdk_dir()                                    # a missing kit (PDK=nokit) is a ToolError here
    lib = Path(expand(specmod.spec()["models"]))
    if not lib.is_file():
        raise ToolError(f"model library missing: {lib}")
    return f".lib {lib} {cor.models}"


# ----------------------------------------------------------------------------------- netlist

def cell_netlist(build: Path, cell: Cell, figure: str = "delay") -> Path:
    """The extracted netlist a Liberty figure is read from (carecomp.lvs.extract.figure_netlist:
    capacitance from the C-only extraction, delay, transition, power and leakage from the R+C
    one). The netlist must exist: there is no fallback to the other extraction."""
    from ..lvs.extract import figure_netlist
    return figure_netlist(build, cell, figure)[0]


def subckt_pins(netlist: Path, name: str) -> list:
    """The port names of `.subckt name ...` (continuation lines joined)."""
    lines = Path(netlist).read_text().splitlines()
    for i, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == name:
            ports = tok[2:]
            for nxt in lines[i + 1:]:
                if not nxt.startswith("+"):
                    break
                ports += nxt[1:].split()
            return [p for p in ports if "=" not in p]
    raise ToolError(f"no .subckt {name} in {netlist}")


def signal_node(pin: str) -> str:
    return f"p_{pin.lower()}"


def instance_line(cell: Cell, ports: list) -> str:
    """X line binding the netlist's ports by name: VPB=VPWR, VNB=VGND, signals p_<pin>."""
    known = set(cell.pin_names)
    nodes = []
    for p in ports:
        if p in POWER_PINS:
            nodes.append(POWER_PINS[p])
        elif p in known:
            nodes.append(signal_node(p))
        else:
            raise ToolError(f"{cell.name}: netlist port {p!r} is not a pin of cells/{cell.folder}/cell.yaml")
    missing = [p for p in cell.pin_names if p not in ports and p not in POWER_PINS]
    if missing:
        raise ToolError(f"{cell.name}: pins {missing} missing from the extracted .subckt line")
    return f"Xdut {' '.join(nodes)} {cell.name}"


def fmt(x: float) -> str:
    return f"{x:.6g}"


def deck_head(title: str, cor: Corner, netlist: Path, cell: Cell) -> list:
    ports = subckt_pins(netlist, cell.name)
    return [
        f"* {title}",
        model_line(cor),
        f".include {Path(netlist).resolve()}",
        f".temp {fmt(cor.temp_c)}",
        f"V{SUPPLY_NODE} {SUPPLY_NODE} 0 {fmt(cor.vdd)}",
        instance_line(cell, ports),
    ]


# ----------------------------------------------------------------------------------- arcs

@dataclass
class ArcGroup:
    """One timing arc under one side-input vector: related input -> output, with the direction
    (positive: the output follows the input) the cell's function gives under that vector."""
    cell: str
    related: str
    pin: str
    side: dict
    positive: bool

    @property
    def key(self) -> str:
        s = "".join(f"{k}{v}" for k, v in sorted(self.side.items()))
        return f"{self.related}_{self.pin}" + (f"_{s}" if s else "")


def sense_from_function(cell: Cell, related: str, pin: str) -> str | None:
    """positive_unate / negative_unate / non_unate from the truth table (None: no arc). A
    complement partner of `related` (cell.yaml complement) takes the inverse of it."""
    dirs = set()
    for side in side_vectors(cell, related):
        lo = cell.evaluate(cell.with_pin(side, related, 0))[pin]
        hi = cell.evaluate(cell.with_pin(side, related, 1))[pin]
        if lo != hi:
            dirs.add(hi == 1)
    if not dirs:
        return None
    if dirs == {True}:
        return "positive_unate"
    if dirs == {False}:
        return "negative_unate"
    return "non_unate"


def side_vectors(cell: Cell, related: str):
    """Every state of the inputs other than `related` and its complement partner, the other
    complement pins the inverse of theirs (cell.vectors' rule), in binary counting order."""
    skip = {related, cell.partner(related)}
    others = [i for i in cell.free_inputs if i not in skip]
    for bits in range(2 ** len(others)):
        free = {o: (bits >> (len(others) - 1 - k)) & 1 for k, o in enumerate(others)}
        full = cell.complete(free)
        yield {i: full[i] for i in cell.inputs if i in full and i not in skip}


def arc_groups(cell: Cell) -> list:
    """Per (input, output): one group for every side-input vector that sensitises the arc (binary
    counting order), with the direction the function gives under it. The Liberty table of the arc
    is the worst over all of them (carecomp.char.liberty.arc_tables). The complement partner of
    the input switches the other way on the same ramp."""
    out = []
    for pin in cell.outputs:
        for rel in cell.inputs:
            for side in side_vectors(cell, rel):
                lo = cell.evaluate(cell.with_pin(side, rel, 0))[pin]
                hi = cell.evaluate(cell.with_pin(side, rel, 1))[pin]
                if lo != hi:
                    out.append(ArcGroup(cell.name, rel, pin, dict(side), hi == 1))
    return out


def cap_groups(cell: Cell) -> list:
    """[(input, side vector)]: every input pin under every side vector that sensitises an arc from
    it to some output (each pair once, in arc_groups' order)."""
    out = []
    for g in arc_groups(cell):
        if (g.related, g.side) not in out:
            out.append((g.related, g.side))
    return out


def when_of(state: dict) -> str:
    """Liberty 'when' of an input state: A&!B."""
    return "&".join(k if v else f"!{k}" for k, v in state.items())


# ----------------------------------------------------------------------------------- arc deck

MEAS_ARC = ("v0", "v1", "v2", "d1", "d2", "t1", "t2", "q1", "q2")
MEAS_CAP = ("c1", "c2")


def point_window(slew_ns: float, load_pf: float, settle_min_ns: float = 0.0) -> dict:
    """Times (ns) of one table point: input rises at td, falls at tf; halves end at tmid, tstop."""
    r = ramp_ns(slew_ns)
    st = max(settle_ns(load_pf), settle_min_ns)
    td = 0.1
    tmid = td + r + st
    tf = tmid
    tstop = tf + r + st
    return {"ramp": r, "td": td, "tmid": tmid, "tf": tf, "tstop": tstop, "tend": tstop + 0.05,
            "tmax": tmax_ns(r)}


def edge_meas(name: str, sig_in: str, sig_out: str, in_rise: bool, out_rise: bool, td: float,
              vdd: float, conv: dict, t_from: float, t_to: float, prefix: str = "") -> list:
    """Meas lines (ngspice syntax, without the leading '.' when prefix='') for one input edge."""
    vh = vdd * conv["delay_pct"] / 100
    lo = vdd * conv["slew_lo_pct"] / 100
    hi = vdd * conv["slew_hi_pct"] / 100
    ie = "RISE" if in_rise else "FALL"
    oe = "RISE" if out_rise else "FALL"
    a, b = (lo, hi) if out_rise else (hi, lo)
    k = name
    TD = f"TD={fmt(td)}n"
    return [
        f"{prefix}meas tran d{k} TRIG v({sig_in}) VAL={fmt(vh)} {TD} {ie}=1 TARG v({sig_out}) VAL={fmt(vh)} {TD} {oe}=1",
        f"{prefix}meas tran t{k} TRIG v({sig_out}) VAL={fmt(a)} {TD} {oe}=1 TARG v({sig_out}) VAL={fmt(b)} {TD} {oe}=1",
        f"{prefix}meas tran q{k} INTEG i(V{SUPPLY_NODE}) FROM={fmt(t_from)}n TO={fmt(t_to)}n",
    ]


def arc_deck(cell: Cell, cor: Corner, netlist: Path, g: ArcGroup, slews: list, loads: list,
             leak: bool = False, settle_min_ns: float = 0.0) -> str:
    """The batched deck of one arc group: every table point in turn; with leak=True it then
    holds the inputs at each static state and runs an .op (the cell's leakage, same process)."""
    conv = lib_conventions()
    vin = signal_node(g.related)
    vout = signal_node(g.pin)
    L = deck_head(f"{cell.name} arc {g.key} corner {cor.name}: batched table sweep", cor, netlist, cell)
    L.append(f"Vin {vin} 0 PULSE(0 {fmt(cor.vdd)} 0.1n 0.1n 0.1n 1n 10n)")
    comp = cell.partner(g.related)          # switches the other way on the same ramp
    if comp is not None:
        L.append(f"Vinc {signal_node(comp)} 0 PULSE({fmt(cor.vdd)} 0 0.1n 0.1n 0.1n 1n 10n)")
    for s, v in sorted(g.side.items()):
        L.append(f"Vside_{s.lower()} {signal_node(s)} 0 DC {fmt(cor.vdd * v)}")
    for o in cell.outputs:
        if o != g.pin:
            L.append(f"Cl_{o.lower()} {signal_node(o)} 0 {fmt(loads[0])}p")
    L.append(f"Cl {vout} 0 1f")
    L.append(".control")
    o1 = g.positive          # output direction on the input's rising edge
    for i, s in enumerate(slews):
        for j, c in enumerate(loads):
            w = point_window(s, c, settle_min_ns)
            r = w["ramp"]
            L.append(f"alter @vin[pulse] = [ 0 {fmt(cor.vdd)} {fmt(w['td'])}n {fmt(r)}n {fmt(r)}n "
                     f"{fmt(w['tmid'] - w['td'] - r)}n {fmt(2 * w['tstop'])}n ]")
            if comp is not None:
                L.append(f"alter @vinc[pulse] = [ {fmt(cor.vdd)} 0 {fmt(w['td'])}n {fmt(r)}n {fmt(r)}n "
                         f"{fmt(w['tmid'] - w['td'] - r)}n {fmt(2 * w['tstop'])}n ]")
            L.append(f"alter cl = {fmt(c)}p")
            L.append(f"echo \"POINT {i} {j}\"")
            L.append(f"tran 1p {fmt(w['tend'])}n 0 {fmt(w['tmax'])}n")
            L += edge_meas("1", vin, vout, True, o1, 0.0, cor.vdd, conv, w["td"], w["tmid"])
            L += edge_meas("2", vin, vout, False, not o1, w["tmid"], cor.vdd, conv, w["tmid"], w["tstop"])
            L.append(f"meas tran v0 FIND v({vout}) AT={fmt(w['td'])}n")
            L.append(f"meas tran v1 FIND v({vout}) AT={fmt(w['tmid'])}n")
            L.append(f"meas tran v2 FIND v({vout}) AT={fmt(w['tstop'])}n")
            L.append("destroy all")
    if leak:
        L += leak_control(cell, cor, {g.related: "@vin[pulse]"} | {s: f"vside_{s.lower()}" for s in g.side}
                          | ({comp: "@vinc[pulse]"} if comp is not None else {}))
    L += ["echo \"END\"", "quit", ".endc", ".end", ""]
    return "\n".join(L)


def leak_control(cell: Cell, cor: Corner, sources: dict) -> list:
    """.control lines: gmin set to liberty.leakage_gmin_s (ngspice's default 1e-12 S across each
    junction adds picowatts to a cell's figure), then for each input state set every input's
    source, .op, print the VPWR current. sources maps an input to its source: a PULSE source (name
    starting '@', both levels set) or a DC source."""
    L = [f"option gmin={fmt(lib_conventions()['gmin'])}"]
    for k, st in enumerate(states(cell)):
        for i, v in st.items():
            lvl = fmt(cor.vdd * v)
            src = sources[i]
            if src.startswith("@"):
                L.append(f"alter {src} = [ {lvl} {lvl} 0.1n 0.1n 0.1n 1n 10n ]")
            else:
                L.append(f"alter {src} dc = {lvl}")
        L.append(f"echo \"STATE {k}\"")
        L.append("op")
        L.append(f"print v{SUPPLY_NODE}#branch")
        L.append("destroy all")
    return L


MARKERS = ("POINT", "STATE", "CAP")
_MEAS = re.compile(r"^\s*([A-Za-z_][\w#]*)\s*=\s*([-+0-9.eE]+|nan|inf)", re.I)


def parse_points(text: str, names, marker: str = "POINT") -> dict:
    """{(marker fields...): {name: value}} from ngspice output; every name in `names` must be
    there and finite (a failed .meas leaves its name out)."""
    out = {}
    cur = None
    for ln in text.splitlines():
        if ln.startswith(marker + " "):
            cur = tuple(ln.split()[1:])
            out[cur] = {}
            continue
        if any(ln.startswith(m + " ") for m in MARKERS):
            cur = None                           # another kind of block
            continue
        m = _MEAS.match(ln)
        if m and cur is not None:
            out[cur][m.group(1).lower()] = float(m.group(2))
    if "END" not in [ln.strip() for ln in text.splitlines()]:
        raise ToolError("ngspice did not reach the end of its .control block (crash or error)")
    for key, vals in out.items():
        require(vals, names, f"{marker} {' '.join(key)}")
    if not out:
        raise ToolError(f"no {marker} results in the ngspice output")
    return out


def require(vals: dict, names, where: str) -> None:
    miss = [n for n in names if n not in vals]
    bad = [n for n in names if n in vals and not math.isfinite(vals[n])]
    if miss or bad:
        raise ToolError(f"ngspice .meas failed at {where}: no result for {miss + bad}")


def failed_meas(text: str) -> list:
    return [ln.strip() for ln in text.splitlines() if "failed!" in ln or ln.startswith("Error: measure")]


def point_values(vals: dict, g: ArcGroup, cor: Corner, load_pf: float, where: str) -> dict:
    """Table entries of one point: delays and transitions (ns), internal energy (pJ, the kit's
    convention: energy from VPWR over the edge minus C_load * vdd^2 / 2), pin charge caps (pF)."""
    vdd = cor.vdd
    require(vals, ("v0", "v1", "v2"), f"{g.cell} {g.key} {where}")
    lo, hi = SETTLE_FRAC * vdd, (1 - SETTLE_FRAC) * vdd
    start_hi = not g.positive                    # the output's level before the input rises
    levels = [vals["v0"], vals["v1"], vals["v2"]]
    want = [start_hi, not start_hi, start_hi]
    for t, (v, h) in enumerate(zip(levels, want)):
        if not ((v >= hi) if h else (v <= lo)):
            seen_pos = (vals["v1"] > vdd / 2) and (vals["v0"] < vdd / 2)
            seen_neg = (vals["v1"] < vdd / 2) and (vals["v0"] > vdd / 2)
            if seen_pos or seen_neg:
                sim = "positive_unate" if seen_pos else "negative_unate"
                fun = "positive_unate" if g.positive else "negative_unate"
                if sim != fun:
                    raise ToolError(f"{g.cell} {g.key} {where}: the function gives {fun} but the "
                                    f"simulation moved the output as {sim}")
            raise ToolError(f"{g.cell} {g.key} {where}: output at {v:.4g} V at window end {t}, not "
                            f"within {SETTLE_FRAC:.0%} of the {'VPWR' if h else 'VGND'} rail (not settled)")
    require(vals, MEAS_ARC, f"{g.cell} {g.key} {where}")
    e_load = 0.5 * load_pf * vdd * vdd                      # pJ (pF * V^2)
    e1 = -vdd * vals["q1"] * 1e12 - e_load
    e2 = -vdd * vals["q2"] * 1e12 - e_load
    d1, d2 = vals["d1"] * 1e9, vals["d2"] * 1e9
    t1, t2 = vals["t1"] * 1e9, vals["t2"] * 1e9
    if g.positive:
        return dict(cell_rise=d1, rise_transition=t1, rise_power=e1, cell_fall=d2, fall_transition=t2, fall_power=e2)
    return dict(cell_fall=d1, fall_transition=t1, fall_power=e1, cell_rise=d2, rise_transition=t2, rise_power=e2)


# ----------------------------------------------------------------------------------- capacitance deck

def bench_point() -> tuple:
    """(slew ns, load pF) of docs/spec.yaml bench, at which the input capacitance is measured."""
    b = specmod.spec()["bench"]
    return float(b["input_slew_ns"]), float(b["load_pf"])


# ----------------------------------------------------------------------------------- leakage deck

def states(cell: Cell) -> list:
    return list(cell.vectors())


def leak_deck(cell: Cell, cor: Corner, netlist: Path) -> str:
    """Leakage alone (a cell with no timing arc): DC inputs, an .op per input state."""
    L = deck_head(f"{cell.name} leakage per input state, corner {cor.name}", cor, netlist, cell)
    for i in cell.inputs:
        L.append(f"Vin_{i.lower()} {signal_node(i)} 0 DC 0")
    L.append(".control")
    L += leak_control(cell, cor, {i: f"vin_{i.lower()}" for i in cell.inputs})
    L += ["echo \"END\"", "quit", ".endc", ".end", ""]
    return "\n".join(L)


def leak_values(text: str, cell: Cell, cor: Corner) -> dict:
    pts = parse_points(text, [f"v{SUPPLY_NODE}#branch"], marker="STATE")
    out = {}
    for k, st in enumerate(states(cell)):
        if (str(k),) not in pts:
            raise ToolError(f"{cell.name}: no leakage result for state {when_of(st)}")
        i = pts[(str(k),)][f"v{SUPPLY_NODE}#branch"]
        out[when_of(st)] = -i * cor.vdd * 1e9                # nW
    return out


# ----------------------------------------------------------------------------------- capacitance deck
# carecomp.char.capdeck (an ideal ramp, or a library driver for a diffusion-driving pin)

def cap_deck(cell: Cell, cor: Corner, netlist: Path, groups: list, driver_net: Path | None = None) -> str:
    from .capdeck import cap_deck as f
    return f(cell, cor, netlist, groups, driver_net)


def cap_values(text: str, cell: Cell, cor: Corner, groups: list) -> list:
    from .capdeck import cap_values as f
    return f(text, cell, cor, groups)


def driver_cell() -> Cell:
    from .capdeck import driver_cell as f
    return f()


def driver_netlist(build: Path) -> Path:
    from .capdeck import driver_netlist as f
    return f(build)
