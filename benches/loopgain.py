# ==============================================================================
# loopgain.py  OTA and loop gain figures of the loopgain deck
# ==============================================================================

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from alrune import loop  # noqa: E402
from alrune.spice import BenchError  # noqa: E402

USAGE = "usage: python3 benches/loopgain.py [FOLDER], FOLDER defaulting to $SIGNOFF_DIR"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or (argv and argv[0].startswith("-")):
        print(USAGE)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"loopgain: FAIL no folder given and SIGNOFF_DIR is not set\n{USAGE}")
        return 1

    try:
        swings, figures = loop.measure(Path(folder))
    except (BenchError, OSError) as error:
        print(f"loopgain: FAIL {error}")
        return 1

    for point in swings:
        print(loop.describe(point))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
