"""Running the sign-off tools: one run folder per run, output kept beside it.

A tool that is missing, crashes or hangs raises ToolError: never a pass.
The hang guard (timeout) only stops a stuck tool; no limit is judged by seconds.
"""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from .tech import ToolError, env as tech_env, magicrc

HANG_GUARD_S = 1800


def need(tool: str) -> str:
    path = shutil.which(tool)
    if not path:
        raise ToolError(f"tool not found on PATH: {tool}")
    return path


def run(cmd: list, cwd: Path, log: str, env: dict | None = None, stdin=subprocess.DEVNULL,
        timeout: float = HANG_GUARD_S, check: bool = False) -> subprocess.CompletedProcess:
    """Run cmd in cwd, write stdout+stderr to cwd/log, return the completed process."""
    need(cmd[0])
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    e = dict(os.environ)
    e.update(tech_env())
    e.update(env or {})
    try:
        p = subprocess.run([str(c) for c in cmd], cwd=cwd, env=e, stdin=stdin, capture_output=True,
                           text=True, timeout=timeout)
    except subprocess.TimeoutExpired as x:
        raise ToolError(f"{cmd[0]} hung past the guard of {timeout} s in {cwd}") from x
    (cwd / log).write_text(p.stdout + ("\n--- stderr ---\n" + p.stderr if p.stderr else ""))
    if check and p.returncode != 0:
        raise ToolError(f"{cmd[0]} exited {p.returncode} (see {cwd / log})")
    return p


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
