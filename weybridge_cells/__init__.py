# ------------------------------------------------------------------------------
# __init__.py       weybridge-cells package
# ------------------------------------------------------------------------------

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = Path(__file__).resolve().parent
