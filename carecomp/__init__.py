"""carecomp: SKY130 standard cells drawn, signed off and characterised by the project."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent          # the repository
CELLS_DIR = ROOT / "cells"
BUILD_DIR = ROOT / "build"
