"""The specification's values (docs/spec.yaml), the one source of every limit."""
from __future__ import annotations

from functools import lru_cache

import yaml

from . import ROOT

SPEC_FILE = ROOT / "docs" / "spec.yaml"


@lru_cache(maxsize=None)
def spec() -> dict:
    with open(SPEC_FILE) as f:
        return yaml.safe_load(f)


def corners() -> dict:
    return spec()["corners"]


def tol(name: str) -> float:
    return float(spec()["tolerances"][name])
