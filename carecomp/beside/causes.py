"""Where the delay of a cell goes, at tt on our bench: the delay on the devices alone (the lvs
extraction: devices with their diffusion areas, no wiring R or C), on the R+C extraction, and on
the R+C extraction with the resistors of one net shorted (each to 1 mOhm), one net at a time;
and the per-net parasitics: capacitance of the net in the C-only extraction (to every other
node) and the greatest resistance from the net's port node to one of its device terminals in the
R+C extraction. Run for our cells and the kit's alike, so a drawing cause shows as a net whose
share is larger in ours.
"""
from __future__ import annotations

from pathlib import Path

from ..char import bench as B
from ..char import sweep as S
from ..lvs import extract as X
from ..tech import ToolError
from . import onbench as O

SHORT_OHM = "1e-3"
BODY = ("VPB", "VNB")


def nets_with_r(rc: Path) -> list:
    """Nets (carecomp.lvs.extract.base_net of the node names) that have resistors in the R+C netlist, bodies left out."""
    out = set()
    for ln in Path(rc).read_text().splitlines():
        tok = ln.split()
        if tok and tok[0][:1].upper() == "R" and len(tok) >= 4:
            a, b = X.base_net(tok[1]), X.base_net(tok[2])
            if a == b and a not in BODY:
                out.add(a)
    return sorted(out)


def shorted(rc: Path, net: str, dst: Path) -> Path:
    """A copy of the R+C netlist with every resistor inside `net` set to SHORT_OHM."""
    lines, n = [], 0
    for ln in Path(rc).read_text().splitlines():
        tok = ln.split()
        if tok and tok[0][:1].upper() == "R" and len(tok) >= 4 and \
                X.base_net(tok[1]) == net and X.base_net(tok[2]) == net:
            tok[3] = SHORT_OHM
            ln, n = " ".join(tok), n + 1
        lines.append(ln)
    if not n:
        raise ToolError(f"no resistor of net {net} in {rc}")
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(lines) + "\n")
    return dst


def net_caps(pex: Path, name: str) -> dict:
    """{net: fF}: every capacitor touching the net, summed (C-only extraction)."""
    subs = X.read_spice(pex)
    sub = X.find_subckt(subs, name)
    if sub is None:
        raise ToolError(f"no .subckt {name} in {pex}")
    out: dict = {}
    for e in sub.of_kind("C"):
        v = X.spice_number(e.params["value"]) * 1e15
        for n in set(e.nodes):
            out[n] = out.get(n, 0.0) + v
    return out


def effective_r(edges: list, a: str, b: str) -> float:
    """Resistance between nodes a and b of a resistor network [(n1, n2, ohm)] (Gauss on the
    conductance matrix with b grounded and 1 A injected at a)."""
    nodes = sorted({n for e in edges for n in e[:2]} - {b})
    if a not in nodes:
        raise ToolError(f"node {a} is not in the network")
    ix = {n: i for i, n in enumerate(nodes)}
    N = len(nodes)
    G = [[0.0] * (N + 1) for _ in range(N)]
    for n1, n2, r in edges:
        g = 1.0 / max(r, 1e-6)
        for p, q in ((n1, n2), (n2, n1)):
            if p in ix:
                G[ix[p]][ix[p]] += g
                if q in ix:
                    G[ix[p]][ix[q]] -= g
    G[ix[a]][N] = 1.0
    for c in range(N):                                   # Gauss-Jordan, partial pivoting
        p = max(range(c, N), key=lambda r_: abs(G[r_][c]))
        if abs(G[p][c]) < 1e-15:
            raise ToolError(f"node network of {a} is not connected to {b}")
        G[c], G[p] = G[p], G[c]
        for r_ in range(N):
            if r_ != c and G[r_][c]:
                f = G[r_][c] / G[c][c]
                G[r_] = [x - f * y for x, y in zip(G[r_], G[c])]
    return G[ix[a]][N] / G[ix[a]][ix[a]]


def port_to_device_r(rc: Path, name: str) -> dict:
    """{net: greatest Ohm from the port node to one device terminal node of the net}."""
    subs = X.read_spice(rc)
    sub = X.find_subckt(subs, name)
    if sub is None:
        raise ToolError(f"no .subckt {name} in {rc}")
    edges: dict = {}
    for e in sub.of_kind("R"):
        net = X.base_net(e.nodes[0])
        edges.setdefault(net, []).append((e.nodes[0], e.nodes[1], X.spice_number(e.params["value"])))
    terms = {n for d in X.devices(sub, subs) for n in d.nodes[:3]}
    out = {}
    for net, es in edges.items():
        if net in BODY or net not in sub.ports:
            continue
        ts = sorted(t for t in terms if X.base_net(t) == net and t != net)
        out[net] = max((effective_r(es, t, net) for t in ts), default=0.0)
    return out


def run(items: list, rundir: Path, jobs: int) -> dict:
    """items [(cell, {'rc': path, 'pex': path, 'lvs': path})]: {cell name: {...}} at tt."""
    cor = B.corner("tt")
    s, c = O.bench_point()
    alljobs = []
    for cell, nets in items:
        g = B.arc_groups(cell)[0]
        d = Path(rundir) / cell.name
        variants = {"devices alone (lvs)": nets["lvs"], "R+C": nets["rc"]}
        for net in nets_with_r(nets["rc"]):
            variants[f"R+C, {net} R shorted"] = shorted(nets["rc"], net, d / f"short_{net}.spice")
        for k, (label, path) in enumerate(variants.items()):
            alljobs.append(S.Job(d / f"v{k}", B.arc_deck(cell, cor, Path(path), g, [s], [c]),
                                 tag=(cell.name, label, g.key)))
    done = S.run_all(alljobs, jobs)
    out = {}
    for cell, nets in items:
        g = B.arc_groups(cell)[0]
        rows = {}
        for j in [j for j in done if j.tag[0] == cell.name]:
            if j.error:
                raise ToolError(f"{cell.name} {j.tag[1]}: {j.error}")
            pv = B.point_values(B.parse_points(j.result, ())[("0", "0")], g, cor, c, f"tt {j.tag[1]}")
            rows[j.tag[1]] = (pv["cell_rise"], pv["cell_fall"])
        out[cell.name] = {"arc": f"{g.related} -> {g.pin}", "delay": rows,
                          "cap_ff": net_caps(nets["pex"], cell.name),
                          "r_ohm": port_to_device_r(nets["rc"], cell.name)}
    return out


def render(res: dict) -> list:
    L = ["## Where the delay goes (tt, our bench, the bench point)", "",
         "Delay on the devices alone (the lvs extraction), on the R+C extraction, and on the R+C "
         "extraction with one net's resistors shorted; the gain of a short is that net's resistance "
         "share of the delay. Then, per signal and supply net: its capacitance in the C-only "
         "extraction (every capacitor touching it, fF) and the greatest resistance from its port "
         "node to one of its device terminals in the R+C extraction (Ohm).", ""]
    for name, r in res.items():
        rc = r["delay"]["R+C"]
        L += [f"### {name} ({r['arc']})", "", "| netlist | cell_rise (ns) | cell_fall (ns) | rise gain (ps) | fall gain (ps) |",
              "|---|---|---|---|---|"]
        for label, (dr, df) in r["delay"].items():
            L.append(f"| {label} | {dr:.4f} | {df:.4f} | {(rc[0] - dr) * 1e3:+.1f} | {(rc[1] - df) * 1e3:+.1f} |")
        L += ["", "| net | C (fF, C-only) | port to device terminal, greatest (Ohm) |", "|---|---|---|"]
        for net in sorted(r["r_ohm"]):
            L.append(f"| {net} | {r['cap_ff'].get(net, 0.0):.3f} | {r['r_ohm'][net]:.0f} |")
        L.append("")
    return L
