"""The one verdict shape every sign-off step returns."""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path


@dataclass
class Verdict:
    step: str                      # e.g. "drc_magic"
    subject: str                   # a cell (carecomp_sc__inv_2), an array or the block
    passed: bool
    figures: dict = field(default_factory=dict)   # the numbers the verdict rests on
    report: str = ""               # the report file the verdict was read from
    reasons: list = field(default_factory=list)   # why it failed (or notes), plain words

    def line(self) -> str:
        state = "PASS" if self.passed else "FAIL"
        figs = " ".join(f"{k}={v}" for k, v in self.figures.items() if not isinstance(v, (dict, list)))
        why = ("; " + "; ".join(map(str, self.reasons))) if self.reasons and not self.passed else ""
        return f"{state} {self.step} {self.subject} {figs}{why}".rstrip()

    def to_dict(self) -> dict:
        return asdict(self)

    def write(self, path: Path) -> None:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.to_dict(), indent=1, sort_keys=True, default=str) + "\n")

    @classmethod
    def read(cls, path: Path) -> "Verdict":
        return cls(**json.loads(Path(path).read_text()))


def fail(step: str, subject: str, reason: str, report: str = "", **figures) -> Verdict:
    """A check that could not run or could not be read: a failure, never a pass."""
    return Verdict(step, subject, False, dict(figures), report, [reason])
