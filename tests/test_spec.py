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


# ---------------------------------------------------------------------------------------------
# the limits, bench conditions and Liberty indices: each value printed in
# docs/specification.md against docs/spec.yaml, which every check reads

def md_rows(text: str, section: str) -> dict:
    return {r[0]: r[1] for r in md_table(text, section)}


def _pct(s: str, what: str) -> list:
    got = [float(x) for x in re.findall(r"([0-9]*\.?[0-9]+) %", s)]
    if not got:
        raise AssertionError(f"specification.md: no percentage for {what} in {s!r}")
    return got


def md_limits(text: str) -> dict:
    """The values of the 'Limits and tolerances' table, in docs/spec.yaml's units."""
    rows = md_rows(text, "Limits and tolerances")

    def row(prefix: str) -> str:
        hits = [v for k, v in rows.items() if k.startswith(prefix)]
        if len(hits) != 1:
            raise AssertionError(f"specification.md 'Limits and tolerances': {len(hits)} rows start with {prefix!r}")
        return hits[0]
    N = r"([0-9]*\.?[0-9]+)"
    regen, resim = row("Liberty regeneration"), row("re-simulated arc")
    kit = row("not a kit cell")
    kl_key = next(k for k in rows if k.startswith("KLayout"))
    return {
        "drc.max_violations": _num(row("Magic DRC"), rf"^{N} violations", "Magic DRC"),
        "drc.magic_style": re.search(r"`([^`]+)`", next(k for k in rows if k.startswith("Magic DRC"))).group(1),
        "drc.klayout_max": _num(row("KLayout"), rf"^{N} violations", "KLayout DRC"),
        "drc.klayout_switches": sorted(re.split(r",\s*|\s+and\s+", re.search(r"with (.*) on", kl_key).group(1))),
        "liberty_regen_rel": _pct(regen, "Liberty regeneration")[0] / 100,
        "liberty_regen_abs_ns": _num(regen, rf"{N} ps", "Liberty regeneration") / 1000,
        "resim_rel": _pct(resim, "re-simulated arc")[0] / 100,
        "resim_abs_ns": _num(resim, rf"{N} ps", "re-simulated arc") / 1000,
        "liberty_check_cap_rel": _pct(row("Liberty input capacitance"), "input capacitance")[0] / 100,
        "liberty_check_energy_rel": _pct(row("Liberty internal_power"), "internal_power")[0] / 100,
        "liberty_check_leakage_rel": _pct(row("Liberty leakage_power"), "leakage_power")[0] / 100,
        "lef_grid_um": _num(row("LEF regeneration"), rf"{N} nm grid", "LEF grid") / 1000,
        "output_margin_frac": _pct(row("post-extraction output level"), "output level")[0] / 100,
        "dc_current_max_a": _num(row("DC current"), rf"under {N} nA", "DC current") * 1e-9,
        "tie.margin_frac": _pct(row("tie cell DC test"), "tie cell DC test"),
        "tie_load_current_a": _num(row("tie cell DC test"), rf"sinks {N} uA", "tie load current") * 1e-6,
        "netgen_wl_rel": _pct(row("netgen W/L tolerance"), "netgen W/L")[0] / 100,
        "kitxor.near_copy_ratio": _pct(kit, "not a kit cell")[0] / 100,
        "kitxor.layers": re.search(r"\bon ([\w, ]+?), in any", kit).group(1).replace(" ", "").split(","),
        "kitxor.orientations": _num(kit, rf"any of {N} orientations", "orientations"),
        "sta.min_slack_ns": _num(row("block STA, each corner"), rf"at least {N} ns", "STA slack"),
        "sta_spice_rel": _pct(row("block STA against SPICE"), "STA against SPICE")[0] / 100,
        "ci.max_minutes": _num(row("CI wall time"), rf"^{N} minutes", "CI wall time"),
    }


def limits_diffs(md: dict, y: dict) -> list:
    t = y["tolerances"]
    want = {
        "drc.max_violations": y["drc"]["max_violations"], "drc.magic_style": y["drc"]["magic_style"],
        "drc.klayout_max": y["drc"]["max_violations"], "drc.klayout_switches": sorted(y["drc"]["klayout_switches"]),
        "kitxor.near_copy_ratio": y["kitxor"]["near_copy_ratio"], "kitxor.layers": list(y["kitxor"]["layers"]),
        "kitxor.orientations": 8, "ci.max_minutes": y["ci"]["max_minutes"],
    }
    want["tie.margin_frac"] = [100 * t["output_margin_frac"]] * 2         # HI and LO, in %
    want.update({k: t[k] for k in ("liberty_regen_rel", "liberty_regen_abs_ns", "resim_rel", "resim_abs_ns",
                                    "liberty_check_cap_rel", "liberty_check_energy_rel",
                                    "liberty_check_leakage_rel", "lef_grid_um", "output_margin_frac",
                                    "dc_current_max_a", "netgen_wl_rel", "sta_spice_rel", "tie_load_current_a")})
    out = []
    for k, w in want.items():
        g = md[k]
        if isinstance(w, list) and w and isinstance(w[0], float):
            same = len(g) == len(w) and all(math.isclose(a, b, rel_tol=1e-9) for a, b in zip(g, w))
        else:
            same = g == w if isinstance(w, (str, list)) else math.isclose(float(g), float(w), rel_tol=1e-9)
        if not same:
            out.append(f"{k}: specification.md {g!r} vs docs/spec.yaml {w!r}")
    for k in ("min_setup_slack_ns", "min_hold_slack_ns"):
        if not math.isclose(float(md["sta.min_slack_ns"]), float(y["sta"][k]), abs_tol=1e-12):
            out.append(f"sta.{k}: specification.md {md['sta.min_slack_ns']} vs docs/spec.yaml {y['sta'][k]}")
    return out


def test_limits_and_tolerances_match_the_specification():
    assert limits_diffs(md_limits(SPEC_MD.read_text()), spec.spec()) == []


@pytest.mark.parametrize("old,new,key", [
    ("within 5 % or 2 ps", "within 5 % or 3 ps", "resim_abs_ns"),
    ("| DC current of a cell with no logic | under 1 nA", "| DC current of a cell with no logic | under 2 nA",
     "dc_current_max_a"),
    ("within 10 % of its rail", "within 20 % of its rail", "output_margin_frac"),
    ("XOR area under 5 % of", "XOR area under 4 % of", "kitxor.near_copy_ratio"),
    ("| netgen W/L tolerance | 1 %", "| netgen W/L tolerance | 2 %", "netgen_wl_rel"),
    ("sources and LO sinks 10 uA", "sources and LO sinks 20 uA", "tie_load_current_a"),
    ("HI within 10 % of VPWR", "HI within 15 % of VPWR", "tie.margin_frac"),
    ("LO within 10 % of VGND at both", "LO within 5 % of VGND at both", "tie.margin_frac"),
])
def test_a_changed_limit_in_the_specification_text_fails(old, new, key):
    md = SPEC_MD.read_text()
    assert old in md, f"specification.md no longer says {old!r}: update this test"
    d = limits_diffs(md_limits(md.replace(old, new, 1)), spec.spec())
    assert len(d) == 1 and d[0].startswith(key), d


def test_a_changed_limit_in_spec_yaml_fails():
    import copy
    y = copy.deepcopy(spec.spec())
    y["tolerances"]["liberty_regen_rel"] = 0.02
    y["sta"]["min_hold_slack_ns"] = 0.01
    d = limits_diffs(md_limits(SPEC_MD.read_text()), y)
    assert len(d) == 2 and d[0].startswith("liberty_regen_rel") and "min_hold_slack_ns" in d[1], d


def test_a_changed_tie_current_in_spec_yaml_fails():
    import copy
    y = copy.deepcopy(spec.spec())
    y["tolerances"]["tie_load_current_a"] = 2.0e-5
    d = limits_diffs(md_limits(SPEC_MD.read_text()), y)
    assert len(d) == 1 and d[0].startswith("tie_load_current_a"), d


def test_bench_conditions_and_liberty_indices_match_the_specification():
    md = SPEC_MD.read_text()
    b = md_rows(md, "Bench conditions")
    y = spec.spec()
    N = r"([0-9]*\.?[0-9]+)"
    assert _num(b["load"], rf"\({N} pF\)", "load") == y["bench"]["load_pf"]
    assert _num(b["input slope"], rf"^{N} ps", "ramp") / 1000 == pytest.approx(y["bench"]["input_ramp_ns"])
    assert _num(b["input slope"], rf"\({N} ps at 20-80 %\)", "slew") / 1000 == pytest.approx(y["bench"]["input_slew_ns"])
    assert _num(b["supply"], rf"^{N} V", "supply") == y["bench"]["vdd"]
    assert _num(b["post-extraction vector window"], rf"^{N} ns", "window") == y["bench"]["vector_window_ns"]
    # the 20-80 % slew of a linear ramp is (80 - 20) % of it
    lib = y["liberty"]
    frac = (lib["slew_upper_pct"] - lib["slew_lower_pct"]) / 100
    assert y["bench"]["input_ramp_ns"] * frac == pytest.approx(y["bench"]["input_slew_ns"])
    idx = md_rows(md, "Liberty conventions")
    for key, row in (("index_1_slew_ns", "index_1 (input transition, ns)"), ("index_2_load_pf", "index_2 (output load, pF)")):
        assert [float(x) for x in idx[row].split(",")] == [float(x) for x in lib[key]]
    assert y["bench"]["input_slew_ns"] in lib["index_1_slew_ns"] and y["bench"]["load_pf"] in lib["index_2_load_pf"]
    for c, row in ((c, r) for c in y["corners"] for r in md_table(md, "Corners") if r[0] == c):
        assert _num(row[2], rf"^{N} C", "temperature") == y["corners"][c]["temp_c"]
        assert _num(row[3], rf"^{N} V", "supply") == y["corners"][c]["vdd"]
        assert row[1] == y["corners"][c]["models"] and row[4].strip("`").endswith(y["corners"][c]["liberty_suffix"])


def test_netgen_tolerance_is_the_kit_setups():
    """docs/spec.yaml tolerances.netgen_wl_rel is what the kit's netgen setup file says for W and L."""
    text = tech.netgen_setup().read_text()
    want = spec.tol("netgen_wl_rel")
    for model in tech.template()["devices"]:
        blocks = [b for b in text.split("set devices {}") if re.search(rf"^lappend devices {model}\s*$", b, re.M)]
        assert len(blocks) == 1, f"{model}: {len(blocks)} device blocks in the kit netgen setup"
        tols = re.findall(r"tolerance\s+(\{[wl] [0-9.]+\})\s+(\{[wl] [0-9.]+\})", blocks[0])
        assert tols, f"{model}: no W/L tolerance in its block of the kit netgen setup"
        for pair in tols:
            got = dict(x.strip("{}").split() for x in pair)
            assert float(got["w"]) == want and float(got["l"]) == want, (model, got)


def test_leakage_gmin_matches_the_specification():
    """The gmin of the leakage .op printed under Liberty conventions is docs/spec.yaml
    liberty.leakage_gmin_s, and it is under ngspice's default 1e-12 S."""
    m = re.search(r"^##\s+Liberty conventions\s*$(.*?)(?=^##\s|\Z)", SPEC_MD.read_text(), re.M | re.S)
    assert m, "specification.md has no section 'Liberty conventions'"
    g = re.findall(r"ngspice gmin ([0-9.]+e-[0-9]+) S", m.group(1).replace("\n", " "))
    assert len(g) == 1, g
    want = float(spec.spec()["liberty"]["leakage_gmin_s"])
    assert float(g[0]) == want and want < 1e-12


def test_function_corners_match_the_specification():
    """The function-only corners printed in docs/specification.md are docs/spec.yaml's."""
    md = SPEC_MD.read_text()
    rows = md_table(md, "Function-only corners")
    N = r"(-?[0-9]*\.?[0-9]+)"
    got = {r[0]: {"models": r[1], "temp_c": _num(r[2], rf"^{N} C$", "temperature"),
                  "vdd": _num(r[3], rf"^{N} V$", "supply")} for r in rows}
    want = {c: {"models": v["models"], "temp_c": float(v["temp_c"]), "vdd": float(v["vdd"])}
            for c, v in spec.spec()["function_corners"].items()}
    assert got == want
    assert not set(want) & set(spec.corners())
    bad = md.replace("| fs_100 | fs | 100 C | 1.80 V |", "| fs_100 | fs | 85 C | 1.80 V |")
    assert bad != md
    rows = md_table(bad, "Function-only corners")
    assert {r[0]: _num(r[2], rf"^{N} C$", "t") for r in rows}["fs_100"] != want["fs_100"]["temp_c"]


def test_diffusion_pin_values_match_the_specification():
    m = re.search(r"^\| diffusion-driving pin \| value \|$(.*?)(?=^\s*$)", SPEC_MD.read_text(), re.M | re.S)
    assert m, "specification.md has no diffusion-driving pin table"
    rows = {r.strip("|").split("|")[0].strip(): r.strip("|").split("|")[1].strip()
            for r in m.group(1).strip().splitlines()[1:]}
    d = spec.spec()["liberty"]["diffusion_pins"]
    assert rows["driver"].strip("`") == d["driver"]
    assert _num(rows["load on every output"], r"^([0-9.]+) pF$", "load") == float(d["out_load_pf"])
    assert float(d["out_load_pf"]) in [float(x) for x in spec.spec()["liberty"]["index_2_load_pf"]]


# ---------------------------------------------------------------------------------------------
# the beside-the-kit targets (carecomp.beside.targets): docs/specification.md against docs/spec.yaml

def md_targets(text: str) -> dict:
    """{folder: {'beside': kit cell, target key: ratio, '_kit_area': um2 where printed}} of the
    'Beside-the-kit targets' table; the row names are '<folder> <label of carecomp.beside.targets>'."""
    from carecomp.beside.targets import TARGETS
    by_label = {lab: key for key, (lab, _, _) in TARGETS.items()}
    out: dict = {}
    for row in md_table(text, "Beside-the-kit targets"):
        folder, _, label = row[0].partition(" ")
        if label not in by_label:
            raise AssertionError(f"specification.md: unknown target {row[0]!r}")
        kit = re.search(r"(sky130_fd_sc_hd__\w+?)'s", row[1])
        if not kit:
            raise AssertionError(f"specification.md: no kit cell in {row[1]!r}")
        t = out.setdefault(folder, {"beside": kit.group(1)})
        if t["beside"] != kit.group(1):
            raise AssertionError(f"specification.md: {folder} beside {t['beside']} and {kit.group(1)}")
        t[by_label[label]] = _num(row[1], r"at most ([0-9]*\.?[0-9]+) x", row[0])
        m = re.search(r"'s ([0-9]*\.?[0-9]+) um2", row[1])
        if m:
            t["_kit_area"] = float(m.group(1))
    return out


def targets_diffs(md: dict, y: dict) -> list:
    want = y.get("beside", {}).get("targets", {})
    got = {f: {k: v for k, v in t.items() if not k.startswith("_")} for f, t in md.items()}
    out = []
    for f in sorted(set(want) | set(got)):
        a, b = got.get(f, {}), want.get(f, {})
        for k in sorted(set(a) | set(b)):
            same = a.get(k) == b.get(k) if k == "beside" else (
                k in a and k in b and math.isclose(float(a[k]), float(b[k]), rel_tol=1e-9))
            if not same:
                out.append(f"{f}.{k}: specification.md {a.get(k)!r} vs docs/spec.yaml {b.get(k)!r}")
    return out


def test_beside_targets_match_the_specification():
    md = md_targets(SPEC_MD.read_text())
    assert "fa_1" in md and targets_diffs(md, spec.spec()) == []


def test_beside_kit_area_printed_is_the_kits_lef():
    from carecomp.beside import kit as K
    lef = tech.kit_file(K.KIT_LEF).read_text()
    for f, t in md_targets(SPEC_MD.read_text()).items():
        if "_kit_area" in t:
            w, h = K.lef_size(lef, t["beside"])
            assert t["_kit_area"] == pytest.approx(w * h, abs=0.005), (f, t)


@pytest.mark.parametrize("old,new,key", [
    ("| fa_1 area | at most 1.25 x", "| fa_1 area | at most 1.3 x", "fa_1.area_ratio_max"),
    ("| fa_1 worst delay over every arc and edge | at most 1.0 x", "| fa_1 worst delay over every arc and edge | at most 1.1 x",
     "fa_1.worst_delay_ratio_max"),
    ("| fa_1 energy per operation from VPWR | at most 1.0 x sky130_fd_sc_hd__fa_1's",
     "| fa_1 energy per operation from VPWR | at most 1.0 x sky130_fd_sc_hd__fa_2's", "fa_1.beside"),
])
def test_a_changed_target_in_the_specification_text_fails(old, new, key):
    md = SPEC_MD.read_text()
    assert old in md, f"specification.md no longer says {old!r}: update this test"
    try:
        d = targets_diffs(md_targets(md.replace(old, new, 1)), spec.spec())
    except AssertionError as e:                 # two kit cells named for one of ours
        d = [f"{key}: {e}"]
    assert d and all(x.startswith(key) for x in d), d


def test_a_changed_target_in_spec_yaml_fails():
    import copy
    y = copy.deepcopy(spec.spec())
    y["beside"]["targets"]["fa_1"]["energy_per_op_ratio_max"] = 1.05
    d = targets_diffs(md_targets(SPEC_MD.read_text()), y)
    assert len(d) == 1 and d[0].startswith("fa_1.energy_per_op_ratio_max"), d
    del y["beside"]["targets"]["fa_1"]["area_ratio_max"]
    assert len(targets_diffs(md_targets(SPEC_MD.read_text()), y)) == 2


def test_operation_window_and_arc_settle_printed_are_the_spec_yaml_ones():
    text = SPEC_MD.read_text().replace("\n", " ")
    m = re.findall(r"held ([0-9]*\.?[0-9]+) ns \(docs/spec.yaml beside.operation_window_ns\)", text)
    assert [float(x) for x in m] == [float(spec.spec()["beside"]["operation_window_ns"])], m
    m = re.findall(r"at least ([0-9]*\.?[0-9]+) ns after the input ramp \(docs/spec.yaml beside.arc_settle_ns", text)
    assert [float(x) for x in m] == [float(spec.spec()["beside"]["arc_settle_ns"])], m


def test_leakage_floor_printed_is_gmin_times_vdd_squared():
    """The leakage floor printed under Liberty conventions (gmin x vdd^2 at the corners' supply)
    is docs/spec.yaml liberty.leakage_gmin_s across the corners' vdd, in nW."""
    m = re.search(r"^##\s+Liberty conventions\s*$(.*?)(?=^##\s|\Z)", SPEC_MD.read_text(), re.M | re.S)
    assert m, "specification.md has no section 'Liberty conventions'"
    got = re.findall(r"gmin x vdd\^2 \(([0-9.]+e-[0-9]+) nW at ([0-9.]+) V\)", m.group(1).replace("\n", " "))
    assert len(got) == 1, got
    gmin = float(spec.spec()["liberty"]["leakage_gmin_s"])
    vdds = {float(c["vdd"]) for c in spec.corners().values()}
    assert vdds == {float(got[0][1])}
    assert float(got[0][0]) == pytest.approx(gmin * float(got[0][1]) ** 2 * 1e9, rel=1e-3)
