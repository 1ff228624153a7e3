"""What the Liberty gate's own bench simulates: its reading of docs/spec.yaml, its arcs and side
states (from the cell's function), its points, stimulus times and settle rule, and its worst case.

Nothing here comes from carecomp.char.bench: thresholds, indices, the bench point and the
corners are read from docs/spec.yaml through carecomp.spec, the arcs from cells.Cell.evaluate.
"""
from __future__ import annotations

from dataclasses import dataclass

from ... import spec as specmod
from ...cells import Cell
from ...tech import ToolError


# ------------------------------------------------------------------------------------ spec

def _num(section: str, key: str) -> float:
    try:
        return float(specmod.spec()[section][key])
    except (KeyError, TypeError, ValueError):
        raise ToolError(f"docs/spec.yaml has no number {section}.{key}") from None


def thresholds() -> dict:
    """Fractions of vdd: delay (50 %), transition low and high (20 %, 80 %)."""
    return {"mid": _num("liberty", "delay_threshold_pct") / 100,
            "lo": _num("liberty", "slew_lower_pct") / 100,
            "hi": _num("liberty", "slew_upper_pct") / 100}


def indices() -> tuple:
    """(index_1 slews ns, index_2 loads pF) of the Liberty tables."""
    L = specmod.spec().get("liberty") or {}
    try:
        return [float(x) for x in L["index_1_slew_ns"]], [float(x) for x in L["index_2_load_pf"]]
    except (KeyError, TypeError, ValueError):
        raise ToolError("docs/spec.yaml liberty has no index_1_slew_ns / index_2_load_pf lists") from None


def points() -> list:
    """[(slew ns, load pF)]: the bench point, then the far point (largest slew, largest load).
    Both must be index points of the tables (the check reads the table there)."""
    slews, loads = indices()
    pts = [(_num("bench", "input_slew_ns"), _num("bench", "load_pf")), (max(slews), max(loads))]
    for s, c in pts:
        if not any(abs(s - x) <= 1e-9 * max(1.0, s) for x in slews) or \
           not any(abs(c - x) <= 1e-9 * max(1.0, c) for x in loads):
            raise ToolError(f"bench point {s} ns / {c} pF is not an index point of the Liberty tables")
    return pts


def point_name(p: tuple) -> str:
    return f"{p[0]:g}ns_{p[1]:g}pF"


@dataclass(frozen=True)
class Corner:
    name: str
    section: str       # the model library section
    temp_c: float
    vdd: float


def corners() -> list:
    out = []
    for name, c in (specmod.spec().get("corners") or {}).items():
        try:
            out.append(Corner(name, str(c["models"]), float(c["temp_c"]), float(c["vdd"])))
        except (KeyError, TypeError, ValueError):
            raise ToolError(f"docs/spec.yaml corner {name!r} lacks models / temp_c / vdd") from None
    if not out:
        raise ToolError("docs/spec.yaml names no corner")
    return out


def diffusion_driver() -> tuple:
    """(driver cell folder, load pF on every output) of a diffusion-driving pin's capacitance
    runs, docs/spec.yaml liberty.diffusion_pins."""
    try:
        d = specmod.spec()["liberty"]["diffusion_pins"]
        return str(d["driver"]), float(d["out_load_pf"])
    except (KeyError, TypeError, ValueError):
        raise ToolError("docs/spec.yaml has no liberty.diffusion_pins.driver / out_load_pf") from None


def settle_frac() -> float:
    return _num("tolerances", "settle_frac")


def leak_floor_nw(vdd: float) -> float:
    """The least leakage an .op at liberty.leakage_gmin_s resolves: one gmin across the supply,
    gmin x vdd^2, in nW. A reading of smaller magnitude is a residue of the gmin conductances."""
    return _num("liberty", "leakage_gmin_s") * vdd * vdd * 1e9


def leak_counted(nw: float, floor: float) -> float:
    """A leakage reading as the specification counts it: 0 when its magnitude is under the floor."""
    return 0.0 if abs(nw) < floor else nw


def cell_leakage_nw(readings: list, floor: float) -> float:
    """cell_leakage_power: the mean of the states' readings, each counted by leak_counted, the
    mean itself counted the same way."""
    vals = [leak_counted(v, floor) for v in readings]
    if not vals:
        raise ToolError("no leakage state to take the mean of")
    return leak_counted(sum(vals) / len(vals), floor)


# ------------------------------------------------------------------------------------ stimulus

def ramp_ns(slew_ns: float) -> float:
    """0-100 % time of the linear input ramp whose lo-hi threshold time is slew_ns."""
    th = thresholds()
    return slew_ns / (th["hi"] - th["lo"])


LEAD_NS = 0.3          # time before the first input edge


def hold_ns(slew_ns: float, load_pf: float) -> float:
    """How long an input is held after its ramp ends: long enough for the output to settle,
    which settled() then checks on the waveform."""
    return 1.0 + 3.0 * ramp_ns(slew_ns) + 40.0 * load_pf


def times(slew_ns: float, load_pf: float) -> dict:
    """Stimulus times in ns: the input rises from t1, falls from t2; the run ends at tstop."""
    r, h = ramp_ns(slew_ns), hold_ns(slew_ns, load_pf)
    t1 = LEAD_NS
    t2 = t1 + r + h
    return {"ramp": r, "hold": h, "t1": t1, "t2": t2, "tstop": t2 + r + h}


def tran_step_ns(slew_ns: float) -> float:
    """Largest internal step of the .tran: 1/40 of the ramp, kept within 1-5 ps."""
    return min(0.005, max(0.001, ramp_ns(slew_ns) / 40.0))


# ------------------------------------------------------------------------------------ arcs

def partner(cell: Cell, pin: str) -> str | None:
    """The input bound to pin by cell.yaml complement ({SN: S}: SN is always !S), or None."""
    for c, t in (cell.complement or {}).items():
        if pin in (c, t):
            return t if pin == c else c
    return None


def _bind(cell: Cell, free: dict) -> dict:
    """free with every complement pin whose partner is set given the inverse value."""
    out = dict(free)
    for c, t in (cell.complement or {}).items():
        if t in out:
            out[c] = 1 - out[t]
    return out


def side_states(cell: Cell, rel: str) -> list:
    """Every assignment of the inputs other than rel and its complement partner (each other
    complement pin the inverse of its pin), in binary counting order of the free inputs."""
    skip = {rel, partner(cell, rel)}
    others = [i for i in cell.inputs if i not in skip and i not in (cell.complement or {})]
    out = []
    for k in range(2 ** len(others)):
        st = _bind(cell, {o: (k >> (len(others) - 1 - n)) & 1 for n, o in enumerate(others)})
        out.append({i: st[i] for i in cell.inputs if i in st})
    return out


def drive(cell: Cell, state: dict, rel: str, v: int) -> dict:
    """The whole input state: state, rel at v, rel's complement partner at 1 - v."""
    full = {**state, rel: v}
    p = partner(cell, rel)
    if p is not None:
        full[p] = 1 - v
    return full


def sensitising(cell: Cell, rel: str, out: str) -> list:
    """The side states under which a change of rel (and of its complement partner the other way)
    changes out (from the cell's function)."""
    return [s for s in side_states(cell, rel)
            if cell.evaluate(drive(cell, s, rel, 0))[out] != cell.evaluate(drive(cell, s, rel, 1))[out]]


def arcs(cell: Cell) -> list:
    """[(related input, output, [side states])] for every pair with a timing arc."""
    out = []
    for o in cell.outputs:
        for i in cell.inputs:
            st = sensitising(cell, i, o)
            if st:
                out.append((i, o, st))
    if cell.kind == "logic" and not out:
        raise ToolError(f"{cell.name}: the function gives no timing arc")
    return out


def pin_states(cell: Cell, pin: str) -> list:
    """Side states of an input under which it drives some output (its capacitance is the worst
    over them)."""
    seen, out = set(), []
    for rel, _, sts in arcs(cell):
        if rel != pin:
            continue
        for s in sts:
            k = tuple(sorted(s.items()))
            if k not in seen:
                seen.add(k)
                out.append(s)
    if not out:
        raise ToolError(f"{cell.name}: input {pin} drives no output; no state to measure its capacitance in")
    return out


def input_states(cell: Cell) -> list:
    """Every input vector the cell accepts (the leakage states): complement pins the inverse of
    their pins."""
    free = [i for i in cell.inputs if i not in (cell.complement or {})]
    n = len(free)
    out = []
    for k in range(2 ** n):
        st = _bind(cell, {p: (k >> (n - 1 - b)) & 1 for b, p in enumerate(free)})
        out.append({i: st[i] for i in cell.inputs})
    return out


def when(state: dict) -> str:
    """The Liberty 'when' of an input state, in the cell's input order: A&!B."""
    return "&".join(p if v else f"!{p}" for p, v in state.items())


def state_key(state: dict) -> str:
    return "".join(f"{k}{v}" for k, v in sorted(state.items())) or "-"


# ------------------------------------------------------------------------------------ worst case

def worst(values: list) -> float:
    """The greatest of the values (worst over side states): a delay, a transition, an energy,
    a capacitance."""
    vals = list(values)
    if not vals:
        raise ToolError("no value to take the worst of")
    w = vals[0]
    for v in vals[1:]:
        if v > w:
            w = v
    return w


def merged_sense(senses: list) -> str:
    """The timing_sense of an arc from the output direction each state gave on the rising input."""
    got = set(senses)
    if not got or not got <= {"positive", "negative"}:
        raise ToolError(f"no measured direction to take the sense from: {senses}")
    return "non_unate" if len(got) == 2 else f"{got.pop()}_unate"
