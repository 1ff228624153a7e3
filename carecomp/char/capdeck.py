"""The characteriser's input-capacitance deck (carecomp.char.bench re-exports it).

Every (input, side vector) of cap_groups runs one after the other in one ngspice process on the
C-only netlist, at the bench point (docs/spec.yaml bench): the pin ramps up and down at the bench
transition, its complement partner (cell.yaml complement) the other way on the same ramp, the side
inputs sit at their levels. The charge into the pin over each half, divided by vdd, is its rise and
fall capacitance.

  * A pin that drives only gates: an ideal linear ramp at the pin; every output at the bench load.
  * A pin that drives diffusion (cell.yaml diffusion_inputs): an ideal source hides the current the
    pin draws from its driver, so the pin is driven by the library cell of docs/spec.yaml
    liberty.diffusion_pins.driver (its R+C extraction in the build) whose input takes the ramp of
    the bench transition; a 0 V meter between the driver's output and the pin reads the charge the
    driver delivers over each half (the edge and its settling); every output of the cell carries
    liberty.diffusion_pins.out_load_pf. A held diffusion pin is held through its own driver too.

ngspice's time step is bounded at CAP_TMAX_NS (not the arc decks' tenth of the ramp): the charge is
integrated from the computed points, and the driver's output edge is much faster than the bench
ramp. At tt, mux2tg_1's S (A0=1, A1=0) read 0.002432 pF with the arc decks' 20 ps bound, 0.002577
at 5 ps and 0.002560 at 2, 1 and 0.5 ps (the trapezoid rule, the build's C-only extraction).
"""
from __future__ import annotations

from pathlib import Path

from .. import CELLS_DIR
from .. import spec as specmod
from ..cells import Cell, load
from ..tech import ToolError
from . import bench as B


CAP_TMAX_NS = 0.002       # largest time step of a capacitance run (see the module's note)


def diffusion_spec() -> dict:
    try:
        d = specmod.spec()["liberty"]["diffusion_pins"]
        return {"driver": str(d["driver"]), "out_load_pf": float(d["out_load_pf"])}
    except (KeyError, TypeError, ValueError):
        raise ToolError("docs/spec.yaml has no liberty.diffusion_pins.driver / out_load_pf") from None


def driver_cell(cells_dir: Path = CELLS_DIR) -> Cell:
    """The library cell that drives a diffusion-driving pin (one input, one output)."""
    try:
        c = load(diffusion_spec()["driver"], cells_dir)
    except FileNotFoundError as e:
        raise ToolError(f"diffusion-pin driver: {e}") from None
    if len(c.inputs) != 1 or len(c.outputs) != 1 or \
            [c.evaluate({c.inputs[0]: v})[c.outputs[0]] for v in (0, 1)] != [0, 1]:
        raise ToolError(f"diffusion-pin driver {c.name} is not a one-input buffer")
    return c


def driver_netlist(build: Path) -> Path:
    """The driver's R+C extraction in the build (the delay figure's netlist); it must exist."""
    return B.cell_netlist(build, driver_cell(), "delay")


def driver_lines(drv: Cell, drv_net: Path, pin: str, src: str, out: str) -> list:
    """X line of the driver of `pin`: its input on node src, its output on node out."""
    ports = B.subckt_pins(drv_net, drv.name)
    nodes = []
    for p in ports:
        if p in B.POWER_PINS:
            nodes.append(B.POWER_PINS[p])
        elif p == drv.inputs[0]:
            nodes.append(src)
        elif p == drv.outputs[0]:
            nodes.append(out)
        else:
            raise ToolError(f"driver {drv.name}: port {p!r} of {Path(drv_net).name} is not a pin")
    if len(nodes) != len(drv.pin_names):
        raise ToolError(f"driver {drv.name}: ports {ports} are not its pins {drv.pin_names}")
    return [f"Xdrv_{pin.lower()} {' '.join(nodes)} {drv.name}"]


def _pulse(a: str, b: str, w: dict) -> str:
    r = w["ramp"]
    return (f"[ {a} {b} {B.fmt(w['td'])}n {B.fmt(r)}n {B.fmt(r)}n "
            f"{B.fmt(w['tmid'] - w['td'] - r)}n {B.fmt(2 * w['tstop'])}n ]")


def cap_deck(cell: Cell, cor, netlist: Path, groups: list, driver_net: Path | None = None) -> str:
    """The deck of every (input, side vector) of groups. driver_net: the driver's netlist
    (driver_netlist(build)), needed when the cell has diffusion_inputs."""
    slew, load = B.bench_point()
    w = B.point_window(slew, load)
    diff = [i for i in cell.inputs if i in cell.diffusion_inputs]
    if diff:
        if driver_net is None:
            raise ToolError(f"{cell.name}: diffusion inputs {diff} need the driver's netlist")
        drv = driver_cell()
        out_load = diffusion_spec()["out_load_pf"]
    L = B.deck_head(f"{cell.name} input capacitance per pin and side state, corner {cor.name}", cor, netlist, cell)
    if diff:
        L.insert(2, f".include {Path(driver_net).resolve()}")
    for i in cell.inputs:
        if i in diff:
            L.append(f"Vin_{i.lower()} s_{i.lower()} 0 PULSE(0 0 0.1n 0.1n 0.1n 1n 10n)")
            L += driver_lines(drv, driver_net, i, f"s_{i.lower()}", f"q_{i.lower()}")
            L.append(f"Vq_{i.lower()} q_{i.lower()} {B.signal_node(i)} 0")
        else:
            L.append(f"Vin_{i.lower()} {B.signal_node(i)} 0 PULSE(0 0 0.1n 0.1n 0.1n 1n 10n)")
    for o in cell.outputs:
        L.append(f"Cl_{o.lower()} {B.signal_node(o)} 0 {B.fmt(load)}p")
    L.append(".control")
    vdd = B.fmt(cor.vdd)
    for k, (rel, side) in enumerate(groups):
        comp = cell.partner(rel)
        for i in cell.inputs:
            if i == rel:
                L.append(f"alter @vin_{i.lower()}[pulse] = {_pulse('0', vdd, w)}")
            elif i == comp:
                L.append(f"alter @vin_{i.lower()}[pulse] = {_pulse(vdd, '0', w)}")
            else:
                lvl = B.fmt(cor.vdd * side[i])
                L.append(f"alter @vin_{i.lower()}[pulse] = [ {lvl} {lvl} 0.1n 0.1n 0.1n 1n 10n ]")
        if diff:
            for o in cell.outputs:
                L.append(f"alter cl_{o.lower()} = {B.fmt(out_load if rel in diff else load)}p")
        meter = f"Vq_{rel.lower()}" if rel in diff else f"Vin_{rel.lower()}"
        L.append(f"echo \"CAP {k}\"")
        L.append(f"tran 1p {B.fmt(w['tend'])}n 0 {B.fmt(min(w['tmax'], CAP_TMAX_NS))}n")
        L.append(f"meas tran c1 INTEG i({meter}) FROM={B.fmt(w['td'])}n TO={B.fmt(w['tmid'])}n")
        L.append(f"meas tran c2 INTEG i({meter}) FROM={B.fmt(w['tmid'])}n TO={B.fmt(w['tstop'])}n")
        L.append("destroy all")
    L += ["echo \"END\"", "quit", ".endc", ".end", ""]
    return "\n".join(L)


def cap_values(text: str, cell: Cell, cor, groups: list) -> list:
    """[{"related", "side", "rise", "fall"}] (pF) from a cap_deck run: charge into the pin / vdd.
    A source's current flows into its + node, so charging the pin reads negative on an ideal
    source; a meter from the driver to the pin reads the current into the pin positive."""
    pts = B.parse_points(text, B.MEAS_CAP, marker="CAP")
    out = []
    for k, (rel, side) in enumerate(groups):
        if (str(k),) not in pts:
            raise ToolError(f"{cell.name}: no input capacitance result for {rel} at side state {side}")
        v = pts[(str(k),)]
        sign = 1.0 if rel in cell.diffusion_inputs else -1.0
        out.append({"related": rel, "side": dict(side), "rise": sign * v["c1"] / cor.vdd * 1e12,
                    "fall": -sign * v["c2"] / cor.vdd * 1e12})
    return out
