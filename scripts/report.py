#!/usr/bin/env python3
"""Write BUILD/signoff.md: every verdict of the last flow run, naming the command and the commit."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from carecomp import provenance  # noqa: E402
from carecomp.flow import STEPS  # noqa: E402
from carecomp.verdict import Verdict  # noqa: E402


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", default="build")
    a = ap.parse_args()
    build = Path(a.build)
    rc = (build / "flow.rc").read_text().strip() if (build / "flow.rc").exists() else "not recorded"
    out = [f"# carecomp sign-off report",
           "",
           provenance("make flow") + f" Flow exit status {rc}.",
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
    (build / "signoff.md").write_text("\n".join(out) + "\n")
    print(f"report: {build / 'signoff.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
