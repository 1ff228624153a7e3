"""Step "block": the routed block blocks/spine through P&R, merge, DRC, LVS, RC extraction and STA.

    python -m carecomp.flow block

One run folder, BUILD/block/:
  spine.sdc             from docs/spec.yaml (carecomp.block.sdc)
  pnr/                  OpenROAD (pnr.tcl): DEF, netlists with and without power pins, database
  merge/spine.gds       Magic merge of the DEF with the cells' GDS (BUILD/cells/*/*.gds)
  drc_magic/ drc_klayout/   the two DRC gates on the merged GDS
  ext/ lvs/             Magic extraction of the merged GDS; netgen against OpenROAD's netlist
  lvs_source/           the same extraction against the source design blocks/spine/spine.v, written as
                        X instances of the cells' schematics (spine.source.spice; carecomp.block.lvs_source)
  rcx/<corner>/         OpenRCX SPEF per corner; rcx/corners.json records rule file per corner
  sta/<corner>/         OpenSTA per corner
  sta_spice/            the worst path's and each stated path's (blocks/spine/sta_paths.yaml) STA delay
                        (derates unset) against ngspice on the Magic R+C extraction of the merged GDS,
                        per corner (carecomp.block.sta_spice)
  times.json            wall time of each stage
The tech LEF is BUILD/lef/<library>.tlef (carecomp.block.techlef); the cell LEF is the merged
library LEF BUILD/lef/<library>.lef (carecomp.lef.merge); the Liberty files are
ctx.lib_dir/<library>__<corner suffix>.lib.

Verdicts (step "block", subject "spine.<check>"): pnr, drc_magic, drc_klayout, lvs, lvs_source, rcx,
sta_<corner> for each corner, sta (every corner together) and sta_spice. A check that cannot run fails,
and so does every check after it that needs its output.

lvs and lvs_source read one extraction: lvs compares it with OpenROAD's netlist (spine.pwr.v), and
lvs_source with spine.v itself (carecomp.block.lvs_source), so a routed block that differs from
spine.v (an instance lost, added or rewired on the way) fails lvs_source whatever OpenROAD's
netlist says. The source LVS runs in the extraction's thread,
beside the two DRCs.
"""
from __future__ import annotations

import json
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import ROOT, spec, tech
from ..cells import all_cells
from ..tech import ToolError
from ..verdict import Verdict, fail
from . import lvs as block_lvs
from . import merge as block_merge
from . import lvs_source, pnr, rcx, sdc, sta, sta_spice, techlef

STEP = "block"
TOP = "spine"
BLOCK_DIR = ROOT / "blocks" / TOP


def subject(check: str) -> str:
    return f"{TOP}.{check}"


def checks() -> list:
    return ["pnr", "drc_magic", "drc_klayout", "lvs", "lvs_source", "rcx"] + [f"sta_{c}" for c in spec.corners()] + ["sta", "sta_spice"]


def liberty(ctx, corner: str) -> Path:
    suffix = spec.corners()[corner]["liberty_suffix"]
    return Path(ctx.lib_dir) / f"{tech.library()}__{suffix}.lib"


def cell_lef(ctx) -> Path:
    return Path(ctx.build) / "lef" / f"{tech.library()}.lef"


def tech_lef_path(ctx) -> Path:
    return Path(ctx.build) / "lef" / f"{tech.library()}.tlef"


def judge_pnr(res: dict, library_cells: list, kinds: dict) -> Verdict:
    """DRVs within the limit; every cell of the library placed; taps and fills present."""
    limit = int(spec.spec()["drc"]["max_violations"])
    masters = res.get("masters", {})
    reasons = []
    if res["drvs"] > limit:
        reasons.append(f"{res['drvs']} detailed-route DRVs (limit {limit})")
    missing = [c for c in library_cells if masters.get(c, 0) == 0]
    if missing:
        reasons.append(f"library cells not in the block: {missing}")
    for kind in ("tap", "fill"):
        if not any(masters.get(c, 0) for c, k in kinds.items() if k == kind):
            reasons.append(f"no {kind} cell placed")
    foreign = sorted(set(masters) - set(library_cells))
    if foreign:
        reasons.append(f"cells not of the library: {foreign}")
    figs = {"drvs": res["drvs"], "warnings": res.get("warnings"), "instances": sum(masters.values()), "rows": res.get("rows"),
            "masters": dict(sorted(masters.items()))}
    figs.update({f"n_{tech.folder_of(c)}": n for c, n in masters.items() if c in library_cells})
    return Verdict(STEP, subject("pnr"), not reasons, figs, str(res.get("log", "")), reasons)


class _Timer:
    def __init__(self):
        self.times = {}

    def __call__(self, name, fn, *a, **kw):
        t0 = time.time()
        try:
            return fn(*a, **kw)
        finally:
            self.times[name] = round(time.time() - t0, 2)


def run(ctx) -> list:
    b = Path(ctx.build) / "block"
    if b.exists():
        shutil.rmtree(b)          # no output of an earlier run is read or left beside this one's
    b.mkdir(parents=True)
    timer = _Timer()
    out: dict = {}

    def fail_rest(reason: str):
        for c in checks():
            out.setdefault(c, fail(STEP, subject(c), reason))
        return [out[c] for c in checks()]

    # ---- inputs
    try:
        cells = all_cells(Path(ctx.cells_dir))
        kinds = {c.name: c.kind for c in cells}
        taps = [c.name for c in cells if c.kind == "tap"]
        fills = [c.name for c in cells if c.kind == "fill"]
        if not taps or not fills:
            raise ToolError(f"the registry has no tap or no fill cell (taps {taps}, fills {fills})")
        tlef = timer("techlef", techlef.write, tech_lef_path(ctx))
        lef = cell_lef(ctx)
        if not lef.is_file():
            raise ToolError(f"merged cell LEF missing: {lef} (the lef step writes it)")
        libs = {c: liberty(ctx, c) for c in spec.corners()}
        for c, p in libs.items():
            if not p.is_file():
                raise ToolError(f"Liberty of corner {c} missing: {p}")
        gds = [ctx.gds(c) for c in cells]
        for g in gds:
            if not g.is_file():
                raise ToolError(f"cell GDS missing: {g} (the gds step writes it)")
        spices = [c.file(".spice") for c in cells]
        for s in spices:
            if not s.is_file():
                raise ToolError(f"cell schematic missing: {s}")
        sdc_file = sdc.write(b / f"{TOP}.sdc")
        verilog = BLOCK_DIR / f"{TOP}.v"
        first = next(iter(spec.corners()))            # placement reads the first corner's Liberty
        res = timer("pnr", pnr.run, b / "pnr", tlef, lef, libs[first], verilog, sdc_file, TOP, taps[0], " ".join(fills))
    except ToolError as e:
        _write_times(b, timer.times)
        return fail_rest(f"P&R could not run: {e}")
    out["pnr"] = judge_pnr(res, [c.name for c in cells], kinds)

    # ---- merge, layer check, then the two DRCs and the extraction + LVS side by side
    try:
        merged = timer("merge", block_merge.merge, b / "merge", gds, tlef, res["def_"], TOP)
        lfigs, lreasons = block_merge.check_layers(merged, TOP)
    except ToolError as e:
        merged, lfigs, lreasons = None, {}, [f"merge: {e}"]
    if merged is None or lreasons:
        for c in ("drc_magic", "drc_klayout", "lvs", "lvs_source"):
            out[c] = fail(STEP, subject(c), "; ".join(lreasons), str(b / "merge"), **lfigs)
    else:
        with ThreadPoolExecutor(max_workers=3) as ex:
            fm = ex.submit(timer, "drc_magic", _drc, "magic", merged, b / "drc_magic")
            fk = ex.submit(timer, "drc_klayout", _drc, "klayout", merged, b / "drc_klayout")
            fl = ex.submit(_lvs_both, timer, b, merged, spices, res["pwr_v"], taps + fills, cells, verilog)
            out["drc_magic"], out["drc_klayout"] = fm.result(), fk.result()
            out["lvs"], out["lvs_source"] = fl.result()
        for c in ("drc_magic", "drc_klayout", "lvs", "lvs_source"):
            out[c].figures.update({"merged_" + k: v for k, v in lfigs.items() if k == "layers"})

    # ---- parasitics per corner, then STA per corner
    spefs, record, rreasons = {}, {}, []
    for corner in spec.corners():
        try:
            r = timer(f"rcx_{corner}", rcx.extract, b / "rcx" / corner, corner, res["odb"], TOP)
            record[corner] = r
            spefs[corner] = Path(r["spef"])
        except ToolError as e:
            rreasons.append(f"{corner}: {e}")
    rcx.record(b / "rcx" / rcx.RECORD, record)
    rfigs = {f"{c}_nets": r["nets"] for c, r in record.items()}
    rfigs.update({f"{c}_rules": Path(r["rules"]).name for c, r in record.items()})
    if not record:
        rreasons.append("no corner extracted (docs/spec.yaml lists none?)")
    out["rcx"] = Verdict(STEP, subject("rcx"), not rreasons, rfigs, str(b / "rcx" / rcx.RECORD), rreasons)

    results = {}
    for corner in spec.corners():
        s = subject(f"sta_{corner}")
        if corner not in spefs:
            v = fail(STEP, s, f"STA {corner}: no SPEF ({'; '.join(rreasons)})")
            out[f"sta_{corner}"], results[corner] = v, v
            continue
        v, r = timer(f"sta_{corner}", sta.corner_verdict, b / "sta" / corner, corner, s, lib=libs[corner],
                     verilog=res["routed_v"], top=TOP, sdc=sdc_file, spef=spefs[corner])
        out[f"sta_{corner}"], results[corner] = v, r
    out["sta"] = sta.judge_corners(results, subject("sta"))
    # the worst and the stated paths' plain STA delay per edge against ngspice on the extracted block
    out["sta_spice"] = timer("sta_spice", sta_spice.run_check, b, merged, TOP, libs, res["routed_v"], sdc_file,
                             spefs, subject("sta_spice"), ctx.jobs)
    _write_times(b, timer.times)
    for c in checks():
        out[c].figures.setdefault("seconds", _seconds(c, timer.times))
    return [out[c] for c in checks()]


def _seconds(check: str, times: dict):
    if check == "lvs":
        return round(times.get("extract", 0) + times.get("lvs", 0), 2)
    if check == "rcx":
        return round(sum(v for k, v in times.items() if k.startswith("rcx_")), 2)
    if check == "sta":
        return round(sum(v for k, v in times.items() if k.startswith("sta_") and k != "sta_spice"), 2)
    return times.get(check)


def _write_times(b: Path, times: dict) -> None:
    (b / "times.json").write_text(json.dumps(times, indent=1) + "\n")


def _drc(kind: str, gds: Path, rundir: Path) -> Verdict:
    s = subject(f"drc_{kind}")
    try:
        if kind == "magic":
            from ..drc.magic import magic_drc as check
        else:
            from ..drc.klayout import klayout_drc as check
        v = check(gds, TOP, rundir, subject=s)
    except Exception as e:             # the helper is missing or crashed: a failure, never a pass
        return fail(STEP, s, f"{kind} DRC could not run: {type(e).__name__}: {e}", str(rundir))
    v.step, v.subject = STEP, s
    return v


def _lvs_both(timer, b: Path, merged: Path, spices: list, pwr_v: Path, ignored: list, cells: list,
              verilog: Path) -> tuple:
    """One extraction, then LVS against OpenROAD's netlist and LVS against the source design."""
    try:
        from ..lvs.extract import extract
        lay = timer("extract", extract, merged, TOP, b / "ext", "lvs")
    except Exception as e:
        why = f"extraction of the merged GDS failed: {type(e).__name__}: {e}"
        return tuple(fail(STEP, subject(c), why, str(b / "ext")) for c in ("lvs", "lvs_source"))
    v = timer("lvs", block_lvs.block_lvs, b / "lvs", lay, TOP, spices, pwr_v, TOP, ignored, subject("lvs"))
    try:
        vs = timer("lvs_source", lvs_source.run_check, b / lvs_source.RUNDIR, lay, TOP, cells, verilog,
                   subject("lvs_source"))
    except Exception as e:             # a crash of the check is a failure, never a pass
        vs = fail(STEP, subject("lvs_source"), f"LVS against the source crashed: {type(e).__name__}: {e}",
                  str(b / lvs_source.RUNDIR))
    return v, vs
