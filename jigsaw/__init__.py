# ------------------------------------------------------------------------------
# __init__.py   jigsaw-corners characteriser package
# ------------------------------------------------------------------------------

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
