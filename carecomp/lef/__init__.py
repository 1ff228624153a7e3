"""The LEF view: write.py (Magic lef write from the GDS), diff.py (a strict LEF reader and the
geometric compare), onmetal.py (pin shapes on drawn metal of their net), merge.py (the merged
library LEF for OpenROAD), check.py (the step "lef" and update_views)."""
