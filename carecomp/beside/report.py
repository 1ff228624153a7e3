"""Beside the kit on one bench: each of our logic cells next to its sky130_fd_sc_hd counterpart
(carecomp.beside.kit.COUNTERPARTS), both extracted from their GDS with our Magic script in our
modes and simulated on our bench (carecomp.beside.onbench) at the bench point of docs/spec.yaml,
at every corner of docs/spec.yaml. The kit's own Liberty figures stand in columns of their own,
as context (carecomp.beside.context).

    python -m carecomp.beside --build BUILD [--jobs 2] [--causes]

writes BUILD/beside_kit.md (and BUILD/beside_kit.json); --causes adds, at tt, the delay on the
devices alone (the lvs extraction) and the delay gained by shorting each net's resistors
(carecomp.beside.causes). Our netlists are the extract step's (BUILD/cells/<folder>/ext/); the
kit's are written under BUILD/beside/kit/. Areas: LEF SIZE (ours: the committed LEF; the kit's:
its LEF, read at run time).
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from dataclasses import dataclass

from .. import ROOT, provenance
from ..cells import all_cells
from ..char import bench as B
from ..char import libfile as LF
from ..lvs.extract import figure_netlist
from ..tech import ToolError, kit_file
from . import context as CX
from . import kit as K
from . import onbench as O
from . import variants as V

from .render import ROWS, judge_all, render  # noqa: E402,F401  (ROWS: the per-arc table's rows)


@dataclass
class Pair:
    """One of our cells (or a variant of it, carecomp.beside.variants) beside one kit cell."""
    ours: object
    kit: K.KitCell
    pmap: dict
    folder: str


def pairings(build: Path) -> tuple:
    """([Pair], [missing]) for every row of COUNTERPARTS: a row whose cell folder is not in cells/
    is listed as missing (the report then fails); a cell with a complement map stands as its
    variants; every pairing's function is checked (check_map)."""
    cells = {c.folder: c for c in all_cells()}
    pairs, missing = [], []
    for folder, name, pmap in K.COUNTERPARTS:
        kc = K.kit_cell(name)
        if folder not in cells:
            missing.append(f"cells/{folder} (beside {name}): not in this tree")
            continue
        cell = cells[folder]
        benches = V.variants(build, cell, cells["inv_2"], sorted(set(O.netlist_kinds().values()))) or [cell]
        for b in benches:
            K.check_map(b, kc, pmap)
            pairs.append(Pair(b, kc, pmap, folder))
    return pairs, missing


def lef_area(lef_text: str, name: str) -> float:
    w, h = K.lef_size(lef_text, name)
    return w * h


def areas(pairs: list) -> dict:
    """{bench object name: um2}: our LEF SIZE (a variant: the sum of its cells'), the kit's LEF SIZE."""
    lef = kit_file(K.KIT_LEF).read_text()
    a = {}
    for p in pairs:
        parts = getattr(p.ours, "area_cells", None) or [p.ours]
        a[p.ours.name] = sum(lef_area(c.file(".lef").read_text(), c.name) for c in parts)
        a[p.kit.name] = lef_area(lef, p.kit.name)
    return a


def gather(build: Path, jobs: int = 2, causes: bool = False) -> dict:
    """Every figure of the report: {'pairs', 'missing', 'bench': {name: {corner: ...}}, 'area',
    'context', 'corners', 'gmin', 'causes'}."""
    build = Path(build)
    pairs, missing = pairings(build)
    if not pairs:
        raise ToolError("no cell of COUNTERPARTS (carecomp.beside.kit) is in this tree")
    modes = sorted(set(O.netlist_kinds().values()))
    items, done = [], set()
    for p in pairs:
        if p.ours.name not in done:
            items.append((p.ours, V.netlists(build, p.ours, modes)))
            done.add(p.ours.name)
        if p.kit.name not in done:
            items.append((p.kit, K.extract_kit(build, p.kit, modes)))
            done.add(p.kit.name)
    cors = B.corners()
    res = O.run_cells(items, cors, build / "beside" / "bench", jobs, B.driver_netlist(build))
    ours_units = CX.units(LF.parse((ROOT / "lib" / f"{cors[0].libname}.lib").read_text()))
    ctx = {}
    for p in pairs:
        for cor in cors:
            for (rel, pin) in [k for k in res[p.ours.name][cor.name] if isinstance(k, tuple)]:
                if rel in p.pmap and pin in p.pmap:
                    ctx[(p.kit.name, cor.name, p.pmap[rel], p.pmap[pin])] = CX.context(
                        cor.libname.split("__", 1)[1], p.kit.name, p.pmap[rel], p.pmap[pin], ours_units)
    logic = [(c, n) for c, n in items if c.kind == "logic"]
    out = {"pairs": pairs, "missing": missing, "bench": res, "area": areas(pairs), "context": ctx,
           "corners": cors, "gmin": gmin_of(logic, cors) if logic else "-"}
    if causes:
        from . import causes as C
        full = []
        for cell, nets in logic:
            if isinstance(cell, V.Variant):
                continue
            if isinstance(cell, K.KitCell):
                more = K.extract_kit(build, cell, [m for m in ("lvs", "rc", "pex") if m not in nets])
            else:
                more = {m: figure_netlist(build, cell, "delay")[0].with_name(f"{cell.name}.{m}.spice")
                        for m in ("lvs", "rc", "pex")}
            full.append((cell, {**more, **nets}))
        out["causes"] = C.run(full, build / "beside" / "causes", jobs)
    out["targets"] = judge_all(out)
    return out


def gmin_of(items: list, cors: list) -> str:
    """The gmin the bench decks set ('ngspice default 1e-12' when they set none)."""
    import re
    cell, nets = items[0]
    g = B.arc_groups(cell)[0]
    s, c = O.bench_point()
    deck = B.arc_deck(cell, cors[0], Path(nets[O.netlist_kinds()["timing"]]), g, [s], [c], leak=True)
    import tempfile
    from ..tools import spiceinit
    with tempfile.TemporaryDirectory() as d:
        init = spiceinit(Path(d)).read_text()
    m = re.search(r"gmin\s*=?\s*([-+0-9.eE]+)", deck + "\n" + init, re.I)
    return f"{m.group(1)} S" if m else "1e-12 S (ngspice's default; neither the deck nor .spiceinit sets it)"


def as_json(data: dict) -> dict:
    def key(k):
        return "->".join(k) if isinstance(k, tuple) else str(k).lstrip("_")
    return {"bench": {c: {cor: {key(k): v for k, v in f.items()} for cor, f in v.items()}
                      for c, v in data["bench"].items()},
            "area_um2": data["area"], "gmin": data["gmin"], "missing": data["missing"],
            "targets": data.get("targets", [])}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m carecomp.beside")
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--causes", action="store_true", help="add the tt delay split per net")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        data = gather(Path(a.build), a.jobs, a.causes)
    except (ToolError, LF.LibertyError, OSError) as e:
        print(f"beside: FAIL: {e}", file=sys.stderr)
        return 1
    data["command"] = "python -m carecomp.beside --build BUILD" + (" --causes" if a.causes else "")
    try:
        text = render(data)
    except (ToolError, KeyError) as e:
        print(f"beside: FAIL: {e!r}", file=sys.stderr)
        return 1
    out = Path(a.build) / "beside_kit.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    (Path(a.build) / "beside_kit.json").write_text(json.dumps(as_json(data), indent=1, sort_keys=True))
    print(text, end="")
    print(f"beside: wrote {out.name} in the build folder in {time.monotonic() - t0:.0f} s")
    unmet = [r for r in data.get("targets", []) if not r["met"]]
    if unmet:
        print(f"beside: {len(unmet)} target(s) UNMET (listed in the report; not a failure of this step)")
    if data["missing"]:
        print("beside: FAIL: " + "; ".join(data["missing"]), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
