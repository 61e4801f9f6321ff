# ==============================================================================
# loopgain.py  OTA and loop gain figures of the loopgain deck
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alrune import loop  # noqa: E402
from alrune.spice import post  # noqa: E402

if __name__ == "__main__":
    sys.exit(post("loopgain", loop.measure, loop.describe, sys.argv[1:]))
