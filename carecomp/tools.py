"""Running the sign-off tools: one run folder per run, output kept beside it.

A tool that is missing, crashes or hangs raises ToolError (or the caller reads its exit status):
never a pass. Every tool call goes through run() and so under the hang guard: a time-out only stops
a stuck tool and is always a failure; no limit is judged by seconds. The guard is HANG_GUARD_S,
or the seconds in the environment variable CARECOMP_HANG_GUARD_S (the crash tests set a few).
When the guard fires, the tool and every process it started (the Magic, netgen, KLayout and
OpenROAD commands are shell wrappers) are stopped and killed. The tool stays in the caller's
process group, so a Ctrl-C or a signal to the caller's group still reaches it.
"""
from __future__ import annotations

import math
import os
import shutil
import signal
import subprocess
from pathlib import Path

from .tech import ToolError, env as tech_env, magicrc

HANG_GUARD_S = 1800
GUARD_ENV = "CARECOMP_HANG_GUARD_S"


def hang_guard_s() -> float:
    """The hang guard in seconds: CARECOMP_HANG_GUARD_S when set, else HANG_GUARD_S."""
    raw = os.environ.get(GUARD_ENV, "").strip()
    if not raw:
        return float(HANG_GUARD_S)
    try:
        v = float(raw)
    except ValueError:
        raise ToolError(f"{GUARD_ENV}={raw!r} is not a number of seconds") from None
    if not (math.isfinite(v) and v > 0):
        raise ToolError(f"{GUARD_ENV}={raw!r} is not a positive number of seconds")
    return v


def need(tool: str) -> str:
    path = shutil.which(tool)
    if not path:
        raise ToolError(f"tool not found on PATH: {tool}")
    return path


def _tree(pid: int) -> list:
    """pid and its descendants, from the parent ids in /proc/<pid>/stat."""
    kids: dict = {}
    for d in os.listdir("/proc"):
        if d.isdigit():
            try:
                stat = Path(f"/proc/{d}/stat").read_text()
            except OSError:
                continue
            kids.setdefault(int(stat.rsplit(")", 1)[1].split()[1]), []).append(int(d))
    out, todo = [], [pid]
    while todo:
        q = todo.pop()
        out.append(q)
        todo += kids.get(q, [])
    return out


def _kill_tree(p: subprocess.Popen) -> None:
    """SIGSTOP p and its descendants (walking again until no new one appears, so none forks
    away), then SIGKILL them all. p is not reaped yet, so its pid is still its own."""
    if not Path("/proc/self/stat").is_file():
        p.kill()
        return
    stopped: list = []
    for _ in range(50):
        new = [q for q in _tree(p.pid) if q not in stopped]
        if not new:
            break
        for q in new:
            try:
                os.kill(q, signal.SIGSTOP)
            except OSError:
                pass
        stopped += new
    for q in stopped:
        try:
            os.kill(q, signal.SIGKILL)
        except OSError:
            pass


def _write_log(path: Path, out: str, err: str, note: str = "") -> None:
    path.write_text((out or "") + ("\n--- stderr ---\n" + err if err else "") + (f"\n--- {note} ---\n" if note else ""))


def run(cmd: list, cwd: Path, log: str, env: dict | None = None, stdin=subprocess.DEVNULL,
        timeout: float | None = None, check: bool = False) -> subprocess.CompletedProcess:
    """Run cmd in cwd, write stdout+stderr to cwd/log, return the completed process.

    timeout None is the hang guard (hang_guard_s()). A tool still running at the guard is killed
    with every process it started and raises ToolError '<tool> hung past the guard of N s'. With check, a
    non-zero exit raises ToolError '<tool> exited N'."""
    need(cmd[0])
    guard = hang_guard_s() if timeout is None else float(timeout)
    tool = Path(str(cmd[0])).name
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    e = dict(os.environ)
    e.update(tech_env())
    e.update(env or {})
    p = subprocess.Popen([str(c) for c in cmd], cwd=cwd, env=e, stdin=stdin, stdout=subprocess.PIPE,
                         stderr=subprocess.PIPE, text=True, errors="replace")
    try:
        out, err = p.communicate(timeout=guard)
    except subprocess.TimeoutExpired:
        _kill_tree(p)
        try:
            out, err = p.communicate(timeout=10)
        except subprocess.TimeoutExpired:        # a process outside the tree holds the pipes
            p.kill()
            p.wait()
            out, err = "", ""
        _write_log(cwd / log, out, err, f"killed: hung past the guard of {guard:g} s")
        raise ToolError(f"{tool} hung past the guard of {guard:g} s and was killed (see {cwd / log})") from None
    except BaseException:                        # interrupted: leave no tool running behind us
        _kill_tree(p)
        p.wait()
        raise
    _write_log(cwd / log, out, err)
    cp = subprocess.CompletedProcess(p.args, p.returncode, out, err)
    if check and cp.returncode != 0:
        raise ToolError(f"{tool} exited {cp.returncode} (see {cwd / log})")
    return cp


def magic(script: Path, cwd: Path, log: str = "magic.log", env: dict | None = None,
          check: bool = True) -> subprocess.CompletedProcess:
    """Magic in batch: magic -dnull -noconsole -rcfile <kit magicrc> script.tcl </dev/null."""
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)], cwd, log,
               env=env, check=check)


def spiceinit(folder: Path) -> Path:
    """ngspice reads .spiceinit from its working folder: one thread, the kit's compatibility mode."""
    p = Path(folder) / ".spiceinit"
    p.write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    return p
