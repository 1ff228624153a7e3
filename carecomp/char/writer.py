"""The Liberty writer: the text of one corner's library from the characterisation results
(carecomp.char.sweep.collect), in the kit's conventions (docs/specification.md, Liberty
conventions). Each timing and internal_power table holds, point by point, the greatest value over
the side-input states that sensitise its arc; an input pin's capacitance is the greatest over the
side states it was measured under.
"""
from __future__ import annotations

import statistics

from ..cells import Cell
from .. import spec as specmod
from ..tech import ToolError, template
from . import bench as B
from . import libfile as LF


def sdc_max_transition() -> float:
    return float(specmod.spec()["sdc"]["max_transition_ns"])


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
 *   a reading under gmin x vdd^2 (the .op's resolution) is written as 0; cell_leakage_power is
 *   the mean over the states so written (0 when under that floor).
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
        if cell.has_devices and cell.name not in char:
            continue                                      # failed to characterise: left out
        write_cell(w, cell, char.get(cell.name), widths[cell.name], f"delay_{n1}x{n2}", f"energy_{n1}x{n2}",
                   cor.vdd)
    w.close()
    return w.text()


PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
PG_BIAS = {"VPWR": "VPB", "VGND": "VNB"}


def leak_floor_nw(gmin_s: float, vdd: float) -> float:
    """The least leakage the leakage .op resolves: one gmin conductance across the supply,
    gmin x vdd^2, in nW. A cell with no channel path from VPWR to VGND in some state (a tie: each
    output's device ends on the output; mux2tg_1: VPWR reaches only the n-well, and with A0 and
    A1 high every p+ diffusion in it sits at VPWR) reads a residue of the gmin conductances, under
    this floor and of either sign; it is written as 0."""
    return gmin_s * vdd * vdd * 1e9


def leak_written(nw: float, floor: float) -> float:
    """A leakage figure as written: 0 when its magnitude is under the floor."""
    return 0.0 if abs(nw) < floor else nw


def leak_figures(leak: dict, gmin_s: float, vdd: float) -> tuple:
    """({when: nW} as written, cell_leakage_power): each state under the floor written as 0; the
    cell's figure the mean of the written states, itself 0 when under the floor."""
    floor = leak_floor_nw(gmin_s, vdd)
    states = {w: leak_written(v, floor) for w, v in leak.items()}
    return states, leak_written(statistics.fmean(states.values()), floor)


def write_cell(w: LF.Writer, cell: Cell, entry: dict | None, width: float, dtmpl: str, etmpl: str,
               vdd: float) -> None:
    conv = B.lib_conventions()
    w.open(f"cell ({LF.q(cell.name)})")
    for c, t in sorted(cell.complement.items()):
        w.raw(f"/* the cell assumes {c} = !{t}: only such input states were characterised, and the arcs "
              f"from {t} and {c} were simulated with the other pin switching the other way on the same ramp */")
    if cell.diffusion_inputs:
        w.raw(f"/* pins {', '.join(cell.diffusion_inputs)} drive diffusion: their capacitance is the charge a "
              f"library driver delivers into the pin / vdd (docs/specification.md, Liberty conventions) */")
    w.attr("area", LF.f6(area_um2(width)))
    pg = [p.name for p in cell.pins if not p.is_signal]
    if not cell.has_devices:
        w.attr("dont_touch", "true")
        w.attr("dont_use", "true")
    else:
        leak, mean = leak_figures(entry["leakage"], conv["gmin"], vdd)    # under the .op's floor: 0
        w.attr("cell_leakage_power", LF.f6(mean))
        # a tie cell (no inputs) has one state: cell_leakage_power alone, as the kit's conb_1
        for when in (sorted(leak) if cell.inputs else []):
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
    if not cell.has_devices:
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
