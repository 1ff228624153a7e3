"""The Liberty step: characterise every cell of ctx.cells at both corners, write
BUILD/liberty/<libname>.lib, and gate the committed Liberty (ctx.lib_dir) against it.

Verdicts: one per (cell, corner), subject "<cell>/<corner>", and one for OpenSTA reading the
files ("liberty_opensta"). A (cell, corner) verdict passes when
  (a) regeneration: every figure of the committed file for the cell lies within
      tolerances.liberty_regen_rel (time figures: or liberty_regen_abs_ns, whichever is larger;
      capacitances, powers, areas and indices: the relative tolerance only) of the regenerated
      one, and both files hold the same groups, tables and indices (a missing one fails);
  (b) the separate bench (carecomp.char.resim) re-simulates the cell's first arc at the bench
      point and at the table's far corner: cell_rise, cell_fall, rise_transition,
      fall_transition within resim_rel or resim_abs_ns of the committed table (index points only);
  (c) checks of the other entry types against the separate bench (its own decks and .meas; it
      shares the table indices, thresholds and netlist binding with the characterisation): timing_sense
      against the measured crossing order, rise/fall/average input capacitance against its own
      ramp-charge bench, rise_power/fall_power at the bench point against its energy bench,
      every leakage_power state and cell_leakage_power against its own .dc bench; each within
      its tolerance (tolerances.liberty_check_*), and each tolerance must be tight enough to
      catch a factor of 2 at the point checked (else the check fails as too loose);
  (d) tt only: the specify region of cells/<folder>/<name>.v equals the text generated from the
      committed tt Liberty (cell_rise, cell_fall at the bench point, in ns);
  (e) the area equals the committed LEF's SIZE width x height (Magic's view of the GDS).
"""
from __future__ import annotations

import json
import re
import statistics
from pathlib import Path

from .. import spec as specmod
from ..cells import Cell
from ..tech import ToolError, template
from ..tools import need, run as run_tool
from ..verdict import Verdict, fail
from . import bench as B
from . import libfile as LF
from . import resim as R

STEP = "liberty"
SPECIFY_BEGIN = "// BEGIN SPECIFY"
SPECIFY_END = "// END SPECIFY"


# ------------------------------------------------------------------------------------ tolerances

def tol(name: str) -> float:
    try:
        return specmod.tol(name)
    except KeyError:
        raise ToolError(f"docs/spec.yaml has no tolerances.{name}") from None


def sdc_max_transition() -> float:
    return float(specmod.spec()["sdc"]["max_transition_ns"])


# ------------------------------------------------------------------------------------ geometry

def cell_width(gds: Path, name: str) -> float:
    """Width (um) of the cell's prBoundary (235/4), else of its areaid.standardc (81/4)."""
    import klayout.db as kdb
    if not Path(gds).is_file():
        raise ToolError(f"cell GDS missing (run the gds step): {gds}")
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(name)
    if c is None:
        raise ToolError(f"no cell {name} in {gds}")
    for lname in ("prBoundary", "areaid_sc"):
        ln, dt = template()["layers"][lname]
        li = ly.find_layer(ln, dt)
        if li is not None:
            box = c.dbbox_per_layer(li)
            if not box.empty():
                return round(box.width(), 4)
    raise ToolError(f"{gds}: cell {name} has neither prBoundary nor areaid.standardc to take its width from")


def area_um2(width: float) -> float:
    return round(width * float(template()["row_height"]), 6)


# ------------------------------------------------------------------------------------ tables

def worst_table(a: list, b: list) -> list:
    """Elementwise greatest of two equal-shape tables (the worst case of two side vectors)."""
    if len(a) != len(b) or any(len(x) != len(y) for x, y in zip(a, b)):
        raise ToolError("tables of different shapes cannot be merged")
    return [[x if x >= y else y for x, y in zip(ra, rb)] for ra, rb in zip(a, b)]


def greatest(values) -> float:
    """The greatest of the values (max_capacitance, worst delay)."""
    vals = list(values)
    if not vals:
        raise ToolError("no values")
    g = vals[0]
    for v in vals[1:]:
        if v > g:
            g = v
    return g


def arc_tables(entry: dict, related: str, pin: str) -> dict:
    """{table kind: values} for one arc, merged over its groups (every side-input vector that
    sensitises the arc, carecomp.char.bench.arc_groups): the greatest value at each point."""
    out = None
    for a in entry["arcs"]:
        if a["related"] != related or a["pin"] != pin:
            continue
        t = {k: [[p[k] for p in row] for row in a["points"]] for k in LF.TABLES}
        out = t if out is None else {k: worst_table(out[k], t[k]) for k in t}
    if out is None:
        raise ToolError(f"no characterised arc {related} -> {pin}")
    return out


def pin_caps(entry: dict, pin: str) -> tuple:
    """(rise, fall) capacitance of an input pin: the greatest over the side states under which it
    was measured (carecomp.char.bench.cap_deck, on the C-only netlist at the bench point), rise
    and fall each on its own."""
    caps = [c for c in entry.get("caps", []) if c["related"] == pin]
    if not caps:
        raise ToolError(f"no capacitance run for input {pin}: its capacitance was not measured")
    return greatest(c["rise"] for c in caps), greatest(c["fall"] for c in caps)


# ------------------------------------------------------------------------------------ writer

HEADER = """/*
 * {lib}: the carecomp_sc standard cells characterised by carecomp (carecomp/char)
 * with ngspice and the kit's models (sky130.lib.spice section {models}), {temp:g} C,
 * VPWR = VPB = {vdd:g} V, VGND = VNB = 0 V, from each cell's Magic extraction:
 *   input capacitance from the C-only extraction (pex); delay, transition, internal_power and
 *   leakage from the R+C one (extresist, rc). Magic's extresist moves the coupling capacitors of a
 *   net it splits to the substrate while the net keeps them, so the R+C netlist counts a pin's
 *   coupling capacitance twice; its resistors are what the delays need.
 * Generated file: regenerate with `make liberty` and `make update-views`; do not edit it: the Liberty gate compares it with the regenerated one.
 * Delay: input 50 % to output 50 %. Transition: 20 % to 80 %. An input transition S of index_1
 *   is a linear ramp whose 0-100 % time is S / 0.6. index_2: load capacitance in pF.
 * Each timing and internal_power table holds, point by point, the greatest value over every
 *   side-input state that sensitises the arc (each state simulated on its own).
 * internal_power tables: energy per output transition in pJ (capacitive_load_unit x
 *   voltage_unit^2), in the kit's convention: the energy drawn from VPWR over the transition
 *   minus C_load * vdd^2 / 2 (the load's switching energy, which STA adds itself); a falling
 *   output's value is therefore about -C_load * vdd^2 / 2, and rise + fall is the cell's own
 *   energy per cycle.
 * leakage_power: nW, vdd x the VPWR current per static input state (.op at gmin {gmin:g} S);
 *   cell_leakage_power is the mean over the states.
 * Input capacitance: charge into the pin over a ramp of the bench transition ({bslew:g} ns)
 *   into the bench load ({bload:g} pF) on every output, divided by vdd, the greatest over the
 *   side-input states that sensitise an arc from the pin; rise and fall; capacitance is their mean.
 */
"""


def lib_text(cor: B.Corner, cells: list, char: dict, widths: dict) -> str:
    conv = B.lib_conventions()
    bs, bl = B.bench_point()
    w = LF.Writer()
    w.lines.append(HEADER.format(lib=cor.libname, models=cor.models, temp=cor.temp_c, vdd=cor.vdd,
                                 gmin=conv["gmin"], bslew=bs, bload=bl).rstrip("\n"))
    cond = cor.libname.split("__", 1)[1]
    w.open(f"library ({LF.q(cor.libname)})")
    w.raw('technology ("cmos");')
    w.attr("delay_model", LF.q("table_lookup"))
    w.attr("time_unit", LF.q("1ns"))
    w.attr("voltage_unit", LF.q("1V"))
    w.attr("current_unit", LF.q("1mA"))
    w.attr("pulling_resistance_unit", LF.q("1kohm"))
    w.attr("leakage_power_unit", LF.q("1nW"))
    w.raw('capacitive_load_unit (1, "pf");')
    w.attr("nom_process", "1")
    w.attr("nom_temperature", LF.f6(cor.temp_c))
    w.attr("nom_voltage", LF.f6(cor.vdd))
    for edge in ("rise", "fall"):
        w.attr(f"slew_lower_threshold_pct_{edge}", LF.f6(conv["slew_lo_pct"]))
        w.attr(f"slew_upper_threshold_pct_{edge}", LF.f6(conv["slew_hi_pct"]))
        w.attr(f"input_threshold_pct_{edge}", LF.f6(conv["delay_pct"]))
        w.attr(f"output_threshold_pct_{edge}", LF.f6(conv["delay_pct"]))
    w.attr("slew_derate_from_library", "1")
    w.attr("default_max_transition", LF.f6(sdc_max_transition()))
    w.attr("default_cell_leakage_power", "0")
    w.attr("default_fanout_load", "1")
    w.attr("default_inout_pin_cap", "0")
    w.attr("default_input_pin_cap", "0")
    w.attr("default_output_pin_cap", "0")
    w.attr("default_leakage_power_density", "0")
    for name, v in (("VPWR", cor.vdd), ("VGND", 0.0), ("VPB", cor.vdd), ("VNB", 0.0)):
        w.raw(f"voltage_map ({name}, {LF.f6(v)});")
    w.open(f"operating_conditions ({LF.q(cond)})")
    w.attr("process", "1")
    w.attr("temperature", LF.f6(cor.temp_c))
    w.attr("voltage", LF.f6(cor.vdd))
    w.attr("tree_type", LF.q("balanced_tree"))
    w.close()
    w.attr("default_operating_conditions", LF.q(cond))
    n1, n2 = len(conv["slews"]), len(conv["loads"])
    for kind, tname in (("lu_table_template", f"delay_{n1}x{n2}"), ("power_lut_template", f"energy_{n1}x{n2}")):
        w.open(f"{kind} ({LF.q(tname)})")
        w.attr("variable_1", "input_net_transition")
        w.attr("variable_2", "total_output_net_capacitance")
        w.raw(f"index_1 ({LF.q(', '.join(LF.f6(x) for x in conv['slews']))});")
        w.raw(f"index_2 ({LF.q(', '.join(LF.f6(x) for x in conv['loads']))});")
        w.close()
    for cell in sorted(cells, key=lambda c: c.name):
        if cell.kind == "logic" and cell.name not in char:
            continue                                      # failed to characterise: left out
        write_cell(w, cell, char.get(cell.name), widths[cell.name], f"delay_{n1}x{n2}", f"energy_{n1}x{n2}")
    w.close()
    return w.text()


PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
PG_BIAS = {"VPWR": "VPB", "VGND": "VNB"}


def write_cell(w: LF.Writer, cell: Cell, entry: dict | None, width: float, dtmpl: str, etmpl: str) -> None:
    conv = B.lib_conventions()
    w.open(f"cell ({LF.q(cell.name)})")
    w.attr("area", LF.f6(area_um2(width)))
    pg = [p.name for p in cell.pins if not p.is_signal]
    if cell.kind != "logic":
        w.attr("dont_touch", "true")
        w.attr("dont_use", "true")
    else:
        leak = entry["leakage"]
        w.attr("cell_leakage_power", LF.f6(statistics.fmean(leak.values())))
        for when in sorted(leak):
            w.open("leakage_power ()")
            w.attr("when", LF.q(when))
            w.attr("value", LF.f6(leak[when]))
            w.close()
    for p in sorted(pg):
        w.open(f"pg_pin ({LF.q(p)})")
        w.attr("pg_type", LF.q(PG_TYPES[p]))
        w.attr("voltage_name", LF.q(p))
        if p in PG_BIAS and PG_BIAS[p] in pg:
            w.attr("related_bias_pin", LF.q(PG_BIAS[p]))
        if p in ("VPB", "VNB"):
            w.attr("physical_connection", LF.q("device_layer"))
        w.close()
    if cell.kind != "logic":
        w.close()
        return
    for pin in sorted(cell.inputs):
        r, f = pin_caps(entry, pin)
        w.open(f"pin ({LF.q(pin)})")
        w.attr("direction", "input")
        w.attr("capacitance", LF.f6((r + f) / 2))
        w.attr("rise_capacitance", LF.f6(r))
        w.attr("fall_capacitance", LF.f6(f))
        w.attr("related_power_pin", LF.q("VPWR"))
        w.attr("related_ground_pin", LF.q("VGND"))
        w.close()
    for pin in sorted(cell.outputs):
        w.open(f"pin ({LF.q(pin)})")
        w.attr("direction", "output")
        w.attr("function", LF.q(cell.function[pin]))
        w.attr("max_transition", LF.f6(sdc_max_transition()))
        w.attr("max_capacitance", LF.f6(greatest(conv["loads"])))
        w.attr("related_power_pin", LF.q("VPWR"))
        w.attr("related_ground_pin", LF.q("VGND"))
        for rel in sorted(cell.inputs):
            sense = B.sense_from_function(cell, rel, pin)
            if sense is None:
                continue
            t = arc_tables(entry, rel, pin)
            w.open("timing ()")
            w.attr("related_pin", LF.q(rel))
            w.attr("timing_sense", sense)
            w.attr("timing_type", "combinational")
            for k in LF.TIME_TABLES:
                w.table(k, dtmpl, LF.Table(conv["slews"], conv["loads"], t[k]))
            w.close()
            w.open("internal_power ()")
            w.attr("related_pin", LF.q(rel))
            for k in LF.POWER_TABLES:
                w.table(k, etmpl, LF.Table(conv["slews"], conv["loads"], t[k]))
            w.close()
        w.close()
    w.close()


# ------------------------------------------------------------------------------------ specify

def specify_text(lib: LF.Group, cell: Cell) -> list:
    """The lines between the specify markers: one (in => out) = (rise, fall) path per arc, the
    committed tt Liberty's cell_rise and cell_fall at the bench point, in ns."""
    s, c = R.bench_points()[0]
    cells = LF.cells_of(lib)
    if cell.name not in cells:
        raise LF.LibertyError(f"{cell.name} is not in the Liberty file")
    lc = cells[cell.name]
    out = ["  specify"]
    for pin in sorted(cell.outputs):
        p = LF.pin_of(lc, pin)
        for t in sorted(p.sub("timing"), key=lambda g: g.attr("related_pin", "")):
            rise = LF.table(t, "cell_rise").at(s, c)
            fall = LF.table(t, "cell_fall").at(s, c)
            out.append(f"    ({t.attr('related_pin')} => {pin}) = ({rise:.4f}, {fall:.4f});")
    out.append("  endspecify")
    return out


def specify_region(vfile: Path) -> tuple:
    """(lines, begin index, end index) of a Verilog file's generated region."""
    if not Path(vfile).is_file():
        raise ToolError(f"Verilog model missing: {vfile}")
    lines = Path(vfile).read_text().splitlines()
    b = [i for i, ln in enumerate(lines) if ln.strip().startswith(SPECIFY_BEGIN)]
    e = [i for i, ln in enumerate(lines) if ln.strip().startswith(SPECIFY_END)]
    if len(b) != 1 or len(e) != 1 or e[0] < b[0]:
        raise ToolError(f"{vfile}: needs one '{SPECIFY_BEGIN}' line and one '{SPECIFY_END}' line after it")
    return lines, b[0], e[0]


def specify_diffs(vfile: Path, want: list) -> list:
    lines, b, e = specify_region(vfile)
    have = lines[b + 1:e]
    if have == want:
        return []
    return [f"{Path(vfile).name}: specify region {have!r} differs from the one generated from the "
            f"committed tt Liberty {want!r} (run `make update-views`)"]


# ------------------------------------------------------------------------------------ OpenSTA

def opensta_read(libs: list, rundir: Path) -> tuple:
    """(problems, log): OpenSTA reads each file; any Warning or Error line is a problem."""
    need("sta")
    rundir.mkdir(parents=True, exist_ok=True)
    probs = []
    for k, lib in enumerate(libs):
        if not Path(lib).is_file():
            probs.append(f"Liberty file missing: {lib}")
            continue
        tcl = rundir / f"read_{k}.tcl"
        tcl.write_text(f"read_liberty {{{lib}}}\nputs \"READ-OK\"\n")
        p = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], rundir, f"read_{k}.log")
        text = p.stdout + p.stderr
        bad = [ln for ln in text.splitlines() if re.search(r"\b(Warning|Error)\b", ln)]
        if bad or "READ-OK" not in text or p.returncode != 0:
            probs.append(f"OpenSTA on {lib}: {'; '.join(bad[:5]) or 'did not finish reading'} (exit {p.returncode})")
    return probs


# ------------------------------------------------------------------------------------ checks

def regen_diffs(committed: LF.Group, regenerated: LF.Group, cell: str) -> list:
    c = LF.flatten(committed)
    r = LF.flatten(regenerated)
    # the library group's own attributes are compared too (key prefix without a cell)
    d = LF.compare(c, r, [cell], tol("liberty_regen_rel"), tol("liberty_regen_abs_ns"))
    return [str(x) for x in d]


def factor2_ok(ref: float, tol_abs: float) -> bool:
    """A tolerance band catches a halved (and a doubled) value only if it is under |ref| / 2."""
    return tol_abs < 0.5 * abs(ref)


def check_value(name: str, lib_v: float, bench_v: float, rel: float, abs_: float, probs: list,
                figs: dict, need_factor2: bool = True) -> None:
    band = max(rel * abs(bench_v), abs_)
    figs[name] = round(lib_v, 6)
    figs[name + "_bench"] = round(bench_v, 6)
    if need_factor2 and not factor2_ok(bench_v, band):
        probs.append(f"{name}: tolerance {band:.3g} is too loose to catch a factor of 2 on {bench_v:.4g}")
    if abs(lib_v - bench_v) > band:
        probs.append(f"{name}: Liberty {lib_v:.6g} vs separate bench {bench_v:.6g} "
                     f"(limit {rel:.0%}{f' or {abs_ * 1000:g} ps' if abs_ else ''})")


def bench_checks(cell: Cell, lib: LF.Group, bres: dict, figs: dict) -> list:
    """(b) and (c) for one cell at one corner: committed Liberty vs the separate bench."""
    probs = []
    cells = LF.cells_of(lib)
    if cell.name not in cells:
        return [f"{cell.name} is not in the committed Liberty"]
    lc = cells[cell.name]
    # every item the separate bench must have measured (a missing one is a failure, not a skip)
    if len(bres.get("points", {})) != len(R.bench_points()):
        probs.append(f"separate bench: {len(bres.get('points', {}))} points, not {len(R.bench_points())}")
    if set(bres.get("cap", {})) != set(cell.inputs):
        probs.append(f"separate bench: input capacitance of {sorted(bres.get('cap', {}))}, not {sorted(cell.inputs)}")
    want_states = {B.when_of(s) for s in B.states(cell)}
    if set(bres.get("leakage", {})) != want_states:
        probs.append(f"separate bench: leakage states {sorted(bres.get('leakage', {}))}, not {sorted(want_states)}")
    related, pin = bres["arc"]
    p = LF.pin_of(lc, pin)
    t = LF.timing_of(p, related)
    pw = LF.power_of(p, related)
    rel, abs_ns = tol("resim_rel"), tol("resim_abs_ns")
    first = True
    for pname, bv in bres["points"].items():
        s, c = bv["slew_ns"], bv["load_pf"]
        for k in LF.TIME_TABLES:
            check_value(f"{k}@{pname}", LF.table(t, k).at(s, c), bv[k], rel, abs_ns, probs, figs,
                        need_factor2=first)
        if first:                                        # the bench point: senses and energies
            ts = t.attr("timing_sense")
            figs["timing_sense"] = ts
            figs["timing_sense_bench"] = bv["sense"]
            if ts != bv["sense"]:
                probs.append(f"timing_sense: Liberty {ts} vs measured {bv['sense']}")
            erel = tol("liberty_check_energy_rel")
            for k in LF.POWER_TABLES:
                check_value(f"{k}@{pname}", LF.table(pw, k).at(s, c), bv[k], erel, 0.0, probs, figs)
        first = False
    crel = tol("liberty_check_cap_rel")
    for ipin, cv in sorted(bres["cap"].items()):
        ip = LF.pin_of(lc, ipin)
        for attr, bval in (("rise_capacitance", cv["rise"]), ("fall_capacitance", cv["fall"]),
                           ("capacitance", (cv["rise"] + cv["fall"]) / 2)):
            v = ip.attr(attr)
            if v is None:
                probs.append(f"pin {ipin}: no {attr}")
                continue
            check_value(f"{ipin}.{attr}", float(v), bval, crel, 0.0, probs, figs)
    lrel = tol("liberty_check_leakage_rel")
    lib_leak = {g.attr("when"): float(g.attr("value")) for g in lc.sub("leakage_power")}
    for when, bval in sorted(bres["leakage"].items()):
        if when not in lib_leak:
            probs.append(f"leakage_power when {when}: missing")
            continue
        check_value(f"leakage[{when}]", lib_leak[when], bval, lrel, 0.0, probs, figs)
    extra = sorted(set(lib_leak) - set(bres["leakage"]))
    if extra:
        probs.append(f"leakage_power states {extra} are not input states of the cell")
    if bres["leakage"]:
        v = lc.attr("cell_leakage_power")
        if v is None:
            probs.append("no cell_leakage_power")
        else:
            check_value("cell_leakage_power", float(v), statistics.fmean(bres["leakage"].values()),
                        lrel, 0.0, probs, figs)
    # greatest values written: max_transition from the SDC, max_capacitance the largest load index
    mt = p.attr("max_transition")
    if mt is None or abs(float(mt) - sdc_max_transition()) > 1e-9:
        probs.append(f"pin {pin}: max_transition {mt} is not the SDC's {sdc_max_transition()}")
    mc = p.attr("max_capacitance")
    want_mc = greatest(B.lib_conventions()["loads"])
    if mc is None or abs(float(mc) - want_mc) > 1e-9:
        probs.append(f"pin {pin}: max_capacitance {mc} is not the largest load index {want_mc}")
    return probs


# ------------------------------------------------------------------------------------ the step

def lib_path(folder: Path, cor: B.Corner) -> Path:
    return Path(folder) / f"{cor.libname}.lib"


def read_lib(path: Path) -> LF.Group:
    if not Path(path).is_file():
        raise ToolError(f"Liberty file missing: {path}")
    text = Path(path).read_text()
    if not text.strip():
        raise ToolError(f"Liberty file empty: {path}")
    try:
        return LF.parse(text)
    except LF.LibertyError as e:
        raise ToolError(f"{path}: {e}") from None


def characterise(ctx, cors: list) -> tuple:
    """Run the batched characterisation and the separate bench in one pool.
    Returns (char {corner: {cell: entry}}, bench {corner: {cell: result}}, errors {(cell, corner): reason})."""
    errors = {}
    jobs_char, jobs_bench = [], []
    logic = [c for c in ctx.cells if c.kind == "logic"]
    for cell in logic:
        rundir = ctx.cell_dir(cell) / "liberty"
        try:
            jobs_char += B.char_jobs(ctx.build, [cell], cors, lambda c: rundir)
            jobs_bench += R.jobs(ctx.build, cell, cors, rundir)
        except ToolError as e:
            for cor in cors:
                errors[(cell.name, cor.name)] = str(e)
    done = B.run_all(jobs_char + jobs_bench, ctx.jobs)
    done_char, done_bench = done[:len(jobs_char)], done[len(jobs_char):]
    char = {cor.name: {} for cor in cors}
    bres = {cor.name: {} for cor in cors}
    for cell in logic:
        for cor in cors:
            if (cell.name, cor.name) in errors:
                continue
            try:
                char[cor.name].update(B.collect([cell], [cor], done_char)[cor.name])
                bres[cor.name][cell.name] = R.collect(cell, cor, done_bench)
            except ToolError as e:
                errors[(cell.name, cor.name)] = str(e)
    return char, bres, errors


def regenerate(ctx, cors: list) -> tuple:
    """Characterise and write BUILD/liberty/<libname>.lib per corner (and the raw results as JSON)."""
    out = ctx.step_dir("liberty")
    char, bres, errors = characterise(ctx, cors)
    widths = {}
    for cell in ctx.cells:
        try:
            widths[cell.name] = cell_width(ctx.gds(cell), cell.name)
        except ToolError as e:
            for cor in cors:
                errors.setdefault((cell.name, cor.name), str(e))
    for cor in cors:
        ok = [c for c in ctx.cells if c.name in widths and (c.kind != "logic" or c.name in char[cor.name])]
        lib_path(out, cor).write_text(lib_text(cor, ok, char[cor.name], widths))
        (out / f"char_{cor.name}.json").write_text(json.dumps(char[cor.name], indent=1, sort_keys=True))
        (out / f"bench_{cor.name}.json").write_text(json.dumps(bres[cor.name], indent=1, sort_keys=True))
    return char, bres, errors


def lef_area(cells_dir: Path, cell: Cell) -> float:
    """SIZE width x height of the committed LEF view (written by Magic from the GDS): the area's
    independent source."""
    lef = Path(cells_dir) / cell.folder / f"{cell.name}.lef"
    if not lef.is_file():
        raise ToolError(f"committed LEF missing (the area's independent source): {lef}")
    m = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", lef.read_text(), re.M)
    if not m:
        raise ToolError(f"{lef}: no SIZE statement")
    return float(m.group(1)) * float(m.group(2))


def area_diffs(lib: LF.Group, cell: Cell, cells_dir: Path) -> list:
    lc = LF.cells_of(lib).get(cell.name)
    if lc is None or lc.attr("area") is None:
        return [f"{cell.name}: no area in the committed Liberty"]
    a, want = float(lc.attr("area")), lef_area(cells_dir, cell)
    return [] if abs(a - want) <= 1e-6 else [f"area {a} is not the LEF's SIZE product {want:.6f}"]


def gate_cell(cell: Cell, cor: B.Corner, committed: LF.Group | None, regenerated: LF.Group | None,
              bres: dict | None, cells_dir: Path, report: str) -> Verdict:
    subject = f"{cell.name}/{cor.name}"
    probs, figs = [], {}
    if committed is None or regenerated is None:
        raise ToolError("no Liberty to compare")
    d = regen_diffs(committed, regenerated, cell.name)
    figs["regen_diffs"] = len(d)
    probs += [f"(a) {x}" for x in d[:20]] + ([f"(a) ... {len(d) - 20} more"] if len(d) > 20 else [])
    probs += [f"(e) {x}" for x in area_diffs(committed, cell, cells_dir)]
    if cell.kind == "logic":
        if bres is None:
            raise ToolError("no separate-bench result")
        probs += [f"(b/c) {x}" for x in bench_checks(cell, committed, bres, figs)]
        tables = LF.cells_of(regenerated)[cell.name] if cell.name in LF.cells_of(regenerated) else None
        if tables is not None:
            figs["worst_delay_ns"] = round(greatest(
                x for p in tables.sub("pin") for t in p.sub("timing") for k in ("cell_rise", "cell_fall")
                for row in LF.table(t, k).values for x in row), 6)
        if cor.name == "tt":
            vfile = Path(cells_dir) / cell.folder / f"{cell.name}.v"
            probs += [f"(d) {x}" for x in specify_diffs(vfile, specify_text(committed, cell))]
    return Verdict(STEP, subject, not probs, figs, report, probs)


def run(ctx) -> list:
    try:
        cors = B.corners()
        for n in ("liberty_regen_rel", "liberty_regen_abs_ns", "resim_rel", "resim_abs_ns",
                  "liberty_check_cap_rel", "liberty_check_energy_rel", "liberty_check_leakage_rel"):
            tol(n)
        need("ngspice")
        for cor in cors:
            B.model_line(cor)
    except ToolError as e:
        return [fail(STEP, f"{c.name}/{cor}", str(e)) for c in ctx.cells for cor in specmod.corners()] + \
               [fail(STEP, "liberty_opensta", str(e))]
    char, bres, errors = regenerate(ctx, cors)
    out = ctx.step_dir("liberty")
    verdicts = []
    for cor in cors:
        committed = regenerated = None
        cerr = rerr = ""
        try:
            committed = read_lib(lib_path(ctx.lib_dir, cor))
        except ToolError as e:
            cerr = f"committed: {e}"
        try:
            regenerated = read_lib(lib_path(out, cor))
        except ToolError as e:
            rerr = f"regenerated: {e}"
        for cell in ctx.cells:
            subj = f"{cell.name}/{cor.name}"
            why = errors.get((cell.name, cor.name)) or cerr or rerr
            if why:
                verdicts.append(fail(STEP, subj, why, str(lib_path(ctx.lib_dir, cor))))
                continue
            try:
                verdicts.append(gate_cell(cell, cor, committed, regenerated, bres[cor.name].get(cell.name),
                                          ctx.cells_dir, str(lib_path(ctx.lib_dir, cor))))
            except (ToolError, LF.LibertyError, KeyError) as e:
                verdicts.append(fail(STEP, subj, f"{type(e).__name__}: {e}", str(lib_path(ctx.lib_dir, cor))))
    try:
        libs = [lib_path(ctx.lib_dir, c) for c in cors] + [lib_path(out, c) for c in cors]
        probs = opensta_read(libs, out / "opensta")
        verdicts.append(Verdict(STEP, "liberty_opensta", not probs, {"files": len(libs)},
                                str(out / "opensta"), probs))
    except ToolError as e:
        verdicts.append(fail(STEP, "liberty_opensta", str(e)))
    return verdicts
