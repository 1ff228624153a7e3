"""Magic extraction of a cell (step "extract").

extract(gds, top, rundir, mode) runs carecomp/tcl/magic_extract.tcl in Magic with the kit's
rcfile, in rundir (the .ext/.sim/.nodes/.res files stay there), and returns the SPICE netlist it
wrote, rundir/<top>.<mode>.spice. Modes:
  lvs  devices and connectivity only (no parasitics): the netlist netgen compares
  pex  + capacitance to substrate and coupling capacitance, every value kept (cthresh 0)
  rc   + resistance networks from Magic's extresist (tolerance 10), every R and C kept

run(ctx) extracts each cell of ctx.cells in the three modes and copies the netlists to
BUILD/cells/<folder>/ext/<name>.{lvs,pex,rc}.spice. The verdict of a cell: each netlist holds a
.subckt <name> whose port set equals the pins of its cell.yaml; its devices are only the models
the rule table lists (template.yaml `devices`), the lvs netlist has no R or C and the pex
netlist has capacitors; the pex and rc netlists hold the lvs netlist's devices (same names,
models, W, L and terminal nets: what is simulated is what LVS compared), and no resistor of the rc
netlist joins two nets; the device count and the W/L list are its figures.

When the tap cell is among ctx.cells, the verdict "tap_tie" reads the hierarchical lvs
extraction of each tap sandwich tit_<folder> (tap | logic cell | tap, drawn by
carecomp.layout.build.arrays into BUILD/tap_tie/arrays/): inside the logic cell every pfet body
is its VPB pin and every nfet body its VNB pin, and in the sandwich VPB is bound to the VPWR net
and VNB to the VGND net (the tap ties the n-well to VPWR and the substrate to VGND). Extracted
alone, the cell keeps VPB and VNB as ports of their own, so the tie is the tap's doing.

The small SPICE reader used here and by carecomp.lvs.netgen is read_spice().
"""
from __future__ import annotations

import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import tech, tools
from ..tech import ToolError
from ..verdict import Verdict, fail

STEP = "extract"
TAP_STEP_SUBJECT = "tap_tie"
TCL = Path(__file__).resolve().parent.parent / "tcl" / "magic_extract.tcl"
MODES = ("lvs", "pex", "rc")
STALE = ("*.ext", "*.spice", "*.sim", "*.nodes", "*.al", "*.res.*", "*.log")
SUPPLY = {"pfet": "VPWR", "nfet": "VGND"}     # the rail each body must be tied to by the tap
BODY = {"pfet": "VPB", "nfet": "VNB"}         # the cell's body pins (cell.yaml)


# --------------------------------------------------------------------------------- SPICE reader
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$", re.I)


def spice_number(s: str) -> float:
    """'0.65' -> 0.65, '650000u' -> 0.65, '1e+06u' -> 1.0 (SPICE scale suffixes)."""
    m = _NUM.match(s.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {s!r}")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


@dataclass
class Element:
    name: str                       # X0, C3, R1 ...
    nodes: list
    model: str = ""                 # X lines: the model or subcircuit name
    params: dict = field(default_factory=dict)

    @property
    def kind(self) -> str:
        return self.name[:1].upper()


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)

    def of_kind(self, kind: str) -> list:
        return [e for e in self.elements if e.kind == kind]


def logical_lines(text: str) -> list:
    """SPICE lines with '+' continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip() if " $" in raw else raw.rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise ValueError(f"continuation line with nothing before it: {raw!r}")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def read_spice(path: Path) -> dict:
    """{subckt name: Subckt} of a SPICE file. Unreadable structure raises ToolError."""
    path = Path(path)
    if not path.is_file():
        raise ToolError(f"netlist missing: {path}")
    subs: dict = {}
    cur = None
    for ln in logical_lines(path.read_text(errors="replace")):
        tok = ln.split()
        head = tok[0].lower()
        if head == ".subckt":
            if cur is not None:
                raise ToolError(f"{path}: .subckt {tok[1:2]} inside .subckt {cur.name}")
            if len(tok) < 2:
                raise ToolError(f"{path}: .subckt line without a name")
            ports = [t for t in tok[2:] if "=" not in t]
            cur = Subckt(tok[1], ports)
        elif head == ".ends":
            if cur is None:
                raise ToolError(f"{path}: .ends without .subckt")
            subs[cur.name] = cur
            cur = None
        elif head.startswith("."):
            continue                                    # .include, .option, .end ...
        elif cur is not None:
            cur.elements.append(_element(tok, path))
    if cur is not None:
        raise ToolError(f"{path}: .subckt {cur.name} has no .ends (truncated?)")
    return subs


def _element(tok: list, path: Path) -> Element:
    pos = [t for t in tok[1:] if "=" not in t]
    params = {}
    for t in tok[1:]:
        if "=" in t:
            k, v = t.split("=", 1)
            params[k.lower()] = v
    kind = tok[0][:1].upper()
    if kind == "X":
        if len(pos) < 2:
            raise ToolError(f"{path}: unreadable instance line {' '.join(tok)!r}")
        return Element(tok[0], pos[:-1], pos[-1], params)
    if kind in "RC":
        if len(pos) < 3:
            raise ToolError(f"{path}: unreadable line {' '.join(tok)!r}")
        return Element(tok[0], pos[:2], "", {"value": pos[2], **params})
    if kind == "M":
        return Element(tok[0], pos[:4], pos[4] if len(pos) > 4 else "", params)
    return Element(tok[0], pos, "", params)


def find_subckt(subs: dict, name: str) -> Subckt | None:
    """SPICE names are case-insensitive."""
    if name in subs:
        return subs[name]
    low = {k.lower(): v for k, v in subs.items()}
    return low.get(name.lower())


def devices(sub: Subckt, subs: dict | None = None) -> list:
    """X and M elements that are devices (not instances of a subcircuit defined in the file)."""
    defined = {k.lower() for k in (subs or {})}
    return [e for e in sub.elements if e.kind in "XM" and e.model.lower() not in defined]


def device_wl(e: Element) -> tuple:
    """(model, W um, L um, multiplier) of a MOSFET element; W/L as written (um under scale=1u)."""
    try:
        w = spice_number(e.params["w"])
        l = spice_number(e.params["l"])
        m = spice_number(e.params.get("m", e.params.get("mult", "1")))
    except KeyError as k:
        raise ToolError(f"device {e.name} ({e.model}) has no {k.args[0]}=") from None
    except ValueError as x:
        raise ToolError(f"device {e.name} ({e.model}): {x}") from None
    return e.model, round(w, 6), round(l, 6), m


def kind_of(model: str) -> str:
    """pfet / nfet from the model name (the rule table's models name their kind)."""
    low = model.lower()
    if "pfet" in low:
        return "pfet"
    if "nfet" in low:
        return "nfet"
    return "other"


# --------------------------------------------------------------------------------- extraction
def extract(gds: Path, top: str, rundir: Path, mode: str) -> Path:
    """Extract `top` from `gds` with Magic in `rundir`; return rundir/<top>.<mode>.spice."""
    if mode not in MODES:
        raise ToolError(f"unknown extraction mode {mode!r} (one of {MODES})")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ToolError(f"GDS missing: {gds}")
    if not TCL.is_file():
        raise ToolError(f"Tcl script missing: {TCL}")
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    for pat in STALE:                             # no .ext or netlist left from an earlier run
        for old in rundir.glob(pat):
            if old.is_file():
                old.unlink()
    out = rundir / f"{top}.{mode}.spice"
    log = f"magic_extract_{mode}.log"
    p = tools.magic(TCL, rundir, log=log, check=False,
                    env={"CC_GDS": str(gds), "CC_TOP": top, "CC_MODE": mode, "CC_OUT": str(out)})
    text = p.stdout + p.stderr
    err = re.search(r"CC_EXTRACT_ERROR (.*)", text)
    if err:
        raise ToolError(f"Magic extraction ({mode}) of {top}: {err.group(1).strip()} (see {rundir / log})")
    if p.returncode != 0:
        raise ToolError(f"Magic exited {p.returncode} extracting {top} ({mode}); see {rundir / log}")
    if f"CC_EXTRACT_DONE {top} {mode}" not in text:
        raise ToolError(f"Magic extraction ({mode}) of {top} did not finish; see {rundir / log}")
    if not out.is_file() or out.stat().st_size == 0:
        raise ToolError(f"Magic wrote no netlist {out}; see {rundir / log}")
    return out


# --------------------------------------------------------------------------------- cell verdict
def check_netlist(path: Path, name: str, pins: list, mode: str) -> tuple:
    """(figures, reasons) for one extracted netlist of cell `name` with cell.yaml `pins`."""
    allowed = set(tech.template()["devices"])
    subs = read_spice(path)
    sub = find_subckt(subs, name)
    if sub is None:
        return {}, [f"{mode}: no .subckt {name} in {path} (has {sorted(subs)})"]
    reasons = []
    if sorted(sub.ports) != sorted(pins):
        extra = sorted(set(sub.ports) - set(pins))
        missing = sorted(set(pins) - set(sub.ports))
        reasons.append(f"{mode}: ports {sub.ports} differ from cell.yaml pins {pins}"
                       f" (extra {extra}, missing {missing})")
    devs = devices(sub, subs)
    others = [e for e in sub.elements if e.kind not in "XMCR"]
    if others:
        reasons.append(f"{mode}: unexpected elements {[e.name for e in others]}")
    inst = [e for e in sub.elements if e.kind == "X" and e not in devs]
    if inst:
        reasons.append(f"{mode}: subcircuit instances in a flat cell: {[e.name for e in inst]}")
    bad = sorted({e.model for e in devs} - allowed)
    if bad:
        reasons.append(f"{mode}: devices not in the rule table {sorted(allowed)}: {bad}")
    wl = sorted(device_wl(e)[:3] for e in devs)
    figs = {f"{mode}_devices": len(devs), f"{mode}_C": len(sub.of_kind("C")), f"{mode}_R": len(sub.of_kind("R"))}
    if mode == "lvs":
        figs["wl"] = [[m, w, l] for m, w, l in wl]
        if sub.of_kind("C") or sub.of_kind("R"):
            reasons.append("lvs: parasitic R or C in the lvs netlist")
    if mode == "pex" and not sub.of_kind("C"):
        reasons.append("pex: no capacitor in the pex netlist")
    if mode == "rc" and not sub.of_kind("C"):
        reasons.append("rc: no capacitor in the rc netlist")
    return figs, reasons


_NODE_SUFFIX = re.compile(r"\.[tn]\d+$")


def base_net(node: str) -> str:
    """The net a node of an extraction belongs to: extresist names the nodes of a split net
    <net>.t<k> (device terminals) and <net>.n<k> (inner nodes), and drops the '#' of Magic's
    generated names (a_112_91# -> a_112_91.t5)."""
    return _NODE_SUFFIX.sub("", node).rstrip("#")


def device_signature(path: Path, name: str) -> dict:
    """{device name: (model, (net of each terminal), W, L, m)} of the cell's devices."""
    subs = read_spice(path)
    sub = find_subckt(subs, name)
    if sub is None:
        raise ToolError(f"no .subckt {name} in {path}")
    out = {}
    for e in devices(sub, subs):
        model, w, l, m = device_wl(e)
        out[e.name] = (model, tuple(base_net(n) for n in e.nodes), w, l, m)
    return out


def split_net_reasons(path: Path, name: str) -> list:
    """Resistors of an R+C extraction join nodes of one net only (a resistor across two nets
    would be a short the lvs netlist does not have)."""
    sub = find_subckt(read_spice(path), name)
    if sub is None:
        return [f"no .subckt {name} in {path}"]
    bad = [e for e in sub.of_kind("R") if base_net(e.nodes[0]) != base_net(e.nodes[1])]
    return [f"rc: resistor {e.name} joins two nets ({e.nodes[0]}, {e.nodes[1]})" for e in bad[:4]] + \
        ([f"rc: {len(bad) - 4} more resistors across nets"] if len(bad) > 4 else [])


def same_devices(netlists: dict, name: str) -> list:
    """The pex and rc netlists (what is simulated and characterised) hold the devices of the lvs
    netlist (what netgen compared): the same names, models, W, L, m and terminal nets."""
    ref = device_signature(netlists["lvs"], name)
    reasons = []
    for mode in [m for m in netlists if m != "lvs"]:
        sig = device_signature(netlists[mode], name)
        if len(sig) != len(ref):
            reasons.append(f"{mode}: {len(sig)} devices, the lvs netlist has {len(ref)}")
        for dev in sorted(set(ref) | set(sig)):
            a, b = ref.get(dev), sig.get(dev)
            if a != b:
                reasons.append(f"{mode}: device {dev} is {b}, in the lvs netlist {a}")
        if mode == "rc":
            reasons += split_net_reasons(netlists[mode], name)
    return reasons


def ext_dir(ctx, cell) -> Path:
    d = ctx.cell_dir(cell) / "ext"
    d.mkdir(parents=True, exist_ok=True)
    return d


def netlist_path(ctx, cell, mode: str) -> Path:
    """BUILD/cells/<folder>/ext/<name>.<mode>.spice"""
    return ctx.build / "cells" / cell.folder / "ext" / f"{cell.name}.{mode}.spice"


def cell_verdict(ctx, cell) -> Verdict:
    gds = ctx.gds(cell)
    figs: dict = {"modes": ""}
    reasons: list = []
    ran = []
    for mode in MODES:
        try:
            got = extract(gds, cell.name, ext_dir(ctx, cell) / mode, mode)
        except ToolError as e:
            reasons.append(f"{mode}: {e}")
            continue
        dst = netlist_path(ctx, cell, mode)
        shutil.copyfile(got, dst)
        ran.append(mode)
        try:
            f, r = check_netlist(dst, cell.name, cell.pin_names, mode)
        except ToolError as e:
            f, r = {}, [f"{mode}: {e}"]
        figs.update(f)
        reasons += r
    figs["modes"] = "+".join(ran) or "none"
    if len(ran) == len(MODES):
        try:
            r = same_devices({m: netlist_path(ctx, cell, m) for m in MODES}, cell.name)
        except ToolError as e:
            r = [str(e)]
        figs["devices_agree"] = not r
        reasons += r
    if "lvs_devices" in figs:
        figs["devices"] = figs["lvs_devices"]
    passed = not reasons and len(ran) == len(MODES)
    return Verdict(STEP, cell.name, passed, figs, str(netlist_path(ctx, cell, "lvs")), reasons)


# --------------------------------------------------------------------------------- tap tie
def tap_tie_check(sandwich: Path, sandwich_top: str, lone: Path, cell_name: str, supplies: dict | None = None,
                  bodies: dict | None = None) -> tuple:
    """(figures, reasons) from the hierarchical lvs extraction `sandwich` of tap|cell|tap and the
    extraction `lone` of the cell alone: in the sandwich, the nodes bound to the cell's body pins
    must be the nodes bound to its supply pins; inside the cell, every pfet/nfet body must be the
    body pin; alone, the body pins must be separate nets (so the tie is the tap's)."""
    supplies = supplies or SUPPLY
    bodies = bodies or BODY
    subs = read_spice(sandwich)
    top = find_subckt(subs, sandwich_top)
    cell = find_subckt(subs, cell_name)
    if top is None:
        return {}, [f"no .subckt {sandwich_top} in {sandwich}"]
    if cell is None:
        return {}, [f"no .subckt {cell_name} in {sandwich} (the sandwich must hold the cell as a subcell)"]
    reasons = []
    figs = {}
    devs = devices(cell, subs)
    for kind in ("pfet", "nfet"):
        ds = [e for e in devs if kind_of(e.model) == kind]
        figs[f"{kind}s"] = len(ds)
        if not ds:
            reasons.append(f"{cell_name} has no {kind}")
        for e in ds:
            if len(e.nodes) != 4:
                reasons.append(f"{e.name} has {len(e.nodes)} terminals, not 4")
            elif e.nodes[3] != bodies[kind]:
                reasons.append(f"{kind} {e.name} body is on {e.nodes[3]}, not the pin {bodies[kind]}")
    insts = [e for e in top.elements if e.kind == "X" and e.model.lower() == cell_name.lower()]
    if len(insts) != 1:
        return figs, reasons + [f"{sandwich_top} holds {len(insts)} instances of {cell_name}, not 1"]
    inst = insts[0]
    if len(inst.nodes) != len(cell.ports):
        return figs, reasons + [f"instance {inst.name} has {len(inst.nodes)} nodes for {len(cell.ports)} ports"]
    bind = dict(zip(cell.ports, inst.nodes))
    for kind in ("pfet", "nfet"):
        body, rail = bodies[kind], supplies[kind]
        if body not in bind or rail not in bind:
            reasons.append(f"{cell_name} has no port {body} or {rail}")
            continue
        tied = bind[body] == bind[rail]
        figs[f"{kind}_body_net"] = bind[body]
        figs[f"{kind}_body_on_{rail}"] = tied
        if not tied:
            reasons.append(f"in {sandwich_top} the {kind} body ({body} -> {bind[body]}) is not on the "
                           f"{rail} net ({bind[rail]})")
    # alone (no tap), the body and the rail are separate nets: the tie above is the tap's
    lsubs = read_spice(lone)
    lsub = find_subckt(lsubs, cell_name)
    if lsub is None:
        reasons.append(f"no .subckt {cell_name} in {lone}")
    else:
        for kind in ("pfet", "nfet"):
            if bodies[kind] not in lsub.ports:
                reasons.append(f"{cell_name} alone: body pin {bodies[kind]} is not a port (tied inside the cell?)")
    return figs, reasons


def tap_tie(ctx) -> Verdict:
    """The tap sandwiches tit_<folder> of the cells with devices (logic and tie) of ctx.cells (of ctx.cells_dir when
    ctx.cells holds none), drawn by carecomp.layout.build.arrays into BUILD/tap_tie/arrays/ (a
    private copy: the gds step's BUILD/arrays/ is not rewritten here)."""
    from ..cells import all_cells
    logic = [c for c in ctx.cells if c.has_devices] or \
        [c for c in all_cells(ctx.cells_dir) if c.has_devices]
    taps = [c for c in ctx.cells if c.kind == "tap"] or [c for c in all_cells(ctx.cells_dir) if c.kind == "tap"]
    if not logic:
        return fail(STEP, TAP_STEP_SUBJECT, "no logic cell to check the tap tie with")
    if not taps:
        return fail(STEP, TAP_STEP_SUBJECT, "no tap cell (kind: tap)")
    root = ctx.build / "tap_tie"
    try:
        from ..layout.build import arrays
        tops = dict(arrays(replace(ctx, build=root, cells=taps[:1] + logic)))
    except ImportError as e:
        return fail(STEP, TAP_STEP_SUBJECT, f"carecomp.layout.build.arrays not importable: {e}")
    except Exception as e:          # the generator failed: no sandwich to read
        return fail(STEP, TAP_STEP_SUBJECT, f"tap sandwiches not drawn: {type(e).__name__}: {e}")
    figs: dict = {"tap": taps[0].name}
    reasons: list = []
    for cell in logic:
        top = f"tit_{cell.folder}"
        if top not in tops:
            reasons.append(f"no tap sandwich {top} from carecomp.layout.build.arrays (have {sorted(tops)})")
            continue
        try:
            sand = extract(tops[top], top, root / "ext" / top, "lvs")
            lone = extract(tops[top], cell.name, root / "ext" / f"{cell.folder}_alone", "lvs")
            f, r = tap_tie_check(sand, top, lone, cell.name)
        except ToolError as e:
            f, r = {}, [str(e)]
        figs[top] = "tied" if not r else "NOT tied"
        figs.update({f"{top}.{k}": v for k, v in f.items()})
        reasons += [f"{top}: {x}" for x in r]
    finding = ("in every tap sandwich the logic cell's pfet bodies are on the VPWR net and its nfet "
               "bodies on the VGND net; alone, the cell's body pins are separate ports")
    return Verdict(STEP, TAP_STEP_SUBJECT, not reasons, figs, str(root), reasons or [finding])


# --------------------------------------------------------------------------------- step
def run(ctx) -> list:
    with ThreadPoolExecutor(max_workers=max(1, ctx.jobs)) as pool:
        verdicts = list(pool.map(lambda c: _safe(cell_verdict, ctx, c), ctx.cells))
    if any(c.kind == "tap" for c in ctx.cells):
        verdicts.append(tap_tie(ctx))
    return verdicts


def _safe(fn, ctx, cell) -> Verdict:
    try:
        return fn(ctx, cell)
    except ToolError as e:
        return fail(STEP, cell.name, str(e))


def sim_netlist(build: Path, cell) -> tuple:
    """(path, 'rc'|'pex'): the netlist every simulation of a cell uses (the sim step and the
    characterisation alike): the R+C extraction when the extract step wrote one, else the C one."""
    ext = Path(build) / "cells" / cell.folder / "ext"
    for kind in ("rc", "pex"):
        p = ext / f"{cell.name}.{kind}.spice"
        if p.is_file():
            return p, kind
    raise ToolError(f"extracted netlist missing: {ext / (cell.name + '.rc.spice')} (run the extract step)")


# which extracted netlist each Liberty figure is read from (docs/specification.md, "Which netlist
# for which figure"): Magic's extresist moves the coupling capacitors of a net it splits to the
# substrate on both sides, so the R+C netlist counts a pin's coupling twice; capacitance is read
# from the C-only extraction, every other figure from the R+C one.
FIGURE_NETLIST = {"capacitance": "pex", "delay": "rc", "transition": "rc", "power": "rc", "leakage": "rc"}


def figure_netlist(build: Path, cell, figure: str) -> tuple:
    """(path, 'rc'|'pex') of the netlist the figure `figure` is read from (FIGURE_NETLIST); the
    netlist must exist: no fallback to the other one."""
    if figure not in FIGURE_NETLIST:
        raise ToolError(f"no netlist is named for the figure {figure!r} (have {sorted(FIGURE_NETLIST)})")
    kind = FIGURE_NETLIST[figure]
    p = Path(build) / "cells" / cell.folder / "ext" / f"{cell.name}.{kind}.spice"
    if not p.is_file():
        raise ToolError(f"extracted netlist missing for {figure}: {p} (run the extract step)")
    return p, kind
