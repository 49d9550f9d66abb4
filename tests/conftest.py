# pytest's set-up for the tests of the project's own measurements: the benches and the model are imported
# as the benches import each other (bench/ and bench/blocks/ on the path), with the repository's root first, so
# that `import model` finds the model package and not bench/model.py (note "Model: `import model` found
# bench/model.py instead of the package").
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for p in (ROOT / "bench" / "blocks", ROOT / "bench", ROOT):
    if str(p) in sys.path:
        sys.path.remove(str(p))
    sys.path.insert(0, str(p))

import model  # noqa: E402,F401  the package, cached before any test module puts bench/ ahead of the root

CASES = Path(__file__).resolve().parent / "cases"
