"""pytest set-up: benches/ on the path, the synthetic cases written if missing."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import make_cases  # noqa: E402

if any(not (make_cases.HERE / f).exists() for f in make_cases.FILES):
    make_cases.make_all()
