"""Beside the kit: each of our logic cells next to its sky130_fd_sc_hd counterpart, both extracted
with our script and simulated on our bench (carecomp.beside.report has the command)."""
