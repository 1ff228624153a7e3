"""Running the characterisation: one ngspice process per job (one thread each, a run folder of its
own, up to `workers` at a time), the job list of a library (char_jobs) and the tables collected from
the finished jobs (collect). The decks themselves are carecomp.char.bench's.

A job whose ngspice exits non-zero, crashes or hangs carries its error; collect raises ToolError on
it (never a pass or a zero).
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..tech import ToolError
from ..tools import need, run, spiceinit
from . import bench as B


# ----------------------------------------------------------------------------------- running

@dataclass
class Job:
    rundir: Path
    deck: str
    log: str = "ngspice.log"
    result: str = ""
    error: str = ""
    tag: tuple = field(default_factory=tuple)


def run_ngspice(job: Job) -> Job:
    d = Path(job.rundir)
    d.mkdir(parents=True, exist_ok=True)
    spiceinit(d)
    (d / "deck.sp").write_text(job.deck)
    try:
        p = run(["ngspice", "-b", "deck.sp"], d, job.log)
        job.result = p.stdout + p.stderr
        if p.returncode != 0:
            job.error = f"ngspice exited {p.returncode} (see {d / job.log})"
    except ToolError as e:
        job.error = str(e)
    return job


def run_all(jobs: list, workers: int) -> list:
    need("ngspice")
    with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        return list(ex.map(run_ngspice, jobs))


# ----------------------------------------------------------------------------------- characterise

def char_jobs(build: Path, cells: list, cors: list, rundir_of) -> list:
    """One job per (cell, corner, arc group) on the R+C netlist; the first group's process also
    runs the leakage states (a cell with no arc gets a leakage-only job); one input-capacitance job
    per (cell, corner) on the C-only netlist."""
    conv = B.lib_conventions()
    jobs = []
    for cell in cells:
        if not cell.has_devices:                  # logic and tie cells; taps and fills have no figures
            continue
        net = B.cell_netlist(build, cell, "delay")
        if B.cell_netlist(build, cell, "leakage") != net:
            raise ToolError(f"{cell.name}: leakage and delay are read from different netlists; the "
                            f"characteriser runs them in one process")
        cnet = B.cell_netlist(build, cell, "capacitance")
        dnet = B.driver_netlist(build) if cell.diffusion_inputs else None
        for cor in cors:
            groups = B.arc_groups(cell)
            cgroups = B.cap_groups(cell)
            if cgroups:
                jobs.append(Job(rundir_of(cell) / f"char_{cor.name}_cap", B.cap_deck(cell, cor, cnet, cgroups, dnet),
                                tag=("cap", cell.folder, cor.name)))
            for n, g in enumerate(groups):
                jobs.append(Job(rundir_of(cell) / f"char_{cor.name}_{g.key}",
                                B.arc_deck(cell, cor, net, g, conv["slews"], conv["loads"], leak=(n == 0)),
                                tag=("arc", cell.folder, cor.name, g.key) + (("leak",) if n == 0 else ())))
            if not groups:
                jobs.append(Job(rundir_of(cell) / f"char_{cor.name}_leak", B.leak_deck(cell, cor, net),
                                tag=("arc", cell.folder, cor.name, "", "leak")))
    return jobs


def collect(cells: list, cors: list, jobs: list) -> dict:
    """{corner: {cell name: {"arcs": [...], "caps": [...], "leakage": {when: nW}}}} from finished
    jobs."""
    conv = B.lib_conventions()
    by_tag = {j.tag: j for j in jobs}
    res = {cor.name: {} for cor in cors}
    for cell in cells:
        if not cell.has_devices:                  # logic and tie cells; taps and fills have no figures
            continue
        for cor in cors:
            entry = {"arcs": [], "caps": [], "leakage": {}}
            for g in B.arc_groups(cell):
                j = by_tag.get(("arc", cell.folder, cor.name, g.key)) or \
                    by_tag[("arc", cell.folder, cor.name, g.key, "leak")]
                if j.error:
                    raise ToolError(f"{cell.name} {cor.name} {g.key}: {j.error}")
                pts = B.parse_points(j.result, ())
                table = [[None] * len(conv["loads"]) for _ in conv["slews"]]
                for i, s in enumerate(conv["slews"]):
                    for k, c in enumerate(conv["loads"]):
                        if (str(i), str(k)) not in pts:
                            raise ToolError(f"{cell.name} {cor.name} {g.key}: no result at point {i} {k}")
                        table[i][k] = B.point_values(pts[(str(i), str(k))], g, cor, c,
                                                   f"{cor.name} slew {s} load {c}")
                entry["arcs"].append({"related": g.related, "pin": g.pin, "side": g.side,
                                      "positive": g.positive, "points": table})
            j = next(j for t, j in by_tag.items() if t[:3] == ("arc", cell.folder, cor.name) and t[-1] == "leak")
            if j.error:
                raise ToolError(f"{cell.name} {cor.name} leakage: {j.error}")
            entry["leakage"] = B.leak_values(j.result, cell, cor)
            cgroups = B.cap_groups(cell)
            if cgroups:
                j = by_tag.get(("cap", cell.folder, cor.name))
                if j is None:
                    raise ToolError(f"{cell.name} {cor.name}: no input-capacitance run")
                if j.error:
                    raise ToolError(f"{cell.name} {cor.name} input capacitance: {j.error}")
                entry["caps"] = B.cap_values(j.result, cell, cor, cgroups)
            res[cor.name][cell.name] = entry
    return res
