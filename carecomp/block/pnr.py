"""Place and route of the block with plain OpenROAD Tcl (pnr.tcl), and the reading of its results.

Design choices of the block (not limits): the placement density, the aspect of the core, the
margins, the tap spacing and the power straps are the constants below; every length is snapped
to whole sites and rows of the rule table.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import tech, tools
from ..tech import ToolError

TCL = Path(__file__).with_name("pnr.tcl")

UTILISATION = 0.45          # logic cell area / core area
DENSITY = 0.60              # global placement target density
MARGIN_SITES = 8            # die edge to core, x (room for the pins)
MARGIN_ROWS = 1             # die edge to core, y
TAP_DISTANCE_UM = float(tech.template()["tap_distance"])   # tapcell -distance (the rule table's)
STRAP_LAYER = "met4"
STRAP_W_UM = 1.6
STRAP_MIN_PAIRS = 2         # at least this many VPWR/VGND strap pairs over the core
PIN_HLAYER, PIN_VLAYER = "met3", "met2"
SIGNAL_LAYERS = "met1-met4"
THREADS = 4

_RESULT = re.compile(r"^CCRESULT (\S+) (.*)$", re.M)


@dataclass
class Floorplan:
    sites: int               # core width in sites
    rows: int                # core height in rows
    margin_sites: int = MARGIN_SITES
    margin_rows: int = MARGIN_ROWS

    def _um(self):
        t = tech.template()
        return float(t["site"]["width"]), float(t["row_height"])

    @property
    def core(self) -> tuple:
        sw, rh = self._um()
        x0, y0 = self.margin_sites * sw, self.margin_rows * rh
        return (x0, y0, x0 + self.sites * sw, y0 + self.rows * rh)

    @property
    def die(self) -> tuple:
        sw, rh = self._um()
        return (0.0, 0.0, (self.sites + 2 * self.margin_sites) * sw, (self.rows + 2 * self.margin_rows) * rh)


def lef_sizes(lef: Path) -> dict:
    """{macro: (width, height)} from a LEF file."""
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1", Path(lef).read_text(), re.S | re.M):
        sz = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(2))
        if sz:
            out[m.group(1)] = (float(sz.group(1)), float(sz.group(2)))
    return out


def netlist_masters(verilog: Path) -> dict:
    """{master: count} of the instances of a structural Verilog netlist (library cells only)."""
    lib = tech.library()
    out: dict = {}
    for m in re.finditer(rf"^\s*({re.escape(lib)}__\w+)\s+\\?\S+\s*\(", Path(verilog).read_text(), re.M):
        out[m.group(1)] = out.get(m.group(1), 0) + 1
    return out


def plan(verilog: Path, lef: Path, utilisation: float = UTILISATION) -> Floorplan:
    """A core of whole sites and rows holding the netlist's cells at the given utilisation."""
    sizes = lef_sizes(lef)
    sw = float(tech.template()["site"]["width"])
    rh = float(tech.template()["row_height"])
    masters = netlist_masters(verilog)
    if not masters:
        raise ToolError(f"no {tech.library()} instances in {verilog}")
    missing = [m for m in masters if m not in sizes]
    if missing:
        raise ToolError(f"cells of the netlist missing from the LEF {lef}: {missing}")
    sites = sum(round(sizes[m][0] / sw) * n for m, n in masters.items())
    need = sites / utilisation                        # sites of core area
    rows = max(2, round(math.sqrt(need * sw / rh)))   # a roughly square core
    return Floorplan(sites=math.ceil(need / rows), rows=rows)


def tracks_arg() -> str:
    return " ".join("{%s %s %s %s %s}" % (layer, t["x_offset"], t["x_pitch"], t["y_offset"], t["y_pitch"])
                    for layer, t in tech.template()["tracks"].items())


def straps(fp: Floorplan) -> tuple:
    """(pitch, offset) of the vertical straps: at least STRAP_MIN_PAIRS pairs over the core."""
    sw = float(tech.template()["site"]["width"])
    width = fp.sites * sw
    pitch = math.floor(width / STRAP_MIN_PAIRS / sw) * sw
    if pitch < 4 * STRAP_W_UM:
        raise ToolError(f"core {width:.2f} um too narrow for {STRAP_MIN_PAIRS} strap pairs of {STRAP_W_UM} um")
    offset = math.floor(pitch / 4 / sw) * sw
    return round(pitch, 3), round(offset, 3)


def environment(fp: Floorplan, tlef: Path, lef: Path, lib: Path, verilog: Path, sdc: Path, top: str,
                tap: str, fill: str) -> dict:
    t = tech.template()
    pitch, offset = straps(fp)
    return {
        "CC_THREADS": str(THREADS), "CC_TLEF": str(tlef), "CC_LEF": str(lef), "CC_LIB": str(lib),
        "CC_VERILOG": str(verilog), "CC_TOP": top, "CC_SDC": str(sdc), "CC_SITE": t["site"]["name"],
        "CC_DIE": " ".join(f"{v:.3f}" for v in fp.die), "CC_CORE": " ".join(f"{v:.3f}" for v in fp.core),
        "CC_TRACKS": tracks_arg(), "CC_PIN_HLAYER": PIN_HLAYER, "CC_PIN_VLAYER": PIN_VLAYER,
        "CC_TAP_DISTANCE": str(TAP_DISTANCE_UM), "CC_TAP": tap, "CC_FILL": fill,
        "CC_RAIL_LAYER": t["rails"]["layer"], "CC_RAIL_W": str(t["rails"]["width"]),
        "CC_STRAP_LAYER": STRAP_LAYER, "CC_STRAP_W": str(STRAP_W_UM),
        "CC_STRAP_PITCH": f"{pitch:.3f}", "CC_STRAP_OFFSET": f"{offset:.3f}",
        "CC_DENSITY": str(DENSITY), "CC_SIGNAL_LAYERS": SIGNAL_LAYERS,
    }


def parse_log(text: str) -> dict:
    """CCRESULT lines of pnr.tcl -> {drvs, rows, masters, placement_ok, done}; missing -> ToolError."""
    res: dict = {"masters": {}}
    for key, val in _RESULT.findall(text):
        if key == "master":
            m, n = val.split()
            res["masters"][m] = int(n)
        else:
            try:
                res[key] = int(val)
            except ValueError:
                raise ToolError(f"pnr log: unparsed result {key} {val!r}")
    for key in ("rows", "placement_ok", "drvs", "done"):
        if key not in res:
            raise ToolError(f"pnr log: no {key} result (the script stopped early)")
    if not res["masters"]:
        raise ToolError("pnr log: no instance counts")
    errors = re.findall(r"^\[ERROR [^\]]+\].*$", text, re.M)
    if errors:
        raise ToolError(f"pnr log has errors: {errors[:3]}")
    return res


def drt_report_count(path: Path) -> int:
    """Violations listed in the detailed router's report (-output_drc); a missing report is a ToolError."""
    if not Path(path).is_file():
        raise ToolError(f"detailed route wrote no violation report {path}")
    return len(re.findall(r"^\s*violation type:", Path(path).read_text(errors="replace"), re.M))


def tech_alias(rundir: Path, tlef: Path) -> Path:
    """OpenROAD names a LEF library after its file name: carecomp_sc.tlef and carecomp_sc.lef would
    clash ("library already exists" and the cells are dropped), so the run folder reads the tech
    LEF through a link with its own name."""
    link = rundir / f"{tech.library()}_tech.tlef"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(tlef)
    return link


def widest_first(fills: list, lef: Path) -> list:
    """The fill masters ordered by their LEF width, widest first (as the kit's flows list them for
    filler_placement), equal widths by name; a fill missing from the LEF is a ToolError."""
    sizes = lef_sizes(lef)
    missing = [f for f in fills if f not in sizes]
    if missing:
        raise ToolError(f"fill cells not in {lef}: {missing}")
    return sorted(fills, key=lambda f: (-sizes[f][0], f))


def run(rundir: Path, tlef: Path, lef: Path, lib: Path, verilog: Path, sdc: Path, top: str, tap: str,
        fill: str) -> dict:
    """Run pnr.tcl in rundir; return the parsed results plus the floorplan and output paths."""
    tools.need("openroad")
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    tlef, lef, lib, verilog, sdc = (Path(p).resolve() for p in (tlef, lef, lib, verilog, sdc))
    for p in (tlef, lef, lib, verilog, sdc):
        if not p.is_file():
            raise ToolError(f"block input missing: {p}")
    fp = plan(verilog, lef)
    tlef = tech_alias(rundir, tlef)
    fill = " ".join(widest_first(fill.split(), lef))
    env = environment(fp, tlef, lef, lib, verilog, sdc, top, tap, fill)
    p = tools.run(["openroad", "-no_init", "-exit", str(TCL)], rundir, "pnr.log", env=env)
    text = (rundir / "pnr.log").read_text()
    if p.returncode != 0:
        tail = " | ".join(text.strip().splitlines()[-5:])
        raise ToolError(f"openroad exited {p.returncode} (see {rundir / 'pnr.log'}): {tail}")
    res = parse_log(text)
    res["drt_report_violations"] = drt_report_count(rundir / "drt.rpt")
    if res["drt_report_violations"] != res["drvs"]:
        raise ToolError(f"detailed route: {res['drvs']} DRVs counted but {res['drt_report_violations']} "
                        f"violations in {rundir / 'drt.rpt'}")
    res["warnings"] = len(re.findall(r"^\[WARNING ", text, re.M))
    res.update(floorplan={"sites": fp.sites, "rows": fp.rows, "die": fp.die, "core": fp.core},
               def_=rundir / f"{top}.def", pwr_v=rundir / f"{top}.pwr.v",
               routed_v=rundir / f"{top}.routed.v", odb=rundir / f"{top}.odb", log=rundir / "pnr.log")
    for k in ("def_", "pwr_v", "routed_v", "odb"):
        if not res[k].is_file():
            raise ToolError(f"openroad wrote no {res[k].name}")
    return res
