"""python -m carecomp.beside --build BUILD: see carecomp.beside.report."""
import sys

from .report import main

sys.exit(main())
