"""mux2tg_1's assumptions: the cell assumes SN = !S (cell.yaml `complement: {SN: S}`).

- The Verilog model (cells/mux2tg_1/carecomp_sc__mux2tg_1.v, run with iverilog) gives X = x on
  every vector with S == SN (both 0 and both 1, whatever A0 and A1), and X = S ? A1 : A0 on every
  vector with SN = !S; an unknown select (x or z on S or SN) gives x too.
- Cell.vectors() applies only the vectors with SN = !S (8 of the 16), each once, and the Liberty
  function of cell.yaml gives the multiplexer there ('!' binds tighter than '&', as in Liberty).
"""
from __future__ import annotations

import itertools
import re
import subprocess
from pathlib import Path

from carecomp import CELLS_DIR
from carecomp.cells import eval_expr, load

CELL = load("mux2tg_1", CELLS_DIR)
VALUES = ("0", "1", "x", "z")


def _run_model(tmp_path: Path, vectors: list) -> dict:
    """{(A0, A1, S, SN): X as iverilog prints it} for each vector of '0'/'1'/'x'/'z' strings."""
    body = []
    for k, (a0, a1, s, sn) in enumerate(vectors):
        body += [f"    a0 = 1'b{a0}; a1 = 1'b{a1}; s = 1'b{s}; sn = 1'b{sn};", "    #1;",
                 f'    $display("V {k} %b", x);']
    tb = "\n".join([
        "`timescale 1ns/1ps", "module tb;", "  reg a0, a1, s, sn;", "  wire x;",
        "  supply1 vpwr; supply0 vgnd;",
        f"  {CELL.name} dut (.A0(a0), .A1(a1), .S(s), .SN(sn), .VGND(vgnd), .VNB(vgnd), "
        ".VPB(vpwr), .VPWR(vpwr), .X(x));",
        "  initial begin", *body, "    $finish;", "  end", "endmodule", ""])
    (tmp_path / "tb.v").write_text(tb)
    subprocess.run(["iverilog", "-g2005", "-o", "tb.vvp", "tb.v", str(CELL.file(".v"))],
                   cwd=tmp_path, check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, check=True, capture_output=True,
                         text=True).stdout
    got = {}
    for line in out.splitlines():
        m = re.fullmatch(r"V (\d+) (\S+)", line.strip())
        if m:
            got[vectors[int(m.group(1))]] = m.group(2)
    assert len(got) == len(vectors), f"model printed {len(got)} of {len(vectors)} vectors:\n{out}"
    return got


def test_model_x_when_select_equal_and_mux_otherwise(tmp_path):
    vectors = list(itertools.product("01", repeat=4))
    got = _run_model(tmp_path, vectors)
    equal = [v for v in vectors if v[2] == v[3]]
    assert len(equal) == 8
    for v in vectors:
        a0, a1, s, sn = v
        want = "x" if s == sn else (a1 if s == "1" else a0)
        assert got[v] == want, f"A0={a0} A1={a1} S={s} SN={sn}: X={got[v]}, expected {want}"


def test_model_x_on_unknown_select(tmp_path):
    vectors = [(a0, a1, s, sn) for a0, a1 in itertools.product("01", repeat=2)
               for s, sn in itertools.product(VALUES, repeat=2) if "x" in (s + sn) or "z" in (s + sn)]
    got = _run_model(tmp_path, vectors)
    for v in vectors:
        assert got[v] == "x", f"A0={v[0]} A1={v[1]} S={v[2]} SN={v[3]}: X={got[v]}, expected x"


def test_vectors_keep_sn_the_inverse_of_s():
    assert CELL.complement == {"SN": "S"}
    assert set(CELL.diffusion_inputs) == {"A0", "A1", "S", "SN"}
    vecs = list(CELL.vectors())
    assert len(vecs) == 8 and len({tuple(sorted(v.items())) for v in vecs}) == 8
    assert all(v["SN"] == 1 - v["S"] for v in vecs)
    for v in vecs:
        assert CELL.evaluate(v) == {"X": v["A1"] if v["S"] else v["A0"]}


def test_negation_binds_tighter_than_and():
    # '(S&A1)|(!S&A0)' once read '!S&A0' as !(S&A0): X=1 for A0=A1=0, S=0
    for s, a1, a0 in itertools.product((0, 1), repeat=3):
        assert eval_expr("(S&A1)|(!S&A0)", {"S": s, "A1": a1, "A0": a0}) == (a1 if s else a0)
    for a, b in itertools.product((0, 1), repeat=2):
        assert eval_expr("!A&B", {"A": a, "B": b}) == (1 - a) & b
        assert eval_expr("!A^B", {"A": a, "B": b}) == (1 - a) ^ b
        assert eval_expr("!(A^B)", {"A": a, "B": b}) == 1 - (a ^ b)
        assert eval_expr("!A|!B", {"A": a, "B": b}) == (1 - a) | (1 - b)
