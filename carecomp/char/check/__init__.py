"""The Liberty gate's own bench (carecomp.char.check): re-simulates every arc of every logic cell
and measures every Liberty entry type, to be compared with the committed Liberty
(carecomp.char.liberty.bench_checks).

It shares with the characteriser (carecomp.char.bench) only the object under test and the
specification: the extracted netlists (carecomp.lvs.extract.figure_netlist: capacitance from the
C-only extraction, every other figure from the R+C one), the kit's models, the corners, table
indices, thresholds and bench point of docs/spec.yaml, and the pin binding VPB = VPWR,
VNB = VGND. Its deck writer and stimulus (plan, deck), its waveform reading and measurement
(wave, measure: crossings, transitions, energies and charges from ngspice's written waveforms
in Python, no .meas), its arcs and side states (from the cell's function) and its worst case
over side states are its own.

    jobs(build, cell, corners, rundir) -> [deck.Job]    plan and write the decks of one cell
    run_job(job) -> job                                 run one (thread-safe; one ngspice thread)
    collect(cell, corner, finished) -> dict             measured figures, worst over side states
"""
from .deck import Job, plan_jobs as jobs          # noqa: F401
from .measure import collect, run_job             # noqa: F401
from .plan import corners, point_name, points     # noqa: F401
