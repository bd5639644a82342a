# ----------------------------------------------------------------------------
# noise.py    Sign-off command of the comparator noise bench
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from kowla.noise import main  # noqa: E402

if __name__ == "__main__":
    sys.exit(main())
