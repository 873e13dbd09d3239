# ----------------------------------------------------------------------
# __init__.py  alrit, sizing tool for the ternary CIM SRAM
# ----------------------------------------------------------------------

from pathlib import Path

__version__ = "0.1.0"

ROOT = Path(__file__).resolve().parent.parent
