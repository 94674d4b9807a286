# ----------------------------------------------------------------------------
# conftest.py: the project's python/ on the path, the cases folder
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
CASES = Path(__file__).resolve().parent / "cases"
