# ------------------------------------------------------------------------------
# conftest.py    Test set-up for the model package
# ------------------------------------------------------------------------------

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
