# ==============================================================================
# conftest.py   shared paths for the tests
# ==============================================================================

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
