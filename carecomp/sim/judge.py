"""The post-extraction simulation's judges (step "sim", carecomp.sim.postext), pure functions that
tests feed with synthetic values.

judge_levels            one corner: every output sample within the margin of the rail the function gives
judge_corners           the specification's corners (tt, ss): all pass; the least margin names the worst
judge_function_corners  the function-only corners (docs/spec.yaml function_corners): every named corner
                        has a result and passes; the least margin names the worst corner; failing
                        corners are listed by name
judge_dc                a cell with no logic: the VPWR current under the limit at every corner
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field


@dataclass
class LevelJudgement:
    passed: bool
    worst_margin_v: float | None = None   # least distance from the failing threshold (negative: failed)
    worst_key: tuple | None = None        # (window, output) where it occurs; the tie judge: (corner, output)
    worst_level_v: float | None = None
    failures: list = field(default_factory=list)


def level_margin(v: float, expected: int, vdd: float, margin_frac: float) -> float:
    """Distance of v from the failing threshold of its expected rail (>= 0: within the margin)."""
    band = margin_frac * vdd
    return (band - v) if expected == 0 else (v - (vdd - band))


def judge_levels(samples: dict, expected: dict, vdd: float, margin_frac: float,
                 labels: dict | None = None) -> LevelJudgement:
    """samples {(window, output): volts} against expected {(window, output): 0|1}.

    Pass when every expected key has a finite sample within margin_frac * vdd of its rail.
    labels {window: text} (e.g. the input vector) only names the windows in the failures.
    """
    labels = labels or {}
    if not expected:
        return LevelJudgement(False, failures=["no expected output values"])
    fails, worst = [], None
    for key in sorted(expected):
        exp = expected[key]
        if exp not in (0, 1):
            fails.append(f"{key}: expected value {exp!r} is not 0 or 1")
            continue
        v = samples.get(key)
        if v is None or not isinstance(v, (int, float)) or not math.isfinite(v):
            fails.append(f"{key}: no sample")
            continue
        m = level_margin(float(v), exp, vdd, margin_frac)
        if worst is None or m < worst[0]:
            worst = (m, key, float(v))
        if m < 0:
            where = f" ({labels[key[0]]})" if key[0] in labels else ""
            fails.append(f"window {key[0]}{where} output {key[1]} = {v:.4f} V, expected "
                         f"{'low' if exp == 0 else 'high'} (outside the margin by {-m * 1000:.1f} mV)")
    extra = sorted(set(samples) - set(expected))
    if extra:
        fails.append(f"samples with no expected value: {extra[:4]}")
    if worst is None:
        return LevelJudgement(False, failures=fails or ["no samples"])
    return LevelJudgement(not fails, worst[0], worst[1], worst[2], fails)


def judge_corners(judgements: dict) -> tuple:
    """{corner: LevelJudgement | None (could not run)} -> (passed, worst corner, worst judgement)."""
    if not judgements:
        return False, None, None
    passed = all(j is not None and j.passed for j in judgements.values())
    rated = [(j.worst_margin_v, c) for c, j in sorted(judgements.items())
             if j is not None and j.worst_margin_v is not None]
    if not rated:
        return False, None, None
    _, c = min(rated)
    return passed, c, judgements[c]


@dataclass
class DcJudgement:
    passed: bool
    worst_corner: str | None = None
    worst_current_a: float | None = None
    failures: list = field(default_factory=list)


def judge_dc(currents: dict, limit_a: float, corners: list | None = None) -> DcJudgement:
    """{corner: amps drawn from VPWR}; every corner (all of `corners` if given) must be under limit_a."""
    fails, worst = [], None
    for c in (corners if corners is not None else sorted(currents)):
        i = currents.get(c)
        if i is None or not isinstance(i, (int, float)) or not math.isfinite(i):
            fails.append(f"{c}: no current")
            continue
        if worst is None or abs(i) > abs(worst[1]):
            worst = (c, float(i))
        if not abs(i) < limit_a:
            fails.append(f"{c}: |I(VPWR)| = {abs(i):.4g} A, not under {limit_a:.4g} A")
    if not currents and corners is None:
        fails.append("no corner simulated")
    if worst is None:
        return DcJudgement(False, failures=fails)
    return DcJudgement(not fails, worst[0], worst[1], fails)



@dataclass
class FunctionCornersJudgement:
    passed: bool
    worst_corner: str | None = None
    worst_margin_v: float | None = None
    failing: list = field(default_factory=list)      # corner names that failed or gave no result
    failures: list = field(default_factory=list)


def judge_function_corners(judgements: dict, corners: list) -> FunctionCornersJudgement:
    """{corner: LevelJudgement | None (could not run)} over the function-only corners `corners`
    (every one must be there and pass). The worst corner is the one of least margin; a corner with
    no result, or with a failing judgement, is named in `failing`."""
    failing, fails, rated = [], [], []
    if not corners:
        return FunctionCornersJudgement(False, failures=["no function-only corner named"])
    for c in corners:
        j = judgements.get(c)
        if j is None:
            failing.append(c)
            fails.append(f"{c}: no result")
            continue
        if j.worst_margin_v is not None and math.isfinite(j.worst_margin_v):
            rated.append((j.worst_margin_v, c))
        if not j.passed:
            failing.append(c)
            fails += [f"{c}: {f}" for f in j.failures[:8]] or [f"{c}: failed with no reason given"]
    extra = sorted(set(judgements) - set(corners))
    if extra:
        fails.append(f"results of corners that are not function-only corners: {extra}")
    if not rated:
        return FunctionCornersJudgement(False, failing=failing, failures=fails or ["no margin measured"])
    m, c = min(rated)
    return FunctionCornersJudgement(not failing and not extra, c, m, failing, fails)
