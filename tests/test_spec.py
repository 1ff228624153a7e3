"""The specification test: the block's SDC (as written into the build), its derates, max transition
and load, and the corner-RC pairs the flow used (as it recorded them) against docs/spec.yaml AND
the values printed in docs/specification.md. Any difference fails."""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from carecomp import ROOT, spec, tech
from carecomp.block import rcx, sdc

SPEC_MD = ROOT / "docs" / "specification.md"


# ---------------------------------------------------------------------------------------------
# reading docs/specification.md

def md_table(text: str, section: str) -> list:
    """Rows (lists of cells) of the first table under '## <section>'."""
    m = re.search(rf"^##\s+{re.escape(section)}\s*$(.*?)(?=^##\s|\Z)", text, re.M | re.S)
    if not m:
        raise AssertionError(f"specification.md has no section '{section}'")
    rows = [ln.strip() for ln in m.group(1).splitlines() if ln.strip().startswith("|")]
    if len(rows) < 3:
        raise AssertionError(f"specification.md section '{section}' has no table")
    out = [[c.strip() for c in r.strip("|").split("|")] for r in rows]
    return [r for r in out[2:]]           # past the header and the |---| line


def _num(s: str, rx: str, what: str) -> float:
    m = re.search(rx, s)
    if not m:
        raise AssertionError(f"specification.md: cannot read {what} from {s!r}")
    return float(m.group(1))


def md_sdc(text: str) -> dict:
    rows = {r[0]: r[1] for r in md_table(text, "Block SDC")}
    need = ["clock", "input delay", "output delay", "input transition", "output load", "max transition",
            "timing derate"]
    missing = [k for k in need if k not in rows]
    if missing:
        raise AssertionError(f"specification.md Block SDC lacks rows {missing}")
    clk = re.search(r"`(\w+)`", rows["clock"])
    if not clk:
        raise AssertionError(f"specification.md: no clock name in {rows['clock']!r}")
    N = r"([0-9]*\.?[0-9]+)"
    return {
        "clock": clk.group(1),
        "clock_period_ns": _num(rows["clock"], rf"period {N} ns", "the clock period"),
        "input_delay_ns": _num(rows["input delay"], rf"^{N} ns$", "the input delay"),
        "output_delay_ns": _num(rows["output delay"], rf"^{N} ns$", "the output delay"),
        "input_transition_ns": _num(rows["input transition"], rf"^{N} ns$", "the input transition"),
        "output_load_pf": _num(rows["output load"], rf"^{N} pF$", "the output load"),
        "max_transition_ns": _num(rows["max transition"], rf"^{N} ns$", "the max transition"),
        "derate_early": _num(rows["timing derate"], rf"{N} early", "the early derate"),
        "derate_late": _num(rows["timing derate"], rf"{N} late", "the late derate"),
    }


def md_rc_pairs(text: str) -> dict:
    """{corner: rule file} from the Corners table ('parasitic rules' column), $PDK_ROOT expanded."""
    m = re.search(r"^##\s+Corners\s*$(.*?)(?=^##\s|\Z)", text, re.M | re.S)
    if not m:
        raise AssertionError("specification.md has no section 'Corners'")
    header = [c.strip() for c in next(ln for ln in m.group(1).splitlines() if ln.startswith("|")).strip("|").split("|")]
    if "parasitic rules" not in header or "corner" not in header:
        raise AssertionError(f"specification.md Corners table header {header} lacks corner/parasitic rules")
    ci, ri = header.index("corner"), header.index("parasitic rules")
    out = {}
    for row in md_table(text, "Corners"):
        out[row[ci]] = tech.expand(row[ri].strip("` "))
    return out


# ---------------------------------------------------------------------------------------------
# the comparison

def compare(sdc_vals: dict, rc_used: dict, spec_yaml: dict, md_text: str) -> list:
    """Every difference between what the flow wrote/used and the two statements of the spec."""
    diffs = []
    want_yaml = {k: spec_yaml["sdc"][k] for k in sdc.KEYS}
    want_md = md_sdc(md_text)
    for src, want in (("docs/spec.yaml", want_yaml), ("docs/specification.md", want_md)):
        for k in sdc.KEYS:
            got, exp = sdc_vals.get(k), want.get(k)
            same = (got == exp) if k == "clock" else (got is not None and exp is not None
                                                       and math.isclose(float(got), float(exp), rel_tol=1e-9))
            if not same:
                diffs.append(f"SDC {k}: built {got!r} vs {src} {exp!r}")
    yaml_rc = {c: tech.expand(v["rc_rules"]) for c, v in spec_yaml["corners"].items()}
    md_rc = md_rc_pairs(md_text)
    for src, want in (("docs/spec.yaml", yaml_rc), ("docs/specification.md", md_rc)):
        if set(rc_used) != set(want):
            diffs.append(f"corners: flow used {sorted(rc_used)} vs {src} {sorted(want)}")
        for c in sorted(set(rc_used) & set(want)):
            if Path(rc_used[c]) != Path(want[c]):
                diffs.append(f"corner {c} RC rules: flow used {rc_used[c]} vs {src} {want[c]}")
    return diffs


def built_inputs(build: Path) -> tuple:
    sdc_file = build / "block" / "spine.sdc"
    rec = build / "block" / "rcx" / rcx.RECORD
    assert sdc_file.is_file(), f"no built SDC {sdc_file}"
    assert rec.is_file(), f"no RC record {rec}"
    used = {c: r["rules"] for c, r in rcx.read_record(rec).items()}
    return sdc.parse(sdc_file), used


def test_block_sdc_and_corner_rc_pairs_match_the_specification(built):
    vals, used = built_inputs(built)
    diffs = compare(vals, used, spec.spec(), SPEC_MD.read_text())
    assert not diffs, "\n".join(diffs)
    # the STA runs read that SDC and each corner's SPEF from that corner's extraction
    for corner in spec.corners():
        log = (built / "block" / "rcx" / corner / "rcx.log").read_text()
        assert f"CCRESULT rules {used[corner]}" in log


def test_a_changed_sdc_value_fails_the_comparison(tmp_path, built):
    _, used = built_inputs(built)
    v = sdc.values()
    v["clock_period_ns"] = 2.1
    vals = sdc.parse(sdc.write(tmp_path / "spine.sdc", v))
    diffs = compare(vals, used, spec.spec(), SPEC_MD.read_text())
    assert len(diffs) == 2 and all("clock_period_ns" in d for d in diffs), diffs


@pytest.mark.parametrize("key,value", [("derate_early", 0.96), ("derate_late", 1.04), ("max_transition_ns", 1.4),
                                       ("output_load_pf", 0.059), ("input_transition_ns", 0.13), ("clock", "clk")])
def test_each_changed_sdc_value_fails_alone(tmp_path, key, value):
    v = sdc.values()
    v[key] = value
    vals = sdc.parse(sdc.write(tmp_path / "spine.sdc", v))
    used = {c: tech.expand(x["rc_rules"]) for c, x in spec.corners().items()}
    diffs = compare(vals, used, spec.spec(), SPEC_MD.read_text())
    assert diffs and all(key in d for d in diffs), diffs


def test_swapped_corner_rc_rules_fail(tmp_path):
    vals = sdc.values()
    used = {c: tech.expand(x["rc_rules"]) for c, x in spec.corners().items()}
    assert not compare(vals, used, spec.spec(), SPEC_MD.read_text())
    swapped = {"tt": used["ss"], "ss": used["tt"]}
    diffs = compare(vals, swapped, spec.spec(), SPEC_MD.read_text())
    assert len(diffs) == 4, diffs          # both corners, against both statements


def test_a_changed_value_in_the_specification_text_fails(tmp_path):
    vals = sdc.values()
    used = {c: tech.expand(x["rc_rules"]) for c, x in spec.corners().items()}
    md = SPEC_MD.read_text()
    bad = md.replace("| timing derate | 0.95 early, 1.05 late |", "| timing derate | 0.95 early, 1.06 late |")
    assert bad != md, "the derate row of specification.md changed: update this test"
    diffs = compare(vals, used, spec.spec(), bad)
    assert len(diffs) == 1 and "derate_late" in diffs[0] and "specification.md" in diffs[0]
    no_row = md.replace("| max transition | 1.5 ns |\n", "")
    with pytest.raises(AssertionError, match="max transition"):
        compare(vals, used, spec.spec(), no_row)


def test_sdc_reader_rejects_garbled_and_truncated_files(tmp_path):
    good = sdc.write(tmp_path / "a.sdc").read_text()
    (tmp_path / "b.sdc").write_text(good + "set_clock_uncertainty 0.1 [all_clocks]\n")
    with pytest.raises(tech.ToolError, match="unparsed"):
        sdc.parse(tmp_path / "b.sdc")
    (tmp_path / "c.sdc").write_text("\n".join(good.splitlines()[:-1]) + "\n")
    with pytest.raises(tech.ToolError, match="derate_late"):
        sdc.parse(tmp_path / "c.sdc")
    (tmp_path / "d.sdc").write_text(good.replace("set_load 0.058", "set_load 0,058"))
    with pytest.raises(tech.ToolError):
        sdc.parse(tmp_path / "d.sdc")
