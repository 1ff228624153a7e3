#!/usr/bin/env python3
"""Write BUILD/signoff.md: every verdict of the last flow run, naming the command and the commit.
Files are named by their path inside the build folder (carecomp.paths); a report that would still
hold a machine path is not written (exit 1)."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from carecomp import provenance  # noqa: E402
from carecomp.flow import STEPS  # noqa: E402
from carecomp.paths import absolute_paths, machine_free  # noqa: E402
from carecomp.verdict import Verdict  # noqa: E402


def report_text(build: Path) -> str:
    rc = (build / "flow.rc").read_text().strip() if (build / "flow.rc").exists() else "not recorded"
    out = ["# carecomp sign-off report",
           "",
           provenance("make flow") + f" Flow exit status {rc}. Files are named by their path inside "
           "the build folder.",
           "", "| step | subject | verdict | figures | reasons |", "|---|---|---|---|---|"]
    for step in STEPS:
        vdir = build / "verdicts" / step
        files = sorted(vdir.glob("*.json")) if vdir.is_dir() else []
        if not files:
            out.append(f"| {step} | - | MISSING | | step wrote no verdict |")
        for f in files:
            v = Verdict.read(f)
            figs = ", ".join(f"{k}={v2}" for k, v2 in v.figures.items() if not isinstance(v2, (dict, list)))
            out.append(f"| {step} | {v.subject} | {'pass' if v.passed else 'FAIL'} | {figs} | "
                       f"{'; '.join(map(str, v.reasons))[:300]} |")
    return machine_free("\n".join(out) + "\n", build)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", default="build")
    a = ap.parse_args(argv)
    build = Path(a.build)
    text = report_text(build)
    left = absolute_paths(text)
    if left:
        print(f"report: FAIL: machine paths left in the report: {left[:5]}", file=sys.stderr)
        return 1
    (build / "signoff.md").write_text(text)
    print(f"report: {build / 'signoff.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
