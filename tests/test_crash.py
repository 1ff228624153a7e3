"""Crashes and hangs of the tools of every step of carecomp.flow.STEPS.

A stand-in named like the real tool is put first on PATH in a folder of the test:
  crash    writes a line to stderr and exits 3;
  hang     starts a subshell that starts `sleep 600`, both in the background, and waits;
  silent   exits 0 and writes nothing (a check that cannot read its output must fail too).
The steps that run no external tool (gds, kitxor) run in a child Python process under the hang
guard (carecomp.guard); their stand-ins are a cell generator on a copy of cells/ (gds) and a
klayout.db whose Layout.read is replaced by a sitecustomize module on PYTHONPATH (kitxor), which
raise, end the process with exit status 3, or sleep.
Every case runs the step with carecomp.flow.run_step on inv_2, in a copy of a small build made
once per test process (GDS of every cell, the extraction of inv_2, the merged cell LEF), and must
give failing verdicts whose reason names the tool and says it exited 3, hung past the guard
(CARECOMP_HANG_GUARD_S, a few seconds here), or wrote no usable output. After a hang no process
that a stand-in started is left running.
"""
from __future__ import annotations

import os
import re
import shutil
import time
from pathlib import Path

import pytest

from carecomp import flow, tech
from carecomp.cells import all_cells
from conftest import ROOT

GUARD_S = 4            # CARECOMP_HANG_GUARD_S of the hang cases
RC = 3                 # the exit status of a crashing stand-in
CELL = "inv_2"

# step -> the tools it runs (each gets a crash, a hang and a silent stand-in)
TOOLS = {
    "drc_magic": ["magic"],
    "drc_klayout": ["klayout"],
    "extract": ["magic"],
    "lvs": ["netgen"],
    "sim": ["iverilog", "vvp", "ngspice"],
    "lef": ["magic"],
    "liberty": ["ngspice", "sta"],
    "block": ["openroad"],
}
# The Liberty step's OpenSTA read comes after the characterisation (88 s of ngspice for inv_2
# with --jobs 1 on the machine these tests were written on); in the sta cases ngspice is a crashing stand-in too, and only the OpenSTA verdict is
# judged for sta's reason.
ALSO = {("liberty", "sta"): {"ngspice": "crash"}}
# the name a reason may give the tool by
NAMES = {"sta": r"(sta|OpenSTA)"}


def _named(step: str, tool: str, subject: str) -> bool:
    """Whether the verdict of `subject` must give the tool's reason (every other verdict of the
    step must fail too, except where noted in _may_pass)."""
    if step == "lef":
        return subject != tech.library()         # the merged LEF fails for the missing cell LEF
    if step == "liberty":
        return (subject == "liberty_opensta") == (tool == "sta")
    return True


def _may_pass(step: str, tool: str, subject: str) -> bool:
    """The Liberty step's OpenSTA read of the committed files does not use ngspice; the sim step's
    function-only corners run ngspice alone (the Verilog model is checked once, in the cell's own
    verdict, which must fail)."""
    if step == "liberty" and tool == "ngspice" and subject == "liberty_opensta":
        return True
    return step == "sim" and tool in ("iverilog", "vvp") and subject.endswith(".function_corners")


# ------------------------------------------------------------------------------------ helpers
@pytest.fixture(scope="session")
def base_build(tmp_path_factory) -> Path:
    """GDS of every cell, the Magic extraction of inv_2, the merged cell LEF of the committed LEFs."""
    from carecomp.layout import build as gds_step
    from carecomp.lef import merge as lef_merge
    from carecomp.lvs import extract
    b = tmp_path_factory.mktemp("crash_base") / "build"
    cells = all_cells(ROOT / "cells")
    ctx = flow.Context(build=b, cells=cells, jobs=1)
    assert all(v.passed for v in gds_step.run(ctx))
    ctx.cells = [c for c in cells if c.folder == CELL]
    assert all(v.passed for v in extract.run(ctx))
    lef_merge.merge([ROOT / "cells" / c.folder / f"{c.name}.lef" for c in cells], lef_merge.merged_path(b))
    return b


def _ctx(base: Path, tmp_path: Path, cells_dir: Path = ROOT / "cells") -> flow.Context:
    b = tmp_path / "build"
    shutil.copytree(base, b)
    cells = [c for c in all_cells(cells_dir) if c.folder == CELL]
    return flow.Context(build=b, cells=cells, jobs=4, cells_dir=cells_dir, lib_dir=ROOT / "lib")


def _standin(bin_dir: Path, tool: str, kind: str, pids: Path) -> None:
    body = {
        "crash": f'echo "stand-in {tool}: crashing" >&2\nexit {RC}\n',
        "hang": f'(sleep 600 & echo $! >> "{pids}"; wait) &\necho $! >> "{pids}"\nwait\n',
        "silent": "exit 0\n",
    }[kind]
    f = bin_dir / tool
    f.write_text(f'#!/bin/sh\n# stand-in for {tool}: {kind}\necho $$ >> "{pids}"\n{body}')
    f.chmod(0o755)


def _alive(pid: int) -> bool:
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return False
    return stat.rsplit(")", 1)[1].split()[0] != "Z"     # a zombie has ended


def _assert_none_left(pids: Path) -> None:
    assert pids.is_file(), "the stand-in never ran"
    ids = [int(x) for x in pids.read_text().split()]
    assert ids
    end = time.time() + 10
    while time.time() < end and any(_alive(p) for p in ids):
        time.sleep(0.1)
    left = [p for p in ids if _alive(p)]
    assert not left, f"processes the stand-in started are still running: {left}"


def _reason_re(tool_re: str, kind: str) -> str:
    if kind == "crash":
        return rf"(?i)\b{tool_re}\b.*\bexit(ed)?\s+{RC}\b"
    return rf"(?i)\b{tool_re}\b.*hung past the guard of {GUARD_S:g} s"


def _run(step: str, ctx, monkeypatch, kind: str) -> list:
    if kind == "hang":
        monkeypatch.setenv("CARECOMP_HANG_GUARD_S", str(GUARD_S))
    else:
        monkeypatch.delenv("CARECOMP_HANG_GUARD_S", raising=False)
    vs = flow.run_step(step, ctx)
    assert vs, f"{step}: no verdict"
    return vs


def _show(vs) -> str:
    return "\n".join(v.line() for v in vs)


# ------------------------------------------------------------------ the steps that run a tool
TOOL_CASES = [(s, t, k) for s, ts in TOOLS.items() for t in ts for k in ("crash", "hang")]


@pytest.mark.parametrize("step,tool,kind", TOOL_CASES, ids=[f"{s}-{t}-{k}" for s, t, k in TOOL_CASES])
def test_tool_crash_or_hang_fails(step, tool, kind, base_build, tmp_path, monkeypatch):
    bin_dir = tmp_path / "standin"
    bin_dir.mkdir()
    pids = bin_dir / "pids"
    _standin(bin_dir, tool, kind, pids)
    for other, okind in ALSO.get((step, tool), {}).items():
        _standin(bin_dir, other, okind, bin_dir / "pids_other")
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    vs = _run(step, _ctx(base_build, tmp_path), monkeypatch, kind)
    want = _reason_re(NAMES.get(tool, re.escape(tool)), kind)
    for v in vs:
        if _may_pass(step, tool, v.subject):
            continue
        assert not v.passed, f"{step} passed with a {kind}ing {tool}:\n{_show(vs)}"
        if _named(step, tool, v.subject):
            assert any(re.search(want, r) for r in v.reasons), \
                f"{step} {v.subject}: no reason matching {want!r}:\n{_show(vs)}"
    assert any(_named(step, tool, v.subject) for v in vs), _show(vs)
    if kind == "hang":
        _assert_none_left(pids)


# ------------------------------------------------- a stand-in that exits 0 and writes nothing
# step, tool -> what the reason must say (the output the step could not read)
SILENT = {
    ("drc_magic", "magic"): r"(?i)magic wrote no DRC listing",
    ("drc_klayout", "klayout"): r"(?i)klayout wrote no report",
    ("extract", "magic"): r"(?i)magic extraction .* did not finish",
    ("lvs", "netgen"): r"(?i)netgen wrote no report",
    ("sim", "iverilog"): r"(?i)vvp exited",
    ("sim", "vvp"): r"(?i)Verilog .*missing",
    ("sim", "ngspice"): r"(?i)(missing|no .* line)",
    ("lef", "magic"): r"(?i)magic lef write did not finish",
    ("liberty", "ngspice"): r"(?i)ngspice did not reach the end of its .control block",
    ("liberty", "sta"): r"(?i)OpenSTA .*did not finish reading",
    ("block", "openroad"): r"(?i)P&R could not run: pnr log: .*stopped early",
}


@pytest.mark.parametrize("step,tool", list(SILENT), ids=[f"{s}-{t}" for s, t in SILENT])
def test_tool_silent_exit_0_fails(step, tool, base_build, tmp_path, monkeypatch):
    bin_dir = tmp_path / "standin"
    bin_dir.mkdir()
    _standin(bin_dir, tool, "silent", bin_dir / "pids")
    for other, okind in ALSO.get((step, tool), {}).items():
        _standin(bin_dir, other, okind, bin_dir / "pids_other")
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    vs = _run(step, _ctx(base_build, tmp_path), monkeypatch, "silent")
    for v in vs:
        if _may_pass(step, tool, v.subject):
            continue
        assert not v.passed, f"{step} passed with a silent {tool}:\n{_show(vs)}"
        if _named(step, tool, v.subject):
            assert any(re.search(SILENT[(step, tool)], r) for r in v.reasons), \
                f"{step} {v.subject}: no reason matching {SILENT[(step, tool)]!r}:\n{_show(vs)}"


# ------------------------------------------------------------------ the in-process steps
GEN = {
    "raise": 'raise RuntimeError("stand-in generator crash")',
    "crash": f"os._exit({RC})",
    "hang": 'open({pids!r}, "a").write(f"{{os.getpid()}}\\n")\n    time.sleep(600)',
}
KDB = {
    "raise": 'raise RuntimeError("stand-in klayout.db crash")',
    "crash": f"os._exit({RC})",
    "hang": 'open({pids!r}, "a").write(f"{{os.getpid()}}\\n")\n    time.sleep(600)',
}
WHAT = {"gds": r"cell generators", "kitxor": r"klayout\.db"}


def _in_process_reason(step: str, kind: str) -> str:
    if kind == "raise":
        return r"stand-in (generator|klayout\.db) crash"
    if kind == "crash":
        return rf"{WHAT[step]}.*python exited {RC} before writing its verdicts"
    return rf"{WHAT[step]}.*python hung past the guard of {GUARD_S:g} s"


@pytest.mark.parametrize("kind", ["raise", "crash", "hang"])
def test_gds_generator_crash_or_hang_fails(kind, base_build, tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells, ignore=shutil.ignore_patterns("__pycache__"))
    pids = tmp_path / "pids"
    body = GEN[kind].format(pids=str(pids))
    (cells / CELL / "layout.py").write_text(
        f'"""Stand-in generator for the crash tests: {kind}."""\nimport os\nimport time\n\n\n'
        f"def draw(layout):\n    {body}\n")
    vs = _run("gds", _ctx(base_build, tmp_path, cells), monkeypatch, kind)
    want = _in_process_reason("gds", kind)
    for v in vs:
        assert not v.passed and any(re.search(want, r) for r in v.reasons), \
            f"gds: {v.subject}: no failing reason matching {want!r}:\n{_show(vs)}"
    if kind == "hang":
        _assert_none_left(pids)


@pytest.mark.parametrize("kind", ["raise", "crash", "hang"])
def test_kitxor_klayout_db_crash_or_hang_fails(kind, base_build, tmp_path, monkeypatch):
    site = tmp_path / "standin_py"
    site.mkdir()
    pids = tmp_path / "pids"
    body = KDB[kind].format(pids=str(pids))
    (site / "sitecustomize.py").write_text(
        f'"""Stand-in klayout.db for the crash tests: Layout.read {kind}."""\nimport os\nimport time\n\n'
        "import klayout.db as _kdb\n\n\n"
        f"def _read(self, *args, **kw):\n    {body}\n\n\n_kdb.Layout.read = _read\n")
    old = os.environ.get("PYTHONPATH")
    monkeypatch.setenv("PYTHONPATH", str(site) + (os.pathsep + old if old else ""))
    vs = _run("kitxor", _ctx(base_build, tmp_path), monkeypatch, kind)
    want = _in_process_reason("kitxor", kind)
    for v in vs:
        assert not v.passed and any(re.search(want, r) for r in v.reasons), \
            f"kitxor: {v.subject}: no failing reason matching {want!r}:\n{_show(vs)}"
    if kind == "hang":
        _assert_none_left(pids)


# ------------------------------------------------------------------ the guard itself
def test_guard_setting_is_read_at_each_call(monkeypatch):
    from carecomp import tools
    monkeypatch.delenv("CARECOMP_HANG_GUARD_S", raising=False)
    assert tools.hang_guard_s() == tools.HANG_GUARD_S == 1800
    monkeypatch.setenv("CARECOMP_HANG_GUARD_S", "7")
    assert tools.hang_guard_s() == 7.0


def test_guard_setting_garbled_fails(base_build, tmp_path, monkeypatch):
    """A guard that is not a positive number of seconds is a check that cannot run."""
    for bad in ("soon", "0", "-5", "nan", "inf"):
        monkeypatch.setenv("CARECOMP_HANG_GUARD_S", bad)
        vs = flow.run_step("lvs", _ctx(base_build, tmp_path / bad))
        assert vs and all(not v.passed and any("CARECOMP_HANG_GUARD_S" in r for r in v.reasons) for v in vs), \
            _show(vs)


def test_every_step_is_covered():
    """Each step of carecomp.flow.STEPS has its crash and hang cases here."""
    covered = set(TOOLS) | {"gds", "kitxor"}
    assert covered == set(flow.STEPS)
