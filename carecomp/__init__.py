"""carecomp: SKY130 standard cells drawn, signed off and characterised by the project."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent          # the repository
CELLS_DIR = ROOT / "cells"
BUILD_DIR = ROOT / "build"


def provenance(command: str) -> str:
    """'Made by `command` at commit X (...), DATE UTC': the run that made a report's figures."""
    import datetime
    import subprocess
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
        commit += " (with uncommitted changes)" if dirty else ""
    except Exception:
        commit = "unknown (not a git checkout)"
    now = datetime.datetime.now(datetime.timezone.utc)
    return f"Made by `{command}` at commit {commit}, {now:%Y-%m-%d %H:%M} UTC."
